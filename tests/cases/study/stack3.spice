* three nfets in series, which the study does not fold
.subckt xs_stack3 A B C VGND VNB VPB VPWR X
XN1 X A N1 VNB sky130_fd_pr__nfet_01v8 w=wn2 l=0.15
XN2 N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=wn2 l=0.15
XN3 N2 C VGND VNB sky130_fd_pr__nfet_01v8 w=wn2 l=0.15
XP1 X A VPWR VPB sky130_fd_pr__pfet_01v8 w=wp l=0.15
.ends
