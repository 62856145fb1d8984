// a tapped netlist in the form that OpenROAD write_verilog gives after tapcell, without power pins
module tapped (a,
    y);
 input a;
 output y;

 wire n1;

 rs_tap_1 TAP_TAPCELL_ROW_0_0 ();
 rs_inv_1 _1_ (.A(a),
    .Y(n1));
 rs_xor2_1 _2_ (.A(n1),
    .B(a),
    .X(y));
 rs_tap_1 TAP_TAPCELL_ROW_1_1 ();
endmodule
