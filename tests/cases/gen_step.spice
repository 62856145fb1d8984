* gen_step: the n gate of A on one column and its p gate on the next, each alone in its column,
* between two inverters of S; the cheapest way to each node leaves the p gate unreachable
.subckt gen_step A S VGND VNB VPB VPWR Y Q
XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN8 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP8 SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN11 Q S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP11 Q S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
