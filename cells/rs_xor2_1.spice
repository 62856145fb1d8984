* rs_xor2_1: cmos12 of the XOR study (XOR 1, static CMOS with input inverters), at the study's sizes
.subckt rs_xor2_1 A B VGND VNB VPB VPWR X
XN1 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1_0 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.615 l=0.15
XP1_1 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.615 l=0.15
XN2 BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2_0 BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.615 l=0.15
XP2_1 BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.615 l=0.15
XP5_0 P1_0 BN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XP5_1 P1_1 BN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XP5_2 P1_2 BN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XP6_0 X A P1_0 VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XP6_1 X A P1_1 VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XP6_2 X A P1_2 VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XP7_0 P2_0 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XP7_1 P2_1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XP7_2 P2_2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XP8_0 X AN P2_0 VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XP8_1 X AN P2_1 VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XP8_2 X AN P2_2 VPB sky130_fd_pr__pfet_01v8 w=0.82 l=0.15
XN9_0 X B N3_0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN9_1 X B N3_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN10_0 N3_0 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN10_1 N3_1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN11_0 X BN N4_0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN11_1 X BN N4_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN12_0 N4_0 AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN12_1 N4_1 AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
