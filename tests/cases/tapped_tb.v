`timescale 1ns / 1ps

module tapped_tb;
    reg a;
    wire y;
    integer errors = 0;

`ifdef USE_POWER_PINS
    supply0 vgnd;
    supply1 vpwr;
    tapped_powered dut (.a(a), .y(y), .VGND(vgnd), .VPWR(vpwr));
`else
    tapped dut (.a(a), .y(y));
`endif

    // y = !a ^ a holds 1 for either input
    initial begin
        a = 1'b0;
        #5 if (y !== 1'b1) errors = errors + 1;
        a = 1'b1;
        #5 if (y !== 1'b1) errors = errors + 1;
        a = 1'b0;
        #5 if (y !== 1'b1) errors = errors + 1;
        if (errors == 0) $display("tapped_tb: PASS");
        else $display("tapped_tb: FAIL, %0d errors", errors);
        $finish;
    end
endmodule
