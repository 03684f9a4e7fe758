// ---------------------------------------------------------------------------
// logic_broken_tb.sv : does not compile
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_broken_tb;

    initial begin
        $display("failures = 0")
    end

endmodule
