// ---------------------------------------------------------------------------
// escdrv_ctrl_model.sv : behavioural reference of the amplitude loop logic
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module escdrv_ctrl_model #(
    parameter int UPDATE_CYCLES = 50
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [6:0] start,
    input  logic       cmp_hi,
    input  logic       cmp_lo,
    output logic [6:0] code,
    output logic [2:0] d,
    output logic [3:0] e,
    output logic [6:0] f
);

    // coding table, one field a segment, segment 0 rightmost
    localparam logic [23:0] D_TABLE     = {3'b111, 3'b111, 3'b011, 3'b011, 3'b001, 3'b001, 3'b000, 3'b000};
    localparam logic [31:0] E_TABLE     = {4'b1111, 4'b0111, 4'b0111, 4'b0011, 4'b0011, 4'b0001, 4'b0001, 4'b0000};
    localparam logic [15:0] SHIFT_TABLE = {2'd3, 2'd2, 2'd2, 2'd1, 2'd1, 2'd0, 2'd0, 2'd0};

    // synchronised inputs
    logic hi_first, hi_second;
    logic lo_first, lo_second;
    logic en_first, en_second;

    // loop state
    logic loaded;
    int   level;
    int   cycles;
    int   switch_code;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {hi_first, hi_second} <= 2'b00;
            {lo_first, lo_second} <= 2'b00;
            {en_first, en_second} <= 2'b00;
            loaded      <= 1'b0;
            level       <= 0;
            cycles      <= 0;
            switch_code <= 0;
        end else begin
            hi_first  <= cmp_hi;
            hi_second <= hi_first;
            lo_first  <= cmp_lo;
            lo_second <= lo_first;
            en_first  <= en;
            en_second <= en_first;

            // The DAC switches take the code of the previous cycle while the
            // loop runs, because the decoder outputs are registered then.
            switch_code <= code;

            if (!(en_second && loaded)) begin
                loaded <= en_second;
                level  <= start;
                cycles <= 0;
            end else begin
                cycles <= cycles + 1;
                if ((cycles + 1) % UPDATE_CYCLES == 0)
                    level <= next_level(level, lo_second, hi_second);
            end
        end
    end

    function automatic int next_level(input int now, input logic below, input logic above);
        int target;
        target = now;
        if (below && !above) target = now + 1;
        if (above && !below) target = now - 1;
        if (target > 127) target = 127;
        if (target < 0)   target = 0;
        return target;
    endfunction

    // outputs
    int dac_code;
    int segment;

    assign code = loaded ? 7'(level) : start;

    always @* begin
        dac_code = loaded ? switch_code : int'(start);
        segment  = dac_code / 16;
        d = D_TABLE[3 * segment +: 3];
        e = E_TABLE[4 * segment +: 4];
        f = 7'(dac_code % 16) << SHIFT_TABLE[2 * segment +: 2];
    end

endmodule
