// ---------------------------------------------------------------------------
// tb_reset.sv: outputs known after reset, with no initial state
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_reset;

    localparam int WORD    = 157287;
    localparam int PERIODS = 300;
    localparam int REPEAT  = 32;

    logic               ref_clk = 1'b0;
    logic               div_clk = 1'b0;
    logic               rst_n   = 1'b1;
    logic               en      = 1'b1;
    logic signed [3:0]  y;
    logic        [3:0]  p;
    logic        [7:0]  cosim;

    logic        [3:0]  bus_addr  = 4'h2;
    logic        [31:0] bus_wdata = '0;
    logic               bus_write = 1'b0;
    logic               bus_read  = 1'b1;
    logic        [31:0] bus_rdata;
    logic        [3:0]  logic_p, band;
    logic        [5:0]  cp_code;
    logic        [1:0]  preset_sel;
    logic               preset_en, bias_en, cp_en, pfd_en, out_en, locked, ref_lost, cal_fail;
    logic        [55:0] pins;

    loft_dsm   modulator (.clk(ref_clk), .rst_n(rst_n), .en(en), .x(20'(WORD)), .y(y));
    loft_ratio retiming  (.ref_clk(ref_clk), .ref_rst_n(rst_n), .div_clk(div_clk),
                          .div_rst_n(rst_n), .n_int(5'd22), .y(y), .p(p));
    loft_cosim #(.N_INT(22), .X(WORD)) wrapper (.din({ref_clk, div_clk, rst_n}), .dout(cosim));
    loft_logic top (.p(logic_p), .*);

    assign pins = {bus_rdata, logic_p, band, cp_code, preset_sel, preset_en, bias_en, cp_en, pfd_en,
                   out_en, locked, ref_lost, cal_fail};

    always #4 ref_clk = ~ref_clk;

    initial begin
        #4.4;
        forever begin
            div_clk = 1'b1;
            #0.8 div_clk = 1'b0;
            #7.2;
        end
    end

    // ======================================================================
    // Checks
    // ======================================================================
    int checks   = 0;
    int failures = 0;
    int unknowns = 0;

    task automatic check(input bit ok, input string name);
        checks++;
        if (ok) begin
            $display("PASS %s", name);
        end else begin
            failures++;
            $display("FAIL %s", name);
        end
    endtask

    function automatic int unknown_bits();
        return $countbits({y, p, cosim, pins}, 1'bx, 1'bz);
    endfunction

    task automatic watch(input int periods);
        repeat (periods) begin
            @(posedge ref_clk);
            #1;
            if (unknown_bits() != 0)
                unknowns++;
            @(negedge ref_clk);
            #1;
            if (unknown_bits() != 0)
                unknowns++;
        end
    endtask

    // CTRL: enable, start, output enable
    task automatic start_calibration();
        @(negedge ref_clk);
        bus_addr  = 4'h0;
        bus_wdata = 32'h0000_0007;
        bus_write = 1'b1;
        @(negedge ref_clk);
        bus_write = 1'b0;
        bus_addr  = 4'h2;
    endtask

    // ======================================================================
    // Stimulus
    // ======================================================================
    logic signed [3:0] first [REPEAT];
    int                differ, nonzero;

    initial begin
        // asynchronous assertion between clock edges
        #10.3 rst_n = 1'b0;
        #0.1;
        check(unknown_bits() == 0, "outputs known at once on reset");
        check(y == 4'sd0 && p == 4'd0 && cosim == 8'd0, "outputs zero in reset");
        check(pins == 56'(1) << 8, "logic outputs at their reset values, preset at vmid");

        // release and run
        repeat (4) @(posedge ref_clk);
        @(negedge ref_clk);
        rst_n = 1'b1;
        for (int n = 0; n < REPEAT; n++) begin
            @(posedge ref_clk);
            #1;
            first[n] = y;
        end
        start_calibration();
        watch(PERIODS);

        // reset in mid-run, then the same sequence again
        #2.7 rst_n = 1'b0;
        #0.1;
        nonzero = (y != 4'sd0) + (p != 4'd0) + (cosim != 8'd0);
        check(nonzero == 0, "mid-run reset clears the outputs at once");
        check(unknown_bits() == 0 && pins == 56'(1) << 8, "mid-run reset returns the logic outputs at once");
        repeat (3) @(posedge ref_clk);
        @(negedge ref_clk);
        rst_n  = 1'b1;
        differ = 0;
        for (int n = 0; n < REPEAT; n++) begin
            @(posedge ref_clk);
            #1;
            if (y !== first[n])
                differ++;
        end
        check(differ == 0, "sequence after reset repeats exactly");

        // calibration again after the second release
        start_calibration();

        // enable toggles
        @(negedge ref_clk) en = 1'b0;
        watch(8);
        @(negedge ref_clk) en = 1'b1;
        watch(PERIODS);

        $display("unknowns = %0d", unknowns);
        check(unknowns == 0, "no unknown output after reset");
        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
