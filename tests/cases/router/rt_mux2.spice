* rt_mux2: transmission-gate mux, X = S ? A1 : A0
.subckt rt_mux2 A0 A1 S VGND VNB VPB VPWR X
XN1 SN S VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP1 SN S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XN2 X SN A0 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP2 X S A0 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XN3 X S A1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP3 X SN A1 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
