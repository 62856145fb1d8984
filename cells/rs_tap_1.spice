* rs_tap_1
.subckt rs_tap_1 VGND VPWR
.ends
