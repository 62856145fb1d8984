* XOR 8 of the XOR topology comparison: pass transistors with an output inverter
.subckt xs_dpl10 A B VGND VNB VPB VPWR X
XN1 AN A VGND VNB sky130_fd_pr__nfet_01v8 w=wn l=0.15
XP1 AN A VPWR VPB sky130_fd_pr__pfet_01v8 w=wp l=0.15
XN2 BN B VGND VNB sky130_fd_pr__nfet_01v8 w=wn l=0.15
XP2 BN B VPWR VPB sky130_fd_pr__pfet_01v8 w=wp l=0.15
XP5 I AN B VPB sky130_fd_pr__pfet_01v8 w=wp l=0.15
XN6 I B A VNB sky130_fd_pr__nfet_01v8 w=wn l=0.15
XP7 I A BN VPB sky130_fd_pr__pfet_01v8 w=wp l=0.15
XN8 I BN AN VNB sky130_fd_pr__nfet_01v8 w=wn l=0.15
XP9 X I VPWR VPB sky130_fd_pr__pfet_01v8 w=wp l=0.15
XN10 X I VGND VNB sky130_fd_pr__nfet_01v8 w=wn l=0.15
.ends
