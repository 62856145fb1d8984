* gen_chain: three nfets in one diffusion, the middle one narrower than the outer two, under full pfets
.subckt gen_chain A B C VGND VNB VPB VPWR Y
XN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 N2 B N1 VNB sky130_fd_pr__nfet_01v8 w=0.595 l=0.15
XN3 Y C N2 VNB sky130_fd_pr__nfet_01v8 w=0.595 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
