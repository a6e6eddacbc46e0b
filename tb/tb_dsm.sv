// ---------------------------------------------------------------------------
// tb_dsm.sv: modulator sequence dump and full-cycle checks
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_dsm;

    localparam int RESTART = 64;

    logic               clk   = 1'b0;
    logic               rst_n = 1'b0;
    logic               en    = 1'b0;
    logic        [19:0] x;
    logic signed [3:0]  y;

    loft_dsm dut (.clk(clk), .rst_n(rst_n), .en(en), .x(x), .y(y));

    always #4 clk = ~clk;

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
    // Stimulus
    // ======================================================================
    int          word, cycles, full, file, outside, held, differ;
    longint      total;
    string       path;
    logic signed [3:0] first [RESTART];

    initial begin
        if (!$value$plusargs("word=%d", word) || !$value$plusargs("cycles=%d", cycles)
                || !$value$plusargs("out=%s", path)) begin
            $display("ERROR tb_dsm needs +word, +cycles and +out");
            $finish;
        end
        if (!$value$plusargs("full=%d", full))
            full = 0;
        x = word[19:0];

        file = $fopen(path, "w");
        if (file == 0) begin
            $display("ERROR cannot write %s", path);
            $finish;
        end

        // run from reset
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        en    = 1'b1;
        total   = 0;
        outside = 0;
        for (int n = 0; n < cycles; n++) begin
            @(posedge clk);
            #1;
            $fdisplay(file, "%0d", y);
            total += y;
            if (y < -3 || y > 4)
                outside++;
            if (n < RESTART)
                first[n] = y;
        end
        $fclose(file);

        check(outside == 0, "output inside -3..+4");
        if (full != 0) begin
            check(cycles == full, "run covers exactly one full cycle");
            check({dut.acc0, dut.acc1, dut.acc2, dut.acc3} == '0,
                  "state back at reset after the full cycle");
            check(total * (64'd1 << 20) == longint'(word) * cycles,
                  "output sum equals X / 2^20 times the cycle");
        end

        // enable low clears, enable high restarts
        @(negedge clk);
        en   = 1'b0;
        held = 0;
        repeat (5) begin
            @(posedge clk);
            #1;
            if (y !== 4'sd0)
                held++;
        end
        check(held == 0, "output 0 while disabled");

        @(negedge clk);
        en     = 1'b1;
        differ = 0;
        for (int n = 0; n < RESTART; n++) begin
            @(posedge clk);
            #1;
            if (y !== first[n])
                differ++;
        end
        check(differ == 0, "enable restarts the sequence from reset");

        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
