* a device line that has lost its body net
.subckt xs_garbled A VGND VNB VPB VPWR X
XN1 X A VGND sky130_fd_pr__nfet_01v8 w=wn l=0.15
XP1 X A VPWR VPB sky130_fd_pr__pfet_01v8 w=wp l=0.15
.ends
