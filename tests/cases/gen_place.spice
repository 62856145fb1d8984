* gen_place
.subckt gen_place A B C Q VGND VNB VPB VPWR Y
XN1 Y A M VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN2 M B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN3 Q C R VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.01 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP3 Q C S VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
