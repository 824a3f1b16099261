// ----------------------------------------------------------------------------
// kaptrim_trim_reset_tb.sv  known outputs after reset at any point
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module kaptrim_trim_reset_tb;

    localparam real PERIOD_NS     = 10_000.0;
    localparam real TRIM_DELAY_NS = 20.0;
    localparam real DECIDE_NS     = 8.0;
    localparam int  PULSES        = 400;

    logic       clk      = 1'b0;
    logic       trim_clk = 1'b0;
    logic       rst_n    = 1'b1;
    logic       decide   = 1'b0;
    logic       sign;
    logic [5:0] code;
    logic       amp_reset;
    logic       done;
    logic       out_of_range;
    logic [9:0] outputs;

    bit  armed         = 1'b0;
    int  unknown_bits  = 0;
    int  checks        = 0;
    int  seed          = 17;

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

    assign outputs = {sign, code, amp_reset, done, out_of_range};

    // ------------------------------------------------------------------------
    // Clocks and decisions
    // ------------------------------------------------------------------------

    always #(PERIOD_NS / 2.0) clk = ~clk;

    always @(clk) trim_clk <= #(TRIM_DELAY_NS) clk;

    always @(posedge clk) decide <= #(DECIDE_NS) 1'($random(seed));

    // ------------------------------------------------------------------------
    // Unknown output bits
    // ------------------------------------------------------------------------

    task automatic check(string moment);
        int count;
        count = 0;
        foreach (outputs[i]) if ($isunknown(outputs[i])) count++;
        checks++;
        if (count != 0) begin
            unknown_bits += count;
            $display("%0.3f ns  %s  outputs %b", $realtime, moment, outputs);
        end
    endtask

    always @(negedge rst_n) begin
        armed = 1'b1;
        #0.001 check("after RST_N fell");
    end

    always @(outputs) if (armed) #0 check("output change");

    // ------------------------------------------------------------------------
    // Reset pulses
    // ------------------------------------------------------------------------

    initial begin
        real gap_ns;
        real width_ns;
        int  kind;

        // the outputs start unknown, with the clock already running
        #(PERIOD_NS * 2.3);

        for (int pulse = 0; pulse < PULSES; pulse++) begin
            kind     = $unsigned($random(seed)) % 5;
            gap_ns   = PERIOD_NS * ($unsigned($random(seed)) % 14000) / 1000.0;
            width_ns = 0.001 + PERIOD_NS * ($unsigned($random(seed)) % 3000) / 1000.0;

            case (kind)
                0: @(posedge trim_clk);
                1: @(negedge trim_clk);
                2: begin
                    @(posedge trim_clk);
                    #(gap_ns - PERIOD_NS * $floor(gap_ns / PERIOD_NS));
                end
                default: #(gap_ns);
            endcase
            rst_n = 1'b0;

            if (kind == 3) width_ns = 0.001;
            if (kind == 4) begin
                @(negedge trim_clk);
            end else begin
                #(width_ns);
            end
            rst_n = 1'b1;
        end

        #(PERIOD_NS * 14.0);
        check("end");
        $display("checks = %0d", checks);
        $display("reset_unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
