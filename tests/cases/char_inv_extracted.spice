* rs_inv_1, extracted by Magic
.subckt rs_inv_1 A VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1378 pd=1.57 as=0.1378 ps=1.57 w=0.52 l=0.15
Cw0 A VGND 3.129e-17
Cw1 A VNB 2.2778e-16
Cw2 A VPB 4.811e-17
Cw3 A VPWR 4.077e-17
Cw4 A Y 6.494e-17
Cw5 VGND VNB 1.9778e-16
Cw6 VGND VPB 6.2e-18
Cw7 VGND VPWR 2.07e-17
Cw8 VGND Y 4.601e-17
Cw9 VNB VPB 2.1427e-16
Cw10 VNB VPWR 1.8916e-16
Cw11 VNB Y 1.3137e-16
Cw12 VPB VPWR 3.916e-17
Cw13 VPB Y 1.222e-17
Cw14 VPWR Y 9.869e-17
.ends rs_inv_1
