// ---------------------------------------------------------------------------
// tb_ratio.sv: ratio retiming against a locked divider clock
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_ratio;

    localparam int  WORD     = 314573;
    localparam int  PERIODS  = 4000;
    localparam real SPREAD   = 0.75;
    localparam real WIDTH    = 0.8;
    localparam real MARGIN   = 3.0;

    logic               ref_clk = 1'b0;
    logic               div_clk = 1'b0;
    logic               rst_n   = 1'b0;
    logic               en      = 1'b0;
    logic        [4:0]  n_int   = 5'd24;
    logic signed [3:0]  y;
    logic        [3:0]  p;

    loft_dsm   modulator (.clk(ref_clk), .rst_n(rst_n), .en(en), .x(20'(WORD)), .y(y));
    loft_ratio retiming  (.ref_clk(ref_clk), .ref_rst_n(rst_n), .div_clk(div_clk),
                          .div_rst_n(rst_n), .n_int(n_int), .y(y), .p(p));

    // ======================================================================
    // Clocks
    // ======================================================================
    // Reference rising edges at 4 + 8k ns. Each divider edge lands within
    // SPREAD of a reference edge, as in fractional lock, with a fixed seed.
    always #4 ref_clk = ~ref_clk;

    int unsigned seed = 32'h1d5a_c0de;

    function automatic real offset();
        seed = seed * 32'd1664525 + 32'd1013904223;
        return SPREAD * ((real'(seed >> 8) / real'(1 << 24)) * 2.0 - 1.0);
    endfunction

    real edge_time;

    initial begin
        for (int k = 1; ; k++) begin
            edge_time = 4.0 + 8.0 * k + offset();
            #(edge_time - $realtime) div_clk = 1'b1;
            #(WIDTH) div_clk = 1'b0;
        end
    end

    // ======================================================================
    // Checks
    // ======================================================================
    int checks   = 0;
    int failures = 0;

    task automatic check(input bit ok, input string name);
        checks++;
        if (ok) begin
            $display("PASS %s", name);
        end else begin
            failures++;
            $display("FAIL %s", name);
        end
    endtask

    // ======================================================================
    // Expected ratio and crossing margin
    // ======================================================================
    int  expected   = 0;
    int  wrong      = 0;
    int  outside    = 0;
    int  loads      = 0;
    real last_fall  = -100.0;
    real last_div   = -100.0;
    real closest    = 100.0;

    always @(negedge ref_clk)
        if (rst_n)
            expected <= n_int + y - 16;

    always @(retiming.ratio_fall) begin
        last_fall = $realtime;
        if ($realtime - last_div < closest)
            closest = $realtime - last_div;
    end

    always @(posedge div_clk) begin
        last_div = $realtime;
        if ($realtime - last_fall < closest)
            closest = $realtime - last_fall;
        #0.1;
        if (rst_n) begin
            loads++;
            if (p !== 4'(expected))
                wrong++;
            if (n_int >= 19 && (p > 4'd13))
                outside++;
        end
    end

    // ======================================================================
    // Stimulus
    // ======================================================================
    logic [4:0] judged [3] = '{5'd24, 5'd19, 5'd25};

    initial begin
        repeat (3) @(posedge ref_clk);
        @(posedge ref_clk);
        #0.5 rst_n = 1'b1;

        // calibration ratio, modulator off
        n_int = 5'd16;
        repeat (20) @(posedge ref_clk);
        check(p == 4'd0, "ratio 16 with the modulator off");

        // fractional at the judged integers
        foreach (judged[i]) begin
            @(posedge ref_clk);
            #0.5;
            n_int = judged[i];
            en    = 1'b1;
            repeat (PERIODS) @(posedge ref_clk);
        end

        check(loads > 3 * PERIODS, "divider loads counted");
        check(wrong == 0, "each divider edge loads the last falling-edge ratio");
        check(outside == 0, "p inside 0..13 for N_int 19..25");
        $display("margin = %0.3f", closest);
        check(closest >= MARGIN, "ratio register changes at least 3 ns from div_clk");

        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
