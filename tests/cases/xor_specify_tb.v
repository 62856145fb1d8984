`timescale 1ns / 1ps

module xor_specify_tb;
    reg A = 1'b0;
    reg B = 1'b0;
    wire X;
    realtime changed = 0.0;
    realtime start = 0.0;
    integer failures = 0;

    rs_xor2_1 dut (.A(A), .B(B), .X(X));

    always @(X) changed = $realtime;

    task automatic settle;
        #5;
    endtask

    task automatic check(input string name, input real expected);
        real delay;
        begin
            #5;
            delay = changed - start;
            $display("%s %.3f", name, delay);
            if (delay < expected - 0.0005 || delay > expected + 0.0005) begin
                $display("%s: expected %.3f ns", name, expected);
                failures = failures + 1;
            end
        end
    endtask

    // the model under test carries (rise, fall) of X as 0.100, 0.200 ns for A when !B, 0.300, 0.400 when B,
    // 0.150, 0.250 for B when !A and 0.350, 0.450 when A
    initial begin
        settle;
        start = $realtime; A = 1'b1; check("A !B rise", 0.100);
        start = $realtime; A = 1'b0; check("A !B fall", 0.200);
        B = 1'b1; settle;
        start = $realtime; A = 1'b1; check("A B fall", 0.400);
        start = $realtime; A = 1'b0; check("A B rise", 0.300);
        start = $realtime; B = 1'b0; check("B !A fall", 0.250);
        start = $realtime; B = 1'b1; check("B !A rise", 0.150);
        A = 1'b1; settle;
        start = $realtime; B = 1'b0; check("B A rise", 0.350);
        start = $realtime; B = 1'b1; check("B A fall", 0.450);
        if (failures == 0)
            $display("xor_specify_tb: PASS");
        else
            $display("xor_specify_tb: FAIL, %0d delays", failures);
        $finish;
    end
endmodule
