* gen_misnamed
.subckt gen_other A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
