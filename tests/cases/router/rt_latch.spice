* rt_latch: transmission-gate latch, transparent while GATE is high, clocked feedback inverter
.subckt rt_latch D GATE VGND VNB VPB VPWR Q
XN1 GN GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP1 GN GATE VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XN2 M GATE D VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP2 M GN D VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XN3 MB M VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP3 MB M VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XN4 M GN F1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN5 F1 MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP4 M GATE F2 VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XP5 F2 MB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
XN6 Q MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP6 Q MB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends
