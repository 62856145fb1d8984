* rt_nand3
.subckt rt_nand3 A B C VGND VNB VPB VPWR Y
XN1 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 N1 B N2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 N2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP3 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
