* rs_dff_1: master-slave D flip-flop, rising edge, transmission-gate latches with clocked feedback; D enters through an inverter
.subckt rs_dff_1 CLK D VGND VNB VPB VPWR Q
XN1 CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN2 CLKP CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 CLKP CLKN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN12 DN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP12 DN D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN3 M CLKN DN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 M CLKP DN VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN4 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 MB M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN5 M CLKP F1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 F1 MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP5 M CLKN F2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP6 F2 MB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN7 S CLKP MB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 S CLKN MB VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN8 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP8 SB S VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN9 S CLKN F3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN10 F3 SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP9 S CLKP F4 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP10 F4 SB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN11 Q SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP11 Q SB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
