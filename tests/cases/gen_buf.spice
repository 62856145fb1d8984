* gen_buf
.subckt gen_buf A VGND VNB VPB VPWR X
XN1 N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 N A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN2 X N VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP2 X N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
