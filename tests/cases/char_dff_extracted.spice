* rs_dff_1, extracted by Magic
.subckt rs_dff_1 CLK D VGND VNB VPB VPWR Q
X0 VGND sb f3 VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0693 ps=0.75 w=0.42 l=0.15
X1 Q sb VGND VNB sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.83 as=0.09805 ps=0.98 w=0.65 l=0.15
X2 f3 clkn s VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X3 VGND s sb VNB sky130_fd_pr__nfet_01v8 ad=0.09805 pd=0.98 as=0.1113 ps=1.37 w=0.42 l=0.15
X4 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0693 ps=0.75 w=0.42 l=0.15
X5 m clkp dn VPB sky130_fd_pr__pfet_01v8 ad=0.0968 pd=0.97 as=0.1056 ps=0.97 w=0.64 l=0.15
X6 mb m VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1056 pd=0.97 as=0.0968 ps=0.97 w=0.64 l=0.15
X7 s clkn mb VPB sky130_fd_pr__pfet_01v8 ad=0.0968 pd=0.97 as=0.1056 ps=0.97 w=0.64 l=0.15
X8 VGND CLK clkn VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.1113 ps=1.37 w=0.42 l=0.15
X9 sb s VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1696 pd=1.81 as=0.0968 ps=0.97 w=0.64 l=0.15
X10 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1696 pd=1.81 as=0.1056 ps=0.97 w=0.64 l=0.15
X11 VPWR CLK clkn VPB sky130_fd_pr__pfet_01v8 ad=0.1056 pd=0.97 as=0.1696 ps=1.81 w=0.64 l=0.15
X12 f2 clkn m VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.0968 ps=0.97 w=0.42 l=0.15
X13 VPWR mb f2 VPB sky130_fd_pr__pfet_01v8 ad=0.0968 pd=0.97 as=0.1113 ps=1.37 w=0.42 l=0.15
X14 f4 clkp s VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.0968 ps=0.97 w=0.42 l=0.15
X15 m clkn dn VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X16 VPWR sb f4 VPB sky130_fd_pr__pfet_01v8 ad=0.0968 pd=0.97 as=0.1113 ps=1.37 w=0.42 l=0.15
X17 dn D VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.1113 ps=1.37 w=0.42 l=0.15
X18 mb m VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0693 ps=0.75 w=0.42 l=0.15
X19 dn D VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1056 pd=0.97 as=0.1696 ps=1.81 w=0.64 l=0.15
X20 VGND mb f1 VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X21 VPWR sb Q VPB sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.15
X22 f1 clkp m VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.0693 ps=0.75 w=0.42 l=0.15
X23 s clkp mb VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.1113 ps=1.37 w=0.42 l=0.15
Cw0 CLK Q 6.9e-18
Cw1 CLK VGND 1.441e-17
Cw2 CLK VNB 1.0137e-16
Cw3 CLK VPB 8.983e-17
Cw4 CLK VPWR 4.099e-17
Cw5 CLK clkn 1.8873e-16
Cw6 CLK clkp 2.5e-17
Cw7 CLK s 6.29e-18
Cw8 CLK sb 6.169e-17
Cw9 D VGND 5.025e-17
Cw10 D VNB 2.7846e-16
Cw11 D VPB 7.048e-17
Cw12 D VPWR 1.62e-17
Cw13 D clkn 3.904e-17
Cw14 D clkp 8.084e-17
Cw15 D dn 6.09e-17
Cw16 D m 3.98e-18
Cw17 Q VGND 6.603e-17
Cw18 Q VNB 3.347e-17
Cw19 Q VPB 2.049e-17
Cw20 Q VPWR 8.956e-17
Cw21 Q clkn 1.198e-16
Cw22 Q clkp 2.123e-17
Cw23 Q mb 1.62e-18
Cw24 Q s 5.177e-17
Cw25 Q sb 1.5984e-16
Cw26 VGND VNB 9.8249e-16
Cw27 VGND VPB 1.471e-17
Cw28 VGND VPWR 1.109e-17
Cw29 VGND clkn 1.1634e-16
Cw30 VGND clkp 1.333e-16
Cw31 VGND dn 7.447e-17
Cw32 VGND f1 9.35e-18
Cw33 VGND f2 2.24e-18
Cw34 VGND f3 9.36e-18
Cw35 VGND f4 1.77e-18
Cw36 VGND m 1.5916e-16
Cw37 VGND mb 1.3389e-16
Cw38 VGND s 9.83e-17
Cw39 VGND sb 2.9002e-16
Cw40 VNB VPB 1.82131e-15
Cw41 VNB VPWR 7.5275e-16
Cw42 VNB clkn 4.7146e-16
Cw43 VNB clkp 4.1944e-16
Cw44 VNB dn 6.289e-17
Cw45 VNB f2 2.8e-18
Cw46 VNB f4 3.19e-18
Cw47 VNB m 1.6549e-16
Cw48 VNB mb 1.6028e-16
Cw49 VNB s 1.7156e-16
Cw50 VNB sb 2.6126e-16
Cw51 VPB VPWR 2.4625e-16
Cw52 VPB clkn 3.6779e-16
Cw53 VPB clkp 2.5729e-16
Cw54 VPB dn 1.878e-17
Cw55 VPB f2 1.81e-17
Cw56 VPB f4 1.829e-17
Cw57 VPB m 8.544e-17
Cw58 VPB mb 1.3054e-16
Cw59 VPB s 1.3198e-16
Cw60 VPB sb 2.1338e-16
Cw61 VPWR clkn 1.6957e-16
Cw62 VPWR clkp 9.205e-16
Cw63 VPWR dn 6.42e-17
Cw64 VPWR f2 7.17e-17
Cw65 VPWR f4 7.17e-17
Cw66 VPWR m 3.042e-17
Cw67 VPWR mb 8.516e-17
Cw68 VPWR s 4.183e-17
Cw69 VPWR sb 1.1644e-16
Cw70 clkn clkp 6.7389e-16
Cw71 clkn dn 1.198e-17
Cw72 clkn f2 1.24e-17
Cw73 clkn f4 1.214e-17
Cw74 clkn m 1.2887e-16
Cw75 clkn mb 3.0125e-16
Cw76 clkn s 3.6879e-16
Cw77 clkn sb 4.9963e-16
Cw78 clkp dn 1.9087e-16
Cw79 clkp f2 2.949e-17
Cw80 clkp f4 2.7e-17
Cw81 clkp m 2.4153e-16
Cw82 clkp mb 1.2744e-16
Cw83 clkp s 2.4033e-16
Cw84 clkp sb 2.3702e-16
Cw85 dn m 1.5622e-16
Cw86 dn mb 2.33e-18
Cw87 f1 m 6.86e-18
Cw88 f2 m 2.477e-17
Cw89 f2 mb 4.85e-18
Cw90 f3 s 6.08e-18
Cw91 f3 sb 2.78e-18
Cw92 f4 s 2.938e-17
Cw93 f4 sb 4.35e-18
Cw94 m mb 2.8201e-16
Cw95 m s 1.903e-17
Cw96 mb s 1.0601e-16
Cw97 mb sb 1.054e-17
Cw98 s sb 4.2129e-16
.ends rs_dff_1
