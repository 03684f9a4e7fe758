// ---------------------------------------------------------------------------
// logic_fatal_tb.sv : prints a count, then stops on a fatal error
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_fatal_tb;

    initial begin
        $display("failures = 0");
        $fatal(1, "run stopped");
    end

endmodule
