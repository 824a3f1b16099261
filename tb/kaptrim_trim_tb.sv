// ----------------------------------------------------------------------------
// kaptrim_trim_tb.sv  trim search against a behavioural channel
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module kaptrim_trim_tb;

    localparam real PERIOD_NS      = 10_000.0;
    localparam real TRIM_DELAY_NS  = 20.0;
    localparam real DRIVE_DELAY_NS = 40.0;
    localparam real DECIDE_NS      = 8.0;
    localparam real TIE_FF         = 1.0e-6;

    logic       clk       = 1'b0;
    logic       trim_clk  = 1'b0;
    logic       drive     = 1'b0;
    logic       rst_n     = 1'b0;
    logic       decide    = 1'b0;
    logic       sign;
    logic [5:0] code;
    logic       amp_reset;
    logic       done;
    logic       out_of_range;

    real    baseline_ff = 0.0;
    real    lsb_ff      = 40.0;
    real    output_ff   = 0.0;
    real    release_ns  = 0.0;
    real    done_ns     = -1.0;
    bit     trimming    = 1'b0;
    bit     settled     = 1'b0;
    int     measured    = 0;
    int     failures    = 0;
    int     cases       = 0;

    kaptrim_trim dut (
        .TRIM_CLK     (trim_clk),
        .RST_N        (rst_n),
        .DECIDE       (decide),
        .SIGN         (sign),
        .CODE         (code),
        .AMP_RESET    (amp_reset),
        .DONE         (done),
        .OUT_OF_RANGE (out_of_range)
    );

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------

    always #(PERIOD_NS / 2.0) clk = ~clk;

    always @(clk) trim_clk <= #(TRIM_DELAY_NS) clk;
    always @(clk) drive    <= #(DRIVE_DELAY_NS) clk;

    // ------------------------------------------------------------------------
    // Channel stand-in
    // ------------------------------------------------------------------------

    function automatic real net_charge_ff();
        real dac_ff;
        dac_ff = code * lsb_ff;
        return sign ? baseline_ff + dac_ff : baseline_ff - dac_ff;
    endfunction

    // An exact zero (a baseline on the LSB grid) is read with the baseline's
    // sign, which the residual check below counts as in range.
    function automatic bit comparator(real value_ff);
        if (value_ff > TIE_FF || value_ff < -TIE_FF)
            return value_ff > 0.0;
        return baseline_ff > 0.0;
    endfunction

    always @(posedge amp_reset) output_ff = 0.0;

    always @(posedge drive)
        if (!amp_reset) output_ff = output_ff - net_charge_ff();

    always @(negedge drive)
        if (!amp_reset) output_ff = output_ff + net_charge_ff();

    always @(posedge clk) decide <= #(DECIDE_NS) comparator(output_ff);

    // ------------------------------------------------------------------------
    // Sequence checks
    // ------------------------------------------------------------------------

    task automatic fail(string message);
        failures++;
        $display("FAIL %0.0f ns  baseline %0.1f fF  lsb %0.1f fF  %s",
                 $realtime, baseline_ff, lsb_ff, message);
    endtask

    always @(negedge amp_reset)
        if (rst_n && $realtime - release_ns < 4.0 * PERIOD_NS)
            fail("AMP_RESET released within four periods of RST_N");

    always @(posedge done)
        if (rst_n && done_ns < 0.0) done_ns = $realtime;

    always @(posedge drive)
        if (rst_n && trimming) begin
            if (amp_reset !== 1'b1) fail("AMP_RESET low at a rising drive edge");
            if (done) trimming = 1'b0;
        end else if (rst_n && settled && amp_reset !== 1'b0) begin
            fail("AMP_RESET high after the trim");
        end

    always @(negedge drive)
        if (rst_n && trimming) begin
            if (amp_reset === 1'b0)
                measured++;
            else if (measured > 0)
                fail("AMP_RESET high at a measured falling edge");
        end else if (rst_n && settled && amp_reset !== 1'b0) begin
            fail("AMP_RESET high after the trim");
        end

    // ------------------------------------------------------------------------
    // Trim cases
    // ------------------------------------------------------------------------

    task automatic trim_case(real baseline_pf, real lsb, real phase);
        real expected_code;
        bit  expected_range;
        real residual_ff;
        int  final_code;

        #(PERIOD_NS * phase);
        rst_n = 1'b0;
        #(PERIOD_NS * 1.37);
        baseline_ff = baseline_pf * 1000.0;
        lsb_ff      = lsb;
        done_ns     = -1.0;
        measured    = 0;
        settled     = 1'b0;
        trimming    = 1'b1;
        release_ns  = $realtime;
        rst_n       = 1'b1;
        cases++;

        #(PERIOD_NS * 16.0);
        settled = 1'b1;
        if (trimming) fail("trim never finished");
        final_code = code;
        #(PERIOD_NS * 3.0);

        if (done !== 1'b1 || done_ns < 0.0)
            fail("DONE never rose");
        else if (done_ns - release_ns > 12.0 * PERIOD_NS)
            fail($sformatf("DONE rose %0.2f periods after RST_N",
                           (done_ns - release_ns) / PERIOD_NS));
        if (code !== final_code) fail("CODE moved after DONE");
        if (measured != 7) fail($sformatf("%0d measured edges, not 7", measured));

        expected_code  = $floor((baseline_ff < 0.0 ? -baseline_ff : baseline_ff) / lsb_ff + 1.0e-9);
        expected_range = expected_code >= 63.0;
        if (expected_range) expected_code = 63.0;

        if (out_of_range !== expected_range)
            fail($sformatf("OUT_OF_RANGE %b", out_of_range));
        if (code != int'(expected_code))
            fail($sformatf("code %0d, expected %0d", code, int'(expected_code)));
        if (baseline_ff > 0.0 && sign !== 1'b0) fail("SIGN 1 at a positive baseline");
        if (baseline_ff < 0.0 && sign !== 1'b1) fail("SIGN 0 at a negative baseline");

        residual_ff = sign ? -net_charge_ff() : net_charge_ff();
        if (!expected_range && (residual_ff < -TIE_FF || residual_ff >= lsb_ff - TIE_FF))
            fail($sformatf("residual %0.2f fF outside [0, 1 LSB)", residual_ff));

        $display("baseline %7.1f fF  lsb %4.1f fF  sign %b  code %2d  range %b  residual %6.2f fF  done after %5.2f periods",
                 baseline_ff, lsb_ff, sign, code, out_of_range, residual_ff,
                 (done_ns - release_ns) / PERIOD_NS);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    real lsbs[3]      = '{40.0, 34.1, 46.5};
    real beyond_pf[3] = '{2.6, 2.6, 3.0};
    real listed_pf[5] = '{-1.8, -0.6, 0.0, 0.9, 1.8};

    initial begin
        int  step;
        real phase;

        phase = 0.0;
        foreach (lsbs[l]) begin
            foreach (listed_pf[b]) begin
                trim_case(listed_pf[b], lsbs[l], phase);
                phase = phase + 0.173 - $floor(phase + 0.173);
            end
            trim_case(beyond_pf[l], lsbs[l], phase);
            trim_case(-beyond_pf[l], lsbs[l], 0.51);
        end

        // baseline sweep at the nominal LSB
        for (step = -30; step <= 30; step++) begin
            trim_case(step * 0.0947, 40.0, phase);
            phase = phase + 0.311 - $floor(phase + 0.311);
        end

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
