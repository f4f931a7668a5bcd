// =============================================================================
// logic_bench.sv           self-checking bench of the sequencer and model
// =============================================================================

`timescale 1ns/1ps

module logic_bench;

    localparam real PERIOD    = 3333.333;        // ns, 300 kHz
    localparam real LSB       = 1.6 / 1024.0;
    localparam int  CODES_MAX = 1023;
    localparam int  RAMP      = 2048;

    real        vinp, vinn, vrefp, vrefn;
    logic       clk, pd;
    logic [9:0] dout;
    logic       valid, raw_high, raw_low, raw_valid;
    integer     failures;

    // an ideal stage: exact gain, fast settling, thresholds at Vref/4
    cyclic_adc_model #(
        .STAGE_GAIN     (2.0),
        .SLEW_RATE      (1e9),
        .TAU            (1e-9),
        .THRESHOLD_HIGH (0.2),
        .THRESHOLD_LOW  (-0.2),
        .NOISE_RMS      (0.0)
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

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2.0) clk = !clk;
    end

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= 20)
            $display("logic_bench: %s", message);
    endtask

    task automatic apply(input real value);
        vinp = 0.9 + value / 2.0;
        vinn = 0.9 - value / 2.0;
    endtask

    // Code of an ideal 10-bit quantiser, clipped at both ends. The eleven
    // digits resolve the input to a quarter LSB, rounded, so every code edge
    // lies an eighth of an LSB below that of a plain quantiser.
    function automatic int ideal(input real value);
        real position;
        position = value / LSB + 512.125;
        if (position < 0.0)        return 0;
        if (position >= 1024.0)    return CODES_MAX;
        return int'($floor(position));
    endfunction

    // -------------------------------------------------------------------------
    // VALID spacing and width
    // -------------------------------------------------------------------------

    real    valid_rise, valid_last;
    integer valid_count;

    initial begin
        valid_last  = -1.0;
        valid_count = 0;
    end

    always @(posedge valid) begin
        valid_rise = $realtime;
        if (valid_last >= 0.0 && !pd && $abs(valid_rise - valid_last - 12.0 * PERIOD) > 1.0)
            fail($sformatf("VALID %.1f ns after the previous one", valid_rise - valid_last));
        valid_last  = valid_rise;
        valid_count = valid_count + 1;
    end

    // the spacing restarts after a power-down
    always @(posedge pd)
        valid_last = -1.0;

    always @(negedge valid)
        if (!pd && $abs($realtime - valid_rise - PERIOD) > 1.0)
            fail($sformatf("VALID high for %.1f ns", $realtime - valid_rise));

    // -------------------------------------------------------------------------
    // Raw decisions
    // -------------------------------------------------------------------------

    // The decisions of each conversion, read at their strobes, must give the
    // code that DOUT shows with the next VALID.
    integer raw_count, raw_sum;

    initial begin
        raw_count = 0;
        raw_sum   = 0;
    end

    always @(posedge clk) begin
        if (raw_valid) begin
            raw_sum   = 2 * raw_sum + (raw_high ? 1 : (raw_low ? 0 : -1));
            raw_count = raw_count + 1;
        end
        if (valid) begin
            if (raw_count != 11)
                fail($sformatf("%0d raw strobes in a conversion, not 11", raw_count));
            else if (dout != clip((raw_sum + 2048) / 4))
                fail($sformatf("DOUT %0d against %0d from the raw decisions", dout, clip((raw_sum + 2048) / 4)));
            raw_count = 0;
            raw_sum   = 0;
        end
    end

    function automatic int clip(input int value);
        return (value < 0) ? 0 : ((value > CODES_MAX) ? CODES_MAX : value);
    endfunction

    // -------------------------------------------------------------------------
    // Conversions
    // -------------------------------------------------------------------------

    // Converts VALUE held from the start of a conversion and returns the code
    task automatic convert(input real value, output int code);
        @(posedge dut.track_a);
        apply(value);
        @(posedge valid);
        #1 code = dout;
    endtask

    // Releases PD at OFFSET ns from a falling CLK edge and checks when the
    // first conversion starts
    task automatic wake(input real offset, input string name);
        real released, started;
        @(negedge clk);
        #(PERIOD + offset);
        pd = 1'b0;
        released = $realtime;
        @(posedge dut.track_a);
        started = $realtime;
        if (started - released < 16.7e3 || started - released > 20.0e3)
            fail($sformatf("%s: first conversion %.3f us after release", name, (started - released) * 1e-3));
        else
            $display("logic_bench: %s: first conversion %.3f us after release", name, (started - released) * 1e-3);
    endtask

    int  code, expected, count;
    real value;
    real over_range [4] = '{-1.0, -0.81, 0.81, 1.0};

    initial begin
        failures = 0;
        vrefp    = 1.3;
        vrefn    = 0.5;
        apply(0.0);
        pd = 1'b1;

        // release 100 ns before a CLK fall, then 20 ns after one
        wake(-100.0, "release before a CLK fall");
        pd = 1'b1;
        #(3.0 * PERIOD);
        wake(20.0, "release after a CLK fall");

        // dense ramp across the range and beyond, two inputs for each code
        count = 0;
        for (int k = 0; k < RAMP; k++) begin
            value = -0.85 + 1.7 * (k + 0.37) / RAMP;
            convert(value, code);
            expected = ideal(value);
            if (code != expected)
                fail($sformatf("input %.6f V gave code %0d, not %0d", value, code, expected));
            count = count + 1;
        end
        $display("logic_bench: %0d ramp conversions", count);

        // over-range at both ends
        foreach (over_range[i]) begin
            convert(over_range[i], code);
            if (code != ideal(over_range[i]))
                fail($sformatf("over-range input %.3f V gave code %0d", over_range[i], code));
        end

        // PD asserted in the middle of a conversion, then released
        @(posedge dut.track_a);
        apply(0.3);
        #(5.5 * PERIOD);
        pd = 1'b1;
        #1;
        if (valid !== 1'b0 || dout !== 10'd0 || dut.run !== 1'b0 || dut.track_a !== 1'b0 || raw_valid !== 1'b0)
            fail("outputs not cleared when PD was asserted in mid-conversion");
        raw_count = 0;
        raw_sum   = 0;
        #(2.0 * PERIOD);
        wake(20.0, "release after PD in mid-conversion");
        apply(0.3);
        @(posedge valid);
        #1;
        if (dout != ideal(0.3))
            fail($sformatf("first code after the mid-conversion PD is %0d, not %0d", dout, ideal(0.3)));

        if (valid_count < RAMP)
            fail($sformatf("only %0d VALID pulses", valid_count));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
