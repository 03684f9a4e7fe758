// ---------------------------------------------------------------------------
// escdrv_ctrl_tb.sv : self-checking testbench of escdrv_ctrl
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module escdrv_ctrl_tb;

    localparam int  UPDATE_CYCLES = 50;
    localparam int  SEED          = 4711;
    localparam int  RANDOM_CYCLES = 200000;
    localparam int  HOLD_UPDATES  = 50;
    localparam int  SHOWN         = 40;
    localparam real WINDOW        = 0.09;
    localparam real FILTER_TAU_US = 2.0;
    localparam real CLK_US        = 1.0;

    // unit ranges of the coding table, segment 0 rightmost
    localparam logic [87:0] UNITS_LOW  = {11'd1024, 11'd512, 11'd256, 11'd128, 11'd64,  11'd32, 11'd16, 11'd0};
    localparam logic [87:0] UNITS_HIGH = {11'd1984, 11'd992, 11'd496, 11'd248, 11'd124, 11'd62, 11'd31, 11'd15};

    logic       clk    = 1'b0;
    logic       rst_n  = 1'b1;
    logic       en     = 1'b0;
    logic [6:0] start  = 7'd100;
    logic       cmp_hi = 1'b0;
    logic       cmp_lo = 1'b0;

    logic [6:0] code, model_code;
    logic [2:0] d, model_d;
    logic [3:0] e, model_e;
    logic [6:0] f, model_f;

    int failures = 0;
    bit reported = 1'b0;
    int seed     = SEED;

    escdrv_ctrl #(.UPDATE_CYCLES(UPDATE_CYCLES)) dut (
        .clk, .rst_n, .en, .start, .cmp_hi, .cmp_lo,
        .code, .d, .e, .f
    );

    escdrv_ctrl_model #(.UPDATE_CYCLES(UPDATE_CYCLES)) model (
        .clk, .rst_n, .en, .start, .cmp_hi, .cmp_lo,
        .code(model_code), .d(model_d), .e(model_e), .f(model_f)
    );

    // 1 MHz clock, rising edges at odd multiples of 500 ns
    always #500 clk = ~clk;

    // -----------------------------------------------------------------------
    // Helpers
    // -----------------------------------------------------------------------
    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            if (failures <= SHOWN)
                $display("FAIL %0d ns: %s", $time, what);
        end
    endtask

    function automatic int switch_units(input logic [2:0] dv, input logic [3:0] ev, input logic [6:0] fv);
        // Icarus 13 gives $isunknown true here for known arguments, so an
        // unknown bit is found by the reduction instead.
        if ((^{dv, ev, fv}) === 1'bx)
            return -1;
        return (1 + dv) * (fv + 16 * (ev[0] + ev[1] + 2 * ev[2] + 4 * ev[3]));
    endfunction

    function automatic int table_units(input int value);
        int low;
        int high;
        low  = UNITS_LOW[11 * (value / 16) +: 11];
        high = UNITS_HIGH[11 * (value / 16) +: 11];
        return low + (value % 16) * (high - low) / 15;
    endfunction

    function automatic string outputs_text();
        return $sformatf("code %0d d %b e %b f %b", code, d, e, f);
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Reset pulse of 200 ns placed between two rising edges
    task automatic reset_pulse();
        @(negedge clk);
        #100 rst_n = 1'b0;
        #200 rst_n = 1'b1;
    endtask

    // Cycles until CODE moves, at most limit
    task automatic wait_change(input int limit, output int waited);
        logic [6:0] held;
        held   = code;
        waited = 0;
        while (code === held && waited < limit) begin
            @(negedge clk);
            waited++;
        end
        if (code === held)
            waited = -1;
    endtask

    // -----------------------------------------------------------------------
    // Start sequences
    // -----------------------------------------------------------------------
    task automatic start_sequences();
        int waited;

        // EN rises after reset and before the first clock edge at 500 ns
        start  = 7'd100;
        cmp_hi = 1'b1;
        #100 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        #100 en = 1'b1;
        #1 check(code === 7'd100 && switch_units(d, e, f) == table_units(100),
                 {"START before the first edge: ", outputs_text()});
        cycles(10);
        check(code === 7'd100 && switch_units(d, e, f) == table_units(100),
              {"START ten cycles after EN: ", outputs_text()});
        wait_change(2 * UPDATE_CYCLES, waited);
        check(code === 7'd99, {"first update after EN: ", outputs_text()});

        // reset pulse while EN stays high
        start  = 7'd40;
        cmp_hi = 1'b0;
        cmp_lo = 1'b1;
        @(negedge clk);
        #100 rst_n = 1'b0;
        #1 check(code === 7'd40 && switch_units(d, e, f) == table_units(40),
                 {"START during reset with EN high: ", outputs_text()});
        #199 rst_n = 1'b1;
        cycles(10);
        check(code === 7'd40 && switch_units(d, e, f) == table_units(40),
              {"START after reset with EN high: ", outputs_text()});
        wait_change(2 * UPDATE_CYCLES, waited);
        check(code === 7'd41 && waited == UPDATE_CYCLES - 10 + 3,
              $sformatf("first update after reset with EN high, %0d cycles late: %s", waited, outputs_text()));

        // EN low reloads START and stops the updates
        en    = 1'b0;
        start = 7'd90;
        cycles(3);
        check(code === 7'd90 && switch_units(d, e, f) == table_units(90),
              {"reload with EN low: ", outputs_text()});
        start = 7'd91;
        #1 check(code === 7'd91 && switch_units(d, e, f) == table_units(91),
                 {"START followed with EN low: ", outputs_text()});
        cycles(3 * UPDATE_CYCLES);
        check(code === 7'd91, {"update with EN low: ", outputs_text()});
        en = 1'b1;
        wait_change(2 * UPDATE_CYCLES, waited);
        check(code === 7'd92 && waited == UPDATE_CYCLES + 3,
              $sformatf("first update after EN, %0d cycles: %s", waited, outputs_text()));
    endtask

    // -----------------------------------------------------------------------
    // Decoder at every code
    // -----------------------------------------------------------------------
    task automatic decoder();
        int units;
        int previous;

        en = 1'b0;
        cycles(3);
        previous = -1;
        for (int value = 0; value < 128; value++) begin
            start = 7'(value);
            #1;
            units = switch_units(d, e, f);
            check(code === 7'(value) && d === model_d && e === model_e && f === model_f,
                  $sformatf("coding table at code %0d: %s, table d %b e %b f %b",
                            value, outputs_text(), model_d, model_e, model_f));
            check(units == table_units(value),
                  $sformatf("units at code %0d: %0d, table %0d", value, units, table_units(value)));
            if (value > 16)
                check(units > previous, $sformatf("units fall at code %0d: %0d after %0d", value, units, previous));
            previous = units;
        end
        @(negedge clk);
    endtask

    // -----------------------------------------------------------------------
    // Up, down, hold and saturation
    // -----------------------------------------------------------------------
    // Loads first from START with EN low, then counts updates while the flags
    // are held; each step must come one update after the last.
    task automatic steps(input int first, input logic below, input logic above,
                         input int updates, input int last, input string label);
        int waited;
        int expected;

        en    = 1'b0;
        start = 7'(first);
        cycles(3);
        cmp_lo = below;
        cmp_hi = above;
        en     = 1'b1;
        cycles(3);
        check(code === 7'(first), {label, ": START not loaded: ", outputs_text()});

        expected = first;
        for (int update = 1; update <= updates; update++) begin
            cycles(update == 1 ? UPDATE_CYCLES : UPDATE_CYCLES - 1);
            if (below && !above && expected < 127) expected++;
            if (above && !below && expected > 0)   expected--;
            check(code === 7'(expected),
                  $sformatf("%s: update %0d gives %s, expected %0d", label, update, outputs_text(), expected));
            cycles(1);
            check(switch_units(d, e, f) == table_units(expected),
                  $sformatf("%s: DAC after update %0d: %s", label, update, outputs_text()));
        end
        check(expected == last, $sformatf("%s: sequence ends at %0d", label, expected));

        wait_change(UPDATE_CYCLES + 2, waited);
        if (expected != 0 && expected != 127 && (below != above))
            check(waited + 1 == UPDATE_CYCLES, $sformatf("%s: update period %0d cycles", label, waited + 1));
        else
            check(waited == -1, $sformatf("%s: code moved to %0d", label, code));
    endtask

    // -----------------------------------------------------------------------
    // Random flags, EN and reset against the model
    // -----------------------------------------------------------------------
    task automatic random_run();
        int         hold       = 0;
        int         changes    = 0;
        int         top_held   = 0;
        int         floor_held = 0;
        int         toggles    = 0;
        int         resets     = 0;
        logic [6:0] last;

        last = code;
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            @(negedge clk);
            check(code === model_code && d === model_d && e === model_e && f === model_f,
                  $sformatf("random cycle %0d: %s, model code %0d d %b e %b f %b",
                            cycle, outputs_text(), model_code, model_d, model_e, model_f));
            if (code !== last) changes++;
            last = code;

            // saturation coverage, just after each update of the model
            if (model.loaded && model.en_second && model.cycles % UPDATE_CYCLES == 0 && model.cycles > 0) begin
                if (code === 7'd127 && model.lo_second && !model.hi_second) top_held++;
                if (code === 7'd0 && model.hi_second && !model.lo_second) floor_held++;
            end

            // Inputs move at a random point of the cycle, never on a rising edge.
            #($unsigned($random(seed)) % 480 + 10);
            // Short holds put flag edges next to updates, long ones reach saturation.
            if (hold == 0) begin
                {cmp_hi, cmp_lo} = 2'($random(seed));
                hold = $unsigned($random(seed)) % (($unsigned($random(seed)) % 4 == 0) ? 2000 : 40) + 1;
            end else begin
                hold--;
            end
            if ($unsigned($random(seed)) % 3000 == 0) begin
                en = ~en;
                toggles++;
            end
            if ($unsigned($random(seed)) % 2500 == 0)
                start = 7'($random(seed));
            if ($unsigned($random(seed)) % 40000 == 0) begin
                rst_n = 1'b0;
                #5 rst_n = 1'b1;
                resets++;
            end
        end

        $display("random: seed %0d, %0d cycles, %0d code changes, %0d EN toggles, %0d resets, %0d updates held at 127, %0d at 0",
                 SEED, RANDOM_CYCLES, changes, toggles, resets, top_held, floor_held);
        check(changes > 500 && toggles > 20 && resets > 1 && top_held > 10 && floor_held > 10,
              "random stimulus missed its coverage");
    endtask

    // -----------------------------------------------------------------------
    // Lock against a behavioural tank
    // -----------------------------------------------------------------------
    // The tank amplitude follows the unit current through the envelope lag,
    // and the detector adds its two RC sections before the window.
    function automatic bit in_window(input real amplitude);
        return amplitude >= 1.0 - WINDOW / 2 && amplitude <= 1.0 + WINDOW / 2;
    endfunction

    function automatic int steps_to_window(input int first, input real lock_units);
        int value;
        int count;
        value = first;
        count = 0;
        while (!in_window(table_units(value) / lock_units) && count < 128) begin
            value += (table_units(value) / lock_units < 1.0) ? 1 : -1;
            count++;
        end
        return count;
    endfunction

    task automatic lock(input real q, input real envelope_tau_us, input real lock_units, input int first);
        real  envelope, section1, section2, amplitude;
        real  alpha_envelope, alpha_filter;
        int   expected, moves, after_lock, lock_cycle, limit;
        bit   locked;
        logic [6:0] last;
        string label;

        label          = $sformatf("lock at Q %0.0f from code %0d", q, first);
        alpha_envelope = 1.0 - $exp(-CLK_US / envelope_tau_us);
        alpha_filter   = 1.0 - $exp(-CLK_US / FILTER_TAU_US);
        expected       = steps_to_window(first, lock_units);
        limit          = (expected + 2) * UPDATE_CYCLES;

        en     = 1'b0;
        start  = 7'(first);
        cmp_hi = 1'b0;
        cmp_lo = 1'b0;
        reset_pulse();
        envelope = 0.0;
        section1 = 0.0;
        section2 = 0.0;
        @(negedge clk);
        en = 1'b1;

        locked     = 1'b0;
        moves      = 0;
        after_lock = 0;
        lock_cycle = 0;
        last       = code;
        for (int cycle = 1; cycle <= limit + HOLD_UPDATES * UPDATE_CYCLES; cycle++) begin
            @(negedge clk);
            amplitude = switch_units(d, e, f) / lock_units;
            envelope += (amplitude - envelope) * alpha_envelope;
            section1 += (envelope - section1) * alpha_filter;
            section2 += (section1 - section2) * alpha_filter;
            cmp_hi = section2 > 1.0 + WINDOW / 2;
            cmp_lo = section2 < 1.0 - WINDOW / 2;

            if (code !== last) begin
                if (locked) after_lock++;
                else        moves++;
            end
            last = code;
            if (!locked && in_window(table_units(code) / lock_units)) begin
                locked     = 1'b1;
                lock_cycle = cycle;
            end
            if (locked && cycle >= lock_cycle + HOLD_UPDATES * UPDATE_CYCLES) break;
            if (!locked && cycle > limit) break;
        end

        $display("%s: code %0d after %0d updates (%0d expected), cycle %0d, %0d changes in %0d updates, detector %0.4f",
                 label, code, moves, expected, lock_cycle, after_lock, HOLD_UPDATES, section2);
        check(locked && lock_cycle <= limit, {label, ": window not reached"});
        check(moves == expected, $sformatf("%s: %0d updates to the window, %0d expected", label, moves, expected));
        check(after_lock == 0, $sformatf("%s: %0d changes after lock", label, after_lock));
        check(in_window(section2), $sformatf("%s: detector at %0.4f of the target", label, section2));
        cmp_hi = 1'b0;
        cmp_lo = 1'b0;
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    task automatic report();
        if (!reported) begin
            reported = 1'b1;
            $display("failures = %0d", failures);
        end
    endtask

    initial begin
        $display("seed = %0d", SEED);

        start_sequences();
        decoder();

        steps(64, 1'b1, 1'b0, 3, 67, "up");
        steps(67, 1'b0, 1'b1, 3, 64, "down");
        steps(64, 1'b1, 1'b1, 3, 64, "hold with both flags");
        steps(64, 1'b0, 1'b0, 3, 64, "hold inside the window");
        steps(124, 1'b1, 1'b0, 6, 127, "saturation at 127");
        steps(3, 1'b0, 1'b1, 6, 0, "saturation at 0");

        random_run();

        // envelope time constants and lock currents of the tank at Q 5, 20 and 100
        lock(5,   0.40, 1487, 127);
        lock(5,   0.40, 1487, 16);
        lock(20,  1.6,  372,  127);
        lock(20,  1.6,  372,  16);
        lock(100, 8.1,  74,   127);
        lock(100, 8.1,  74,   16);

        report();
        $finish;
    end

    // Watchdog a good deal beyond the whole sequence
    initial begin
        #2_000_000_000;
        check(1'b0, "watchdog: sequence did not finish");
        report();
        $finish;
    end

endmodule
