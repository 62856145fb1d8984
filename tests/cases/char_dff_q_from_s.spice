* rs_dff_1 before D had an input inverter, extracted by Magic: Q is driven from S, which holds its inverse
.subckt rs_dff_1 CLK D VGND VNB VPB VPWR Q
X0 VPWR s Q VPB sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.15
X1 mb clkp s VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0693 ps=0.75 w=0.42 l=0.15
X2 f1 mb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X3 s clkn f3 VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X4 VGND m mb VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.1113 ps=1.37 w=0.42 l=0.15
X5 VPWR clkn clkp VPB sky130_fd_pr__pfet_01v8 ad=0.1056 pd=0.97 as=0.1696 ps=1.81 w=0.64 l=0.15
X6 VPWR CLK clkn VPB sky130_fd_pr__pfet_01v8 ad=0.0968 pd=0.97 as=0.1696 ps=1.81 w=0.64 l=0.15
X7 sb s VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1696 pd=1.81 as=0.1056 ps=0.97 w=0.64 l=0.15
X8 D clkn m VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0693 ps=0.75 w=0.42 l=0.15
X9 mb clkn s VPB sky130_fd_pr__pfet_01v8 ad=0.1056 pd=0.97 as=0.0968 ps=0.97 w=0.64 l=0.15
X10 D clkp m VPB sky130_fd_pr__pfet_01v8 ad=0.1696 pd=1.81 as=0.0968 ps=0.97 w=0.64 l=0.15
X11 VPWR m mb VPB sky130_fd_pr__pfet_01v8 ad=0.0968 pd=0.97 as=0.1056 ps=0.97 w=0.64 l=0.15
X12 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0693 ps=0.75 w=0.42 l=0.15
X13 m clkp f1 VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X14 f4 sb VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.0968 ps=0.97 w=0.42 l=0.15
X15 s clkp f4 VPB sky130_fd_pr__pfet_01v8 ad=0.0968 pd=0.97 as=0.1113 ps=1.37 w=0.42 l=0.15
X16 f2 mb VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.0968 ps=0.97 w=0.42 l=0.15
X17 VGND s sb VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.1113 ps=1.37 w=0.42 l=0.15
X18 m clkn f2 VPB sky130_fd_pr__pfet_01v8 ad=0.0968 pd=0.97 as=0.1113 ps=1.37 w=0.42 l=0.15
X19 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.09805 ps=0.98 w=0.42 l=0.15
X20 VGND s Q VNB sky130_fd_pr__nfet_01v8 ad=0.09805 pd=0.98 as=0.17225 ps=1.83 w=0.65 l=0.15
X21 f3 sb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.1113 ps=1.37 w=0.42 l=0.15
Cw0 CLK Q 2.38e-18
Cw1 CLK VGND 3.03e-17
Cw2 CLK VNB 1.1543e-16
Cw3 CLK VPB 6.962e-17
Cw4 CLK VPWR 2.184e-17
Cw5 CLK clkn 7.329e-17
Cw6 CLK clkp 1.066e-17
Cw7 CLK s 1.1475e-16
Cw8 CLK sb 1.0347e-16
Cw9 D VGND 1.716e-17
Cw10 D VNB 1.0973e-16
Cw11 D VPB 1.736e-17
Cw12 D VPWR 4.376e-17
Cw13 D clkn 1.413e-16
Cw14 D clkp 3.482e-17
Cw15 D m 2.3723e-16
Cw16 Q VGND 2.7923e-16
Cw17 Q VNB 1.43e-16
Cw18 Q VPB 1.353e-17
Cw19 Q VPWR 1.0201e-16
Cw20 Q clkn 2.598e-17
Cw21 Q clkp 5.358e-17
Cw22 Q s 2.1824e-16
Cw23 Q sb 9.485e-17
Cw24 VGND VNB 9.5414e-16
Cw25 VGND VPB 1.136e-17
Cw26 VGND VPWR 1.166e-17
Cw27 VGND clkn 6.5061e-16
Cw28 VGND clkp 7.181e-17
Cw29 VGND f1 7.86e-18
Cw30 VGND f2 2.24e-18
Cw31 VGND f3 5.45e-18
Cw32 VGND f4 3e-18
Cw33 VGND m 4.416e-17
Cw34 VGND mb 9.809e-17
Cw35 VGND s 1.255e-16
Cw36 VGND sb 5.914e-17
Cw37 VNB VPB 1.82131e-15
Cw38 VNB VPWR 7.2403e-16
Cw39 VNB clkn 5.7912e-16
Cw40 VNB clkp 3.2884e-16
Cw41 VNB f2 2.32e-18
Cw42 VNB f4 3.04e-18
Cw43 VNB m 1.2986e-16
Cw44 VNB mb 1.4073e-16
Cw45 VNB s 4.0448e-16
Cw46 VNB sb 2.1839e-16
Cw47 VPB VPWR 2.5787e-16
Cw48 VPB clkn 3.9734e-16
Cw49 VPB clkp 2.9756e-16
Cw50 VPB f2 1.723e-17
Cw51 VPB f4 3.2e-17
Cw52 VPB m 9.936e-17
Cw53 VPB mb 1.3261e-16
Cw54 VPB s 2.1877e-16
Cw55 VPB sb 1.5424e-16
Cw56 VPWR clkn 1.3076e-16
Cw57 VPWR clkp 4.9888e-16
Cw58 VPWR f2 7.916e-17
Cw59 VPWR f4 1.0525e-16
Cw60 VPWR m 6.683e-17
Cw61 VPWR mb 1.3363e-16
Cw62 VPWR s 9.658e-17
Cw63 VPWR sb 1.21e-16
Cw64 clkn clkp 7.4992e-16
Cw65 clkn f1 3.73e-18
Cw66 clkn f2 2.96e-18
Cw67 clkn f3 7.85e-18
Cw68 clkn f4 1.613e-17
Cw69 clkn m 1.7276e-16
Cw70 clkn mb 1.5158e-16
Cw71 clkn s 7.1241e-16
Cw72 clkn sb 2.5929e-16
Cw73 clkp f2 2.202e-17
Cw74 clkp f4 3.334e-17
Cw75 clkp m 3.0367e-16
Cw76 clkp mb 2.9701e-16
Cw77 clkp s 2.8939e-16
Cw78 clkp sb 5.4507e-16
Cw79 f1 m 3.56e-18
Cw80 f1 mb 1.31e-18
Cw81 f2 m 2.323e-17
Cw82 f2 mb 4.94e-18
Cw83 f3 s 1.91e-18
Cw84 f4 s 3.831e-17
Cw85 f4 sb 3.69e-18
Cw86 m mb 2.4943e-16
Cw87 m s 1.23e-18
Cw88 mb s 8.831e-17
Cw89 s sb 1.7321e-16
.ends rs_dff_1
