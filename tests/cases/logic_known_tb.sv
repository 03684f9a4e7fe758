// ---------------------------------------------------------------------------
// logic_known_tb.sv : prints a known failure count among other lines
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_known_tb;

    initial begin
        $display("seed = 4711");
        $display("start_failures = 9");
        $display("FAIL 100 ns: code 12");
        $display("failures = 3");
        $finish;
    end

endmodule
