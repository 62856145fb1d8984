* rs_dff_1, extracted by Magic
.subckt rs_dff_1 CLK D VGND VNB VPB VPWR Q
X0 mb clkp s VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0693 ps=0.75 w=0.42 l=0.15
X1 f1 mb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X2 s clkn f3 VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X3 VGND m mb VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.1113 ps=1.37 w=0.42 l=0.15
X4 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1696 pd=1.81 as=0.1056 ps=0.97 w=0.64 l=0.15
X5 VPWR CLK clkn VPB sky130_fd_pr__pfet_01v8 ad=0.1696 pd=1.81 as=0.1696 ps=1.81 w=0.64 l=0.15
X6 dn clkn m VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0693 ps=0.75 w=0.42 l=0.15
X7 mb clkn s VPB sky130_fd_pr__pfet_01v8 ad=0.1056 pd=0.97 as=0.0968 ps=0.97 w=0.64 l=0.15
X8 dn clkp m VPB sky130_fd_pr__pfet_01v8 ad=0.1056 pd=0.97 as=0.0968 ps=0.97 w=0.64 l=0.15
X9 VPWR m mb VPB sky130_fd_pr__pfet_01v8 ad=0.0968 pd=0.97 as=0.1056 ps=0.97 w=0.64 l=0.15
X10 VPWR D dn VPB sky130_fd_pr__pfet_01v8 ad=0.1696 pd=1.81 as=0.1056 ps=0.97 w=0.64 l=0.15
X11 f4 sb VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1418 ps=1.33 w=0.42 l=0.15
X12 m clkp f1 VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X13 s clkp f4 VPB sky130_fd_pr__pfet_01v8 ad=0.0968 pd=0.97 as=0.1113 ps=1.37 w=0.42 l=0.15
X14 VGND s sb VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.1113 ps=1.37 w=0.42 l=0.15
X15 f2 mb VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.0968 ps=0.97 w=0.42 l=0.15
X16 m clkn f2 VPB sky130_fd_pr__pfet_01v8 ad=0.0968 pd=0.97 as=0.1113 ps=1.37 w=0.42 l=0.15
X17 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0693 ps=0.75 w=0.42 l=0.15
X18 VGND D dn VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X19 VPWR s sb VPB sky130_fd_pr__pfet_01v8 ad=0.1056 pd=0.97 as=0.1696 ps=1.81 w=0.64 l=0.15
X20 VPWR sb Q VPB sky130_fd_pr__pfet_01v8 ad=0.1418 pd=1.33 as=0.265 ps=2.53 w=1 l=0.15
X21 VGND CLK clkn VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X22 f3 sb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.09805 ps=0.98 w=0.42 l=0.15
X23 VGND sb Q VNB sky130_fd_pr__nfet_01v8 ad=0.09805 pd=0.98 as=0.17225 ps=1.83 w=0.65 l=0.15
Cw0 CLK Q 1.304e-17
Cw1 CLK VGND 2.242e-17
Cw2 CLK VNB 1.2915e-16
Cw3 CLK VPB 1.0871e-16
Cw4 CLK VPWR 3.084e-17
Cw5 CLK clkn 1.6469e-16
Cw6 CLK clkp 1.441e-17
Cw7 CLK s 1.277e-17
Cw8 CLK sb 8.556e-17
Cw9 D VGND 2.481e-17
Cw10 D VNB 1.9936e-16
Cw11 D VPB 8.499e-17
Cw12 D VPWR 3.592e-17
Cw13 D clkn 2.964e-17
Cw14 D clkp 6.59e-17
Cw15 D dn 3.284e-17
Cw16 Q VGND 5.467e-17
Cw17 Q VNB 1.843e-17
Cw18 Q VPB 2.941e-17
Cw19 Q VPWR 6.628e-17
Cw20 Q clkn 8.536e-17
Cw21 Q clkp 3.529e-17
Cw22 Q s 8.81e-17
Cw23 Q sb 7.552e-17
Cw24 VGND VNB 1.04706e-15
Cw25 VGND VPB 1.545e-17
Cw26 VGND VPWR 3.614e-17
Cw27 VGND clkn 3.5944e-16
Cw28 VGND clkp 2.2404e-16
Cw29 VGND dn 9.387e-17
Cw30 VGND f1 9.3e-18
Cw31 VGND f2 1.87e-18
Cw32 VGND f3 5.55e-18
Cw33 VGND m 5.357e-17
Cw34 VGND mb 1.178e-16
Cw35 VGND s 9.784e-17
Cw36 VGND sb 1.2652e-16
Cw37 VNB VPB 1.92845e-15
Cw38 VNB VPWR 7.9887e-16
Cw39 VNB clkn 5.5575e-16
Cw40 VNB clkp 3.0365e-16
Cw41 VNB dn 9.856e-17
Cw42 VNB f2 1.66e-18
Cw43 VNB f4 2.03e-18
Cw44 VNB m 1.3283e-16
Cw45 VNB mb 1.3734e-16
Cw46 VNB s 1.9025e-16
Cw47 VNB sb 4.371e-16
Cw48 VPB VPWR 2.7378e-16
Cw49 VPB clkn 3.4792e-16
Cw50 VPB clkp 2.8877e-16
Cw51 VPB dn 2.046e-17
Cw52 VPB f2 1.7e-17
Cw53 VPB f4 1.831e-17
Cw54 VPB m 9.918e-17
Cw55 VPB mb 1.2929e-16
Cw56 VPB s 1.5829e-16
Cw57 VPB sb 2.2489e-16
Cw58 VPWR clkn 1.158e-16
Cw59 VPWR clkp 6.7464e-16
Cw60 VPWR dn 8.565e-17
Cw61 VPWR f2 7.482e-17
Cw62 VPWR f4 7.17e-17
Cw63 VPWR m 6.931e-17
Cw64 VPWR mb 7.537e-17
Cw65 VPWR s 1.0644e-16
Cw66 VPWR sb 1.2192e-16
Cw67 clkn clkp 9.1682e-16
Cw68 clkn dn 8.755e-17
Cw69 clkn f1 2.61e-18
Cw70 clkn f2 2.97e-18
Cw71 clkn f4 1.214e-17
Cw72 clkn m 3.7314e-16
Cw73 clkn mb 7.859e-17
Cw74 clkn s 3.4728e-16
Cw75 clkn sb 2.2698e-16
Cw76 clkp dn 2.828e-17
Cw77 clkp f2 4.283e-17
Cw78 clkp f3 1.41e-18
Cw79 clkp f4 2.74e-17
Cw80 clkp m 3.2079e-16
Cw81 clkp mb 3.7012e-16
Cw82 clkp s 5.1022e-16
Cw83 clkp sb 1.2602e-16
Cw84 dn m 1.5182e-16
Cw85 f1 m 3.34e-18
Cw86 f2 m 2.314e-17
Cw87 f2 mb 3.75e-18
Cw88 f3 s 7.25e-18
Cw89 f4 s 3.299e-17
Cw90 f4 sb 2.89e-18
Cw91 m mb 2.4223e-16
Cw92 mb s 1.0329e-16
Cw93 s sb 3.0565e-16
.ends rs_dff_1
