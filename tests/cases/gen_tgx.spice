* gen_tgx: two transmission gates with crossed gates, X = S ? A0 : A1
* the first gate column holds n gate S under p gate SN, the next one n gate SN under p gate S
.subckt gen_tgx A0 A1 S SN VGND VNB VPB VPWR X
XN1 A0 S X VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN2 X SN A1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP1 A0 SN X VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP2 X S A1 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
