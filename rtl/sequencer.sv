// =============================================================================
// sequencer.sv             conversion control and digit correction
// =============================================================================

`timescale 1ns/1ps

module sequencer #(
    parameter int DIGITS = 11,
    parameter int BITS   = 10
) (
    input  logic            clk,
    input  logic            pd,
    input  logic            dec_high,
    input  logic            dec_low,

    output logic            run,
    output logic            track_a,
    output logic            sample_a,
    output logic            amplify_a,
    output logic            dac_pos_a,
    output logic            dac_zero_a,
    output logic            dac_neg_a,
    output logic            sample_b,
    output logic            amplify_b,
    output logic            dac_pos_b,
    output logic            dac_zero_b,
    output logic            dac_neg_b,
    output logic            select_input,
    output logic            select_input_b,

    output logic [BITS-1:0] dout,
    output logic            valid,
    output logic            raw_high,
    output logic            raw_low,
    output logic            raw_valid
);

    // -------------------------------------------------------------------------
    // Schedule
    // -------------------------------------------------------------------------

    localparam int LAST         = DIGITS;
    localparam int WAKE_PERIODS = 4;
    localparam int SUM_WIDTH    = DIGITS + 2;
    localparam int OFFSET       = 1 << DIGITS;
    localparam int SHIFT        = DIGITS + 1 - BITS;

    logic [1:0]                  sync;
    logic [2:0]                  wake_count;
    logic                        converting;
    logic [3:0]                  period;
    logic signed [SUM_WIDTH-1:0] sum;
    logic signed [1:0]           digit;
    logic signed [SUM_WIDTH-1:0] total;

    // -------------------------------------------------------------------------
    // Release synchroniser and wake-up count
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or posedge pd)
        if (pd) sync <= 2'b00;
        else    sync <= {sync[0], 1'b1};

    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            wake_count <= '0;
            converting <= 1'b0;
        end else if (sync[1] && !converting) begin
            if (wake_count == WAKE_PERIODS - 1) converting <= 1'b1;
            else                                wake_count <= wake_count + 1'b1;
        end

    always_ff @(posedge clk or posedge pd)
        if (pd)              period <= '0;
        else if (converting) period <= (period == LAST) ? '0 : period + 1'b1;

    // -------------------------------------------------------------------------
    // Digit correction
    // -------------------------------------------------------------------------

    // The decision of period k is taken at the rising CLK edge in the middle of
    // role period k and read at the clk edge that ends it.
    assign digit = dec_high ? 2'sd1 : (dec_low ? 2'sd0 : -2'sd1);
    assign total = (sum <<< 1) + digit;

    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            sum       <= '0;
            dout      <= '0;
            valid     <= 1'b0;
            raw_high  <= 1'b0;
            raw_low   <= 1'b0;
            raw_valid <= 1'b0;
        end else begin
            valid     <= 1'b0;
            raw_valid <= 1'b0;
            if (converting && period != 0) begin
                sum       <= (period == 1) ? SUM_WIDTH'(digit) : (period == LAST) ? '0 : total;
                raw_high  <= dec_high;
                raw_low   <= dec_low;
                raw_valid <= 1'b1;
                if (period == LAST) begin
                    dout  <= code(total);
                    valid <= 1'b1;
                end
            end
        end

    function automatic logic [BITS-1:0] code(input logic signed [SUM_WIDTH-1:0] value);
        logic signed [SUM_WIDTH:0] biased;
        biased = SUM_WIDTH'(value) + (SUM_WIDTH+1)'(OFFSET);
        if (biased < 0)                   code = '0;
        else if (biased >= (OFFSET << 1)) code = '1;
        else                              code = BITS'(biased >>> SHIFT);
    endfunction

    // -------------------------------------------------------------------------
    // Role decode
    // -------------------------------------------------------------------------

    // Every control output comes straight from a flip-flop. A decode of the
    // state in gates glitches when two state bits change at one edge, and a
    // glitch on a sample or DAC line closes an MDAC switch for a moment and
    // spoils the held residue (design notes, 6.9). The flip-flops take the
    // roles of the state that the edge loads, so each output changes at the
    // same edge as in a plain decode of the state.

    logic       converting_next;
    logic [3:0] period_next;
    logic       odd, busy, track;
    logic [2:0] dac;

    assign converting_next = converting || (sync[1] && wake_count == WAKE_PERIODS - 1);
    assign period_next     = !converting ? period : (period == LAST) ? '0 : period + 1'b1;

    assign odd   = period_next[0];
    assign busy  = converting_next && period_next >= 2;
    assign track = converting_next && period_next <= 1;
    assign dac   = {dec_high, dec_low && !dec_high, !dec_low && !dec_high};

    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            run            <= 1'b0;
            track_a        <= 1'b0;
            amplify_a      <= 1'b0;
            amplify_b      <= 1'b0;
            sample_a       <= 1'b0;
            sample_b       <= 1'b0;
            select_input   <= 1'b0;
            select_input_b <= 1'b1;
            {dac_pos_a, dac_zero_a, dac_neg_a} <= 3'b000;
            {dac_pos_b, dac_zero_b, dac_neg_b} <= 3'b000;
        end else begin
            run            <= busy;
            track_a        <= track;
            amplify_a      <= busy && !odd;
            amplify_b      <= busy && odd;
            sample_a       <= busy && odd && period_next != LAST;
            sample_b       <= busy && !odd;
            select_input   <= track;
            select_input_b <= !track;
            {dac_pos_a, dac_zero_a, dac_neg_a} <= (busy && !odd) ? dac : 3'b000;
            {dac_pos_b, dac_zero_b, dac_neg_b} <= (busy && odd)  ? dac : 3'b000;
        end

endmodule
