* XOR 14 of the XOR topology comparison: transmission gates with input inverters
.subckt xs_tg8 A B VGND VNB VPB VPWR X
XN1 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=wn l=0.15
XP1 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=wp l=0.15
XN2 BN B VGND VNB sky130_fd_pr__nfet_01v8 w=wn l=0.15
XP2 BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=wp l=0.15
XP5 X B A VPB sky130_fd_pr__pfet_01v8 w=wp l=0.15
XN6 X BN A VNB sky130_fd_pr__nfet_01v8 w=wn l=0.15
XP7 X BN AN VPB sky130_fd_pr__pfet_01v8 w=wp l=0.15
XN8 X B AN VNB sky130_fd_pr__nfet_01v8 w=wn l=0.15
.ends
