// the netlist of tapped.v with power pins, as write_verilog -include_pwr_gnd gives it
module tapped_powered (a,
    y,
    VGND,
    VPWR);
 input a;
 output y;
 inout VGND;
 inout VPWR;

 wire n1;

 rs_tap_1 TAP_TAPCELL_ROW_0_0 (.VGND(VGND),
    .VPWR(VPWR));
 rs_inv_1 _1_ (.A(a),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(n1));
 rs_xor2_1 _2_ (.A(n1),
    .B(a),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .X(y));
 rs_tap_1 TAP_TAPCELL_ROW_1_1 (.VGND(VGND),
    .VPWR(VPWR));
endmodule
