* gen_twin: an inverter drawn as two fingers side by side, so both gates of A stand on neighbouring columns
.subckt gen_twin A VGND VNB VPB VPWR Y
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP2 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
