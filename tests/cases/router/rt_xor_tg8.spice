* rt_xor_tg8: XOR 14 of the XOR topology comparison, transmission gates with input inverters
* library sizes: inverters of 0.65 and 1 um, the pass devices as wide as split columns side by side allow
.subckt rt_xor_tg8 A B VGND VNB VPB VPWR X
XN1 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XN2 BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP5 X B A VPB sky130_fd_pr__pfet_01v8 w=0.965 l=0.15
XN6 X BN A VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XP7 X BN AN VPB sky130_fd_pr__pfet_01v8 w=0.965 l=0.15
XN8 X B AN VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
.ends
