* rt_maj3: X = (A & B) | (C & (A | B)), mirror gate and output inverter
.subckt rt_maj3 A B C VGND VNB VPB VPWR X
XN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN2 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN3 Y C N1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN4 Y A N2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN5 N2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN6 X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP1 P1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP2 P1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP3 Y C P1 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP4 Y A P2 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP5 P2 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP6 X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
