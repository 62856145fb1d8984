* rs_tap_1 as signoff extracts it, one capacitor between the rails
.subckt rs_tap_1 VGND VPWR
Cw0 VGND VPWR 3.6338e-16
.ends rs_tap_1
