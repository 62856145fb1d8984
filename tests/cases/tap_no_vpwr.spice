* rs_tap_1 with the VPWR port lost
.subckt rs_tap_1 VGND
.ends rs_tap_1
