// =============================================================================
// model_bench.sv           drives the converter model from a stimulus file
// =============================================================================

`timescale 1ns/1ps

module model_bench #(
    parameter real    STAGE_GAIN     = 2.0,
    parameter real    SLEW_RATE      = 6.25e6,
    parameter real    TAU            = 42.8e-9,
    parameter real    THRESHOLD_HIGH = 0.2,
    parameter real    THRESHOLD_LOW  = -0.2,
    parameter real    INPUT_HIGH     = THRESHOLD_HIGH,
    parameter real    INPUT_LOW      = THRESHOLD_LOW,
    parameter real    OFFSET         = 0.0,
    parameter real    NOISE_RMS      = 0.0,
    parameter real    AMPLIFY_DELAY  = 20e-9,
    parameter integer SEED           = 1
);

    localparam real PERIOD  = 3333.333;   // ns, 300 kHz
    localparam real RELEASE = 1000.0;     // ns
    localparam real PI      = 3.141592653589793;

    real        vinp, vinn, vrefp, vrefn, input_diff;
    logic       clk, pd;
    logic [9:0] dout;
    logic       valid, raw_high, raw_low, raw_valid;

    cyclic_adc_model #(
        .STAGE_GAIN     (STAGE_GAIN),
        .SLEW_RATE      (SLEW_RATE),
        .TAU            (TAU),
        .THRESHOLD_HIGH (THRESHOLD_HIGH),
        .THRESHOLD_LOW  (THRESHOLD_LOW),
        .INPUT_HIGH     (INPUT_HIGH),
        .INPUT_LOW      (INPUT_LOW),
        .OFFSET         (OFFSET),
        .NOISE_RMS      (NOISE_RMS),
        .AMPLIFY_DELAY  (AMPLIFY_DELAY),
        .SEED           (SEED)
    ) dut (
        .vinp      (vinp),
        .vinn      (vinn),
        .vrefp     (vrefp),
        .vrefn     (vrefn),
        .clk       (clk),
        .pd        (pd),
        .dout      (dout),
        .valid     (valid),
        .raw_high  (raw_high),
        .raw_low   (raw_low),
        .raw_valid (raw_valid)
    );

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    string  mode, input_path, code_path, residue_path;
    integer count, input_file, code_file, residue_file, status;
    real    amplitude, frequency, ramp_from, ramp_to, ramp_start, ramp_time;

    // input as a function of time for the sine and ramp modes
    function automatic real level(input real at);
        if (mode == "sine")
            return amplitude * $sin(2.0 * PI * frequency * at * 1e-9);
        if (at <= ramp_start)
            return ramp_from;
        return ramp_from + (ramp_to - ramp_from) * (at - ramp_start) / ramp_time;
    endfunction

    task automatic apply(input real value);
        input_diff = value;
        vinp       = 0.9 + value / 2.0;
        vinn       = 0.9 - value / 2.0;
    endtask

    // The input is set 1 ps ahead of each rising CLK edge, where the model
    // samples it, so a sine or ramp is sampled at exactly that instant.
    initial begin
        clk = 1'b0;
        forever begin
            #(PERIOD / 2.0 - 0.001);
            if (mode != "held")
                apply(level($realtime + 0.001));
            #0.001 clk = 1'b1;
            #(PERIOD / 2.0) clk = 1'b0;
        end
    end

    // First residue of each held conversion, in mV, at the strobe that ends
    // its first amplify phase
    logic awaiting_residue = 1'b0;

    always @(posedge dut.track_a)
        awaiting_residue = 1'b1;

    always @(posedge clk)
        if (awaiting_residue && dut.amplify_a) begin
            awaiting_residue = 1'b0;
            #1 if (residue_file != 0)
                $fdisplay(residue_file, "%.6f", dut.residue * 1e3);
        end

    initial begin
        residue_file = 0;
        if (!$value$plusargs("mode=%s", mode))   mode = "held";
        if (!$value$plusargs("codes=%s", code_path)) begin
            $display("model_bench: no +codes= file given");
            $fatal(1);
        end
        if (!$value$plusargs("count=%d", count)) count = 0;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
        if (!$value$plusargs("from=%f", ramp_from)) ramp_from = 0.0;
        if (!$value$plusargs("to=%f", ramp_to)) ramp_to = 0.0;
        if (mode != "held" && mode != "sine" && mode != "ramp") begin
            $display("model_bench: unknown mode %s", mode);
            $fatal(1);
        end

        // the ramp spans count conversions from the first sampling instant
        ramp_start = RELEASE + 5.5 * PERIOD;
        ramp_time  = count * 12.0 * PERIOD;

        vrefp = 1.3;
        vrefn = 0.5;
        apply(0.0);
        pd = 1'b1;
        #(RELEASE) pd = 1'b0;

        code_file = $fopen(code_path, "w");
        if (mode == "held") begin
            if (!$value$plusargs("inputs=%s", input_path)) begin
                $display("model_bench: held mode needs +inputs=");
                $fatal(1);
            end
            if ($value$plusargs("residues=%s", residue_path))
                residue_file = $fopen(residue_path, "w");
            input_file = $fopen(input_path, "r");
            if (input_file == 0) begin
                $display("model_bench: cannot read %s", input_path);
                $fatal(1);
            end
            count = 0;
            @(posedge dut.track_a);
            while ($fscanf(input_file, "%f", input_diff) == 1) begin
                apply(input_diff);
                @(posedge valid);
                #1 $fdisplay(code_file, "%0d", dout);
                count = count + 1;
            end
            $fclose(input_file);
            if (residue_file != 0)
                $fclose(residue_file);
            if (count == 0) begin
                $display("model_bench: %s holds no input", input_path);
                $fatal(1);
            end
        end else begin
            if (count <= 0) begin
                $display("model_bench: +count= must be positive");
                $fatal(1);
            end
            repeat (count) begin
                @(posedge valid);
                #1 $fdisplay(code_file, "%0d", dout);
            end
        end
        $fclose(code_file);
        $display("model_bench: %0d codes written to %s", count, code_path);
        $finish;
    end

endmodule
