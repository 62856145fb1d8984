* rs_xor2_1: dpl10 of the XOR study (XOR 8, pass transistors with an output inverter), at the library sizing
.subckt rs_xor2_1 A B VGND VNB VPB VPWR X
XN1 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN2 BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP5 I AN B VPB sky130_fd_pr__pfet_01v8 w=0.965 l=0.15
XN6 I B A VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XP7 I A BN VPB sky130_fd_pr__pfet_01v8 w=0.965 l=0.15
XN8 I BN AN VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XP9 X I VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN10 X I VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
