* rt_xor_cmos12: XOR 1 of the XOR topology comparison, static CMOS with input inverters
* library sizes: inverters of 0.65 and 1 um, the series devices as wide as split columns side by side allow
.subckt rt_xor_cmos12 A B VGND VNB VPB VPWR X
XN1 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XN2 BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP5 P1 BN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.965 l=0.15
XP6 X A P1 VPB sky130_fd_pr__pfet_01v8 w=0.965 l=0.15
XP7 P2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.965 l=0.15
XP8 X AN P2 VPB sky130_fd_pr__pfet_01v8 w=0.965 l=0.15
XN9 X B N3 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XN10 N3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XN11 X BN N4 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XN12 N4 AN VGND VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
.ends
