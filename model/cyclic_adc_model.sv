// =============================================================================
// cyclic_adc_model.sv      real-number model of the cyclic ADC macro
// =============================================================================

`timescale 1ns/1ps

module cyclic_adc_model #(
    parameter real    STAGE_GAIN     = 2.0,            // residue gain
    parameter real    SLEW_RATE      = 6.25e6,         // V/s, differential output
    parameter real    TAU            = 42.8e-9,        // s, linear settling
    parameter real    THRESHOLD_HIGH = 0.2,            // V, differential, on residues
    parameter real    THRESHOLD_LOW  = -0.2,           // V, differential, on residues
    parameter real    INPUT_HIGH     = THRESHOLD_HIGH, // V, on the input pins
    parameter real    INPUT_LOW      = THRESHOLD_LOW,  // V, on the input pins
    parameter real    OFFSET         = 0.0,            // V, amplifier's, referred to the held value
    parameter real    NOISE_RMS      = 0.0,            // V, input-referred, each sample
    parameter real    AMPLIFY_DELAY  = 20e-9,          // s, CLK fall to phase A
    parameter integer SEED           = 1
) (
    input  real        vinp,
    input  real        vinn,
    input  real        vrefp,
    input  real        vrefn,
    input  logic       clk,
    input  logic       pd,

    output logic [9:0] dout,
    output logic       valid,
    output logic       raw_high,
    output logic       raw_low,
    output logic       raw_valid
);

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    logic sclk;
    logic dec_high, dec_low;
    logic run, track_a, sample_a, amplify_a, sample_b, amplify_b;
    logic dac_pos_a, dac_zero_a, dac_neg_a, dac_pos_b, dac_zero_b, dac_neg_b;
    logic select_input, select_input_b;

    // the phase generator clocks the sequencer on the falling CLK edge
    assign sclk = !clk;

    sequencer control (
        .clk            (sclk),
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

    // -------------------------------------------------------------------------
    // Capacitor sets and amplifier
    // -------------------------------------------------------------------------

    real    held_a, held_b;
    real    target, residue, input_diff, reference;
    real    amplify_start;
    integer noise_seed;

    initial begin
        held_a     = 0.0;
        held_b     = 0.0;
        target     = 0.0;
        residue    = 0.0;
        noise_seed = SEED;
        dec_high   = 1'b0;
        dec_low    = 1'b0;
    end

    // Residue at the end of phase A, amplified from reset:
    // V' = G (V - d Vref/2 + OFFSET), reached by slewing at SLEW_RATE until
    // the remaining step is SLEW_RATE*TAU, then exponentially with TAU. The
    // amplifier's inputs are reset to VCMI, so its offset is not stored and
    // enters every amplify phase, which puts about twice OFFSET at the
    // converter's input.
    function automatic real settled(input real final_value, input real duration);
        real size, knee, slewing;
        size = (final_value < 0.0) ? -final_value : final_value;
        knee = SLEW_RATE * TAU;
        if (duration <= 0.0)
            return 0.0;
        if (size <= knee)
            return final_value * (1.0 - $exp(-duration / TAU));
        slewing = (size - knee) / SLEW_RATE;
        if (duration <= slewing)
            return (final_value < 0.0) ? -SLEW_RATE * duration : SLEW_RATE * duration;
        return final_value - ((final_value < 0.0) ? -knee : knee) * $exp(-(duration - slewing) / TAU);
    endfunction

    // Box-Muller, so the noise is Gaussian and repeats with SEED
    function automatic real gaussian();
        real u1, u2;
        u1 = (($random(noise_seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
        u2 = ($random(noise_seed) & 32'h7fffffff) / 2147483648.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    function automatic real digit(input logic positive, input logic negative);
        return positive ? 1.0 : (negative ? -1.0 : 0.0);
    endfunction

    // phase A: the set chosen by the sequencer amplifies with its DAC level
    always @(negedge clk) begin
        #1;
        amplify_start = $realtime * 1e-9 + AMPLIFY_DELAY - 1e-9;
        reference     = vrefp - vrefn;
        if (amplify_a)
            target = STAGE_GAIN * (held_a - digit(dac_pos_a, dac_neg_a) * reference / 2.0 + OFFSET);
        else if (amplify_b)
            target = STAGE_GAIN * (held_b - digit(dac_pos_b, dac_neg_b) * reference / 2.0 + OFFSET);
        else
            target = 0.0;
    end

    // strobe: the comparators decide and the sampling set opens
    always @(posedge clk) begin
        input_diff = vinp - vinn;
        residue    = (amplify_a || amplify_b) ? settled(target, $realtime * 1e-9 - amplify_start) : 0.0;

        if (select_input) begin
            dec_high <= input_diff > INPUT_HIGH;
            dec_low  <= input_diff > INPUT_LOW;
        end else begin
            dec_high <= residue > THRESHOLD_HIGH;
            dec_low  <= residue > THRESHOLD_LOW;
        end

        if (track_a)  held_a = input_diff + NOISE_RMS * gaussian();
        if (sample_a) held_a = residue + NOISE_RMS * gaussian();
        if (sample_b) held_b = residue + NOISE_RMS * gaussian();
    end

endmodule
