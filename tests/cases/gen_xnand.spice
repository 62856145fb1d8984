* gen_xnand: a NAND2 whose gates cross, n gate A under p gate B and n gate B under p gate A;
* in three sites the router finds no room to contact and join both inputs
.subckt gen_xnand A B VGND VNB VPB VPWR Y
XN1 Y A N1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP2 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
