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
    logic [2:0]                  dac;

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
            dac       <= 3'b000;
            raw_high  <= 1'b0;
            raw_low   <= 1'b0;
            raw_valid <= 1'b0;
        end else begin
            valid     <= 1'b0;
            raw_valid <= 1'b0;
            dac       <= {dec_high, dec_low && !dec_high, !dec_low && !dec_high};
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

    logic odd, busy;

    assign odd  = period[0];
    assign busy = converting && period >= 2;

    assign run            = busy;
    assign track_a        = converting && period <= 1;
    assign amplify_a      = busy && !odd;
    assign amplify_b      = busy && odd;
    assign sample_a       = busy && odd && period != LAST;
    assign sample_b       = busy && !odd;
    assign select_input   = track_a;
    assign select_input_b = !track_a;

    assign dac_pos_a  = amplify_a && dac[2];
    assign dac_zero_a = amplify_a && dac[1];
    assign dac_neg_a  = amplify_a && dac[0];
    assign dac_pos_b  = amplify_b && dac[2];
    assign dac_zero_b = amplify_b && dac[1];
    assign dac_neg_b  = amplify_b && dac[0];

endmodule
