* rs_edff_1: error-detecting D flip-flop, rising edge; a shadow latch on a delayed clock and a comparator raise ERR for D that settles after the edge
.subckt rs_edff_1 CLK D VGND VNB VPB VPWR Q ERR
* main flip-flop, the netlist of rs_dff_1; the input inverter also feeds the shadow latch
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
* delay line, CLKN to CLKD: stages with two devices in series pull up or down slowly, so CLKD rises late and falls early
XN21 D1 CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP21 D1 CLKN E1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP22 E1 CLKN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP24 D2 D1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN24 D2 D1 E3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN25 E3 D1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN27 D3 D2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP27 D3 D2 E5 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP28 E5 D2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN30 CLKDN D3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP30 CLKDN D3 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN31 CLKD CLKDN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP31 CLKD CLKDN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* shadow latch, transparent while CLKD is low
XN32 H CLKDN DN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP32 H CLKD DN VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN33 HB H VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP33 HB H VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN34 H CLKD F5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN35 F5 HB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP34 H CLKDN F6 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP35 F6 HB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* comparator, dpl10 of rs_xor2_1: EQ = SB ^ HB, high while the main flip-flop and the shadow latch agree
XN41 AN SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP41 AN SB VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN42 BN HB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP42 BN HB VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP45 I AN HB VPB sky130_fd_pr__pfet_01v8 w=0.965 l=0.15
XN46 I HB SB VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XP47 I SB BN VPB sky130_fd_pr__pfet_01v8 w=0.965 l=0.15
XN48 I BN AN VNB sky130_fd_pr__nfet_01v8 w=0.625 l=0.15
XP49 EQ I VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN50 EQ I VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* enable, EN = D1 & CLKD, where D1 follows CLK two gates later
XN51 ENB D1 G1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN52 G1 CLKD VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP51 ENB D1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP52 ENB CLKD VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN53 EN ENB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP53 EN ENB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
* ERR latch, transparent while EN is high, ERR = !L
XN54 L EN EQ VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP54 L ENB EQ VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN55 LB L VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP55 LB L VPWR VPB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN56 L ENB F7 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN57 F7 LB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP56 L EN F8 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP57 F8 LB VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN58 ERR L VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP58 ERR L VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
