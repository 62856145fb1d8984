* rt_oai21: Y = !((A1 | A2) & B1)
.subckt rt_oai21 A1 A2 B1 VGND VNB VPB VPWR Y
XN1 N1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN2 N1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN3 Y B1 N1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP1 P1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP2 Y A2 P1 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP3 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
