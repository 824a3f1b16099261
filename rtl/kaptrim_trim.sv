// ----------------------------------------------------------------------------
// kaptrim_trim.sv  successive-approximation baseline trim
// ----------------------------------------------------------------------------

// No delays inside; the benches set the precision they need.
`timescale 1ns / 1ns

module kaptrim_trim (
    input  logic       TRIM_CLK,
    input  logic       RST_N,
    input  logic       DECIDE,
    output logic       SIGN,
    output logic [5:0] CODE,
    output logic       AMP_RESET,
    output logic       DONE,
    output logic       OUT_OF_RANGE
);

    // ------------------------------------------------------------------------
    // Steps counted in rising edges after the release
    // ------------------------------------------------------------------------

    localparam logic [3:0] TAKE_SIGN = 4'd4;
    localparam logic [3:0] TAKE_BIT0 = 4'd10;
    localparam logic [3:0] FINISHED  = 4'd11;

    logic       run;
    logic [3:0] step;
    logic       keep;
    logic [2:0] bit_index;
    logic       reset_rise;
    logic       reset_fall;

    // ------------------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------------------

    // RST_N is asynchronous to TRIM_CLK. Its release is taken on the falling
    // edge, so the rising-edge registers see it half a period later.
    always_ff @(negedge TRIM_CLK or negedge RST_N)
        if (!RST_N) run <= 1'b0;
        else        run <= 1'b1;

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    assign keep      = DECIDE ^ SIGN;
    assign bit_index = 3'(TAKE_BIT0 - step);

    always_ff @(posedge TRIM_CLK or negedge run)
        if (!run) begin
            step         <= '0;
            SIGN         <= 1'b0;
            CODE         <= '0;
            DONE         <= 1'b0;
            OUT_OF_RANGE <= 1'b0;
        end else if (step < TAKE_SIGN) begin
            step <= step + 4'd1;

        // A positive baseline needs the DAC to subtract, which is SIGN low.
        end else if (step == TAKE_SIGN) begin
            step <= step + 4'd1;
            SIGN <= ~DECIDE;
            CODE <= 6'b100000;

        // A bit stays set while the residual keeps the baseline's sign.
        end else if (step <= TAKE_BIT0) begin
            step            <= step + 4'd1;
            CODE[bit_index] <= keep;
            if (bit_index != 3'd0) begin
                CODE[bit_index - 3'd1] <= 1'b1;
            end else begin
                DONE         <= 1'b1;
                OUT_OF_RANGE <= keep & (CODE == 6'd63);
            end
        end

    // ------------------------------------------------------------------------
    // Amplifier reset
    // ------------------------------------------------------------------------

    // AMP_RESET is the XOR of a rising-edge and a falling-edge register, so it
    // can change on both edges and only one input of the gate moves at a time.
    always_ff @(posedge TRIM_CLK or negedge run)
        if (!run) reset_rise <= 1'b1;
        else      reset_rise <= reset_fall ^ (step != FINISHED);

    always_ff @(negedge TRIM_CLK or negedge run)
        if (!run) reset_fall <= 1'b0;
        else      reset_fall <= reset_rise ^ (step < TAKE_SIGN);

    assign AMP_RESET = reset_rise ^ reset_fall;

endmodule
