// =============================================================================
// reset_bench.sv           sequencer outputs known after power-down
// =============================================================================

`timescale 1ns/1ps

module reset_bench;

    localparam real PERIOD = 3333.333;

    logic       clk, pd, dec_high, dec_low;
    logic       run, track_a, sample_a, amplify_a, dac_pos_a, dac_zero_a, dac_neg_a;
    logic       sample_b, amplify_b, dac_pos_b, dac_zero_b, dac_neg_b;
    logic       select_input, select_input_b;
    logic [9:0] dout;
    logic       valid, raw_high, raw_low, raw_valid;

    sequencer dut (
        .clk            (clk),
        .pd             (pd),
        .dec_high       (dec_high),
        .dec_low        (dec_low),
        .run            (run),
        .track_a        (track_a),
        .sample_a       (sample_a),
        .amplify_a      (amplify_a),
        .dac_pos_a      (dac_pos_a),
        .dac_zero_a     (dac_zero_a),
        .dac_neg_a      (dac_neg_a),
        .sample_b       (sample_b),
        .amplify_b      (amplify_b),
        .dac_pos_b      (dac_pos_b),
        .dac_zero_b     (dac_zero_b),
        .dac_neg_b      (dac_neg_b),
        .select_input   (select_input),
        .select_input_b (select_input_b),
        .dout           (dout),
        .valid          (valid),
        .raw_high       (raw_high),
        .raw_low        (raw_low),
        .raw_valid      (raw_valid)
    );

    wire [27:0] outputs = {run, track_a, sample_a, amplify_a, dac_pos_a, dac_zero_a, dac_neg_a,
                           sample_b, amplify_b, dac_pos_b, dac_zero_b, dac_neg_b,
                           select_input, select_input_b, dout, valid, raw_high, raw_low, raw_valid};

    integer unknowns, checks;

    // every output bit that is X or Z counts once at each check
    task automatic check(input string when);
        integer found;
        found = 0;
        for (int bit_index = 0; bit_index < 28; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                found = found + 1;
        if (found > 0)
            $display("reset_bench: %0d unknown outputs %s", found, when);
        unknowns = unknowns + found;
        checks   = checks + 1;
    endtask

    // The clock starts unknown and the comparators are undecided, as at power-up
    initial begin
        unknowns = 0;
        checks   = 0;
        clk      = 1'bx;
        dec_high = 1'bx;
        dec_low  = 1'bx;
        pd       = 1'bx;

        #10 pd = 1'b1;
        #1 check("1 ns after PD, clock unknown");

        #100 clk = 1'b0;
        repeat (4) begin
            #(PERIOD / 2.0) clk = 1'b1;
            #1 check("with PD high and the clock running");
            #(PERIOD / 2.0 - 1.0) clk = 1'b0;
            #1 check("with PD high and the clock running");
        end

        // Released: the comparators stay undecided through the wake-up count,
        // which lasts at least five periods, and decide once converting.
        pd = 1'b0;
        repeat (5) begin
            #(PERIOD / 2.0) clk = 1'b1;
            #1 check("during the wake-up count");
            #(PERIOD / 2.0 - 1.0) clk = 1'b0;
        end
        dec_high = 1'b1;
        dec_low  = 1'b1;
        repeat (16) begin
            #(PERIOD / 2.0) clk = 1'b1;
            #1 check("in the first conversion");
            #(PERIOD / 2.0 - 1.0) clk = 1'b0;
            dec_high = !dec_high;
        end
        $display("reset_bench: %0d checks", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
