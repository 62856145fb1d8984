* gen_inv_0v42
.subckt gen_inv_0v42 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
