* rt_nor3
.subckt rt_nor3 A B C VGND VNB VPB VPWR Y
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN3 Y C VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP1 Y A P1 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP2 P1 B P2 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP3 P2 C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
