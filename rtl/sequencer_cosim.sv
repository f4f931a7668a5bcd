// =============================================================================
// sequencer_cosim.sv       sequencer with one input and one output vector
// =============================================================================

`timescale 1ns/1ps

// d_cosim maps vectors more reliably than many scalar ports, so the sequencer
// is wrapped with its inputs and outputs packed, least significant bit first.
module sequencer_cosim (
    input  logic [3:0]  in,
    output logic [27:0] out
);

    sequencer core (
        .clk            (in[0]),
        .pd             (in[1]),
        .dec_high       (in[2]),
        .dec_low        (in[3]),
        .run            (out[0]),
        .track_a        (out[1]),
        .sample_a       (out[2]),
        .amplify_a      (out[3]),
        .dac_pos_a      (out[4]),
        .dac_zero_a     (out[5]),
        .dac_neg_a      (out[6]),
        .sample_b       (out[7]),
        .amplify_b      (out[8]),
        .dac_pos_b      (out[9]),
        .dac_zero_b     (out[10]),
        .dac_neg_b      (out[11]),
        .select_input   (out[12]),
        .select_input_b (out[13]),
        .dout           (out[23:14]),
        .valid          (out[24]),
        .raw_high       (out[25]),
        .raw_low        (out[26]),
        .raw_valid      (out[27])
    );

endmodule
