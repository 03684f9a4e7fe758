// ---------------------------------------------------------------------------
// escdrv_ctrl_reset_tb.sv : unknown outputs after reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module escdrv_ctrl_reset_tb;

    localparam int UPDATE_CYCLES = 50;
    localparam int UPDATES       = 4;
    localparam int FLAG_CYCLES   = 37;

    logic       clk      = 1'b0;
    logic       rst_n    = 1'b1;
    logic       en_early = 1'b1;
    logic       en_late  = 1'b0;
    logic [6:0] start    = 7'd100;
    logic       cmp_hi   = 1'b0;
    logic       cmp_lo   = 1'b1;

    logic [6:0] early_code, late_code;
    logic [2:0] early_d, late_d;
    logic [3:0] early_e, late_e;
    logic [6:0] early_f, late_f;

    logic [20:0] early_unknown = '0;
    logic [20:0] late_unknown  = '0;
    int          early_moves   = 0;
    int          late_moves    = 0;
    bit          sampling      = 1'b0;

    // EN already high at power-up
    escdrv_ctrl #(.UPDATE_CYCLES(UPDATE_CYCLES)) early (
        .clk, .rst_n, .en(en_early), .start, .cmp_hi, .cmp_lo,
        .code(early_code), .d(early_d), .e(early_e), .f(early_f)
    );

    // EN rising after reset, before the next clock edge
    escdrv_ctrl #(.UPDATE_CYCLES(UPDATE_CYCLES)) late (
        .clk, .rst_n, .en(en_late), .start, .cmp_hi, .cmp_lo,
        .code(late_code), .d(late_d), .e(late_e), .f(late_f)
    );

    // 1 MHz clock, rising edges at odd multiples of 500 ns
    always #500 clk = ~clk;

    // flags alternate so that updates go both ways
    always begin
        repeat (FLAG_CYCLES) @(negedge clk);
        {cmp_hi, cmp_lo} = {cmp_lo, cmp_hi};
    end

    // -----------------------------------------------------------------------
    // Samples between edges
    // -----------------------------------------------------------------------
    task automatic sample(input string name, input logic [20:0] pins, inout logic [20:0] unknown);
        for (int pin = 0; pin < 21; pin++) begin
            if ((pins[pin] === 1'bx || pins[pin] === 1'bz) && !unknown[pin]) begin
                unknown[pin] = 1'b1;
                $display("FAIL %0d ns: %s output bit %0d unknown, {f, e, d, code} = %b", $time, name, pin, pins);
            end
        end
    endtask

    initial begin
        #50;
        forever begin
            if (sampling) begin
                sample("early", {early_f, early_e, early_d, early_code}, early_unknown);
                sample("late", {late_f, late_e, late_d, late_code}, late_unknown);
            end
            #100;
        end
    end

    // updates seen after the release
    logic [6:0] early_last, late_last;

    always @(negedge clk) begin
        if (sampling && rst_n) begin
            if (early_code !== early_last) early_moves++;
            if (late_code !== late_last)   late_moves++;
        end
        early_last = early_code;
        late_last  = late_code;
    end

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    initial begin
        #100 rst_n = 1'b0;
        sampling = 1'b1;
        #2000 rst_n = 1'b1;
        #200 en_late = 1'b1;
        repeat ((UPDATES + 1) * UPDATE_CYCLES + 5) @(negedge clk);
        sampling = 1'b0;

        $display("code moves after reset: %0d with EN high at power-up, %0d with EN rising later",
                 early_moves, late_moves);
        // A run that never reached its updates has not checked them.
        if (early_moves < UPDATES || late_moves < UPDATES)
            $fatal(1, "fewer than %0d code moves after reset", UPDATES);
        $display("unknown_outputs = %0d", $countones(early_unknown) + $countones(late_unknown));
        $finish;
    end

endmodule
