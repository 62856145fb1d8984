* gen_buf2: two inverters in a chain, each in a segment of its own, joined by the middle net
.subckt gen_buf2 A VGND VNB VPB VPWR X
XN1 MID A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 MID A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN2 X MID VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 X MID VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
