* gen_split: two transmission gates whose gate columns sit side by side, each with different n and p gates
* every finger is the widest that split columns side by side allow
.subckt gen_split A0 A1 S SN VGND VNB VPB VPWR X
XN1 A0 S X VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XN2 X SN A1 VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XP1 A0 SN X VPB sky130_fd_pr__pfet_01v8 w=0.965 l=0.15
XP2 X S A1 VPB sky130_fd_pr__pfet_01v8 w=0.965 l=0.15
.ends
