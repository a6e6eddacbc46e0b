// ---------------------------------------------------------------------------
// tb_sequencer.sv: start-up sequence order, timing and enables
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_sequencer;

    localparam int N_INT = 24;
    localparam int X     = 314573;

    // ======================================================================
    // Device and ring
    // ======================================================================
    `include "tb_device.svh"

    always #4 ref_clk = ~ref_clk;

    // ======================================================================
    // State log
    // ======================================================================
    localparam int STATES = 16;

    int  cycle     = 0;
    real last_fall = 0.0;
    int  entered    [STATES];
    real entered_at [STATES];
    int  order      [$];

    always @(posedge ref_clk)
        cycle++;

    always @(negedge ref_clk)
        last_fall = $realtime;

    initial
        foreach (entered[k]) entered[k] = -1;

    always @(dut.state) begin
        entered[dut.state]    = cycle;
        entered_at[dut.state] = $realtime;
        order.push_back(dut.state);
    end

    // pfd_en may move only at a falling reference edge
    int pfd_moves = 0, pfd_misplaced = 0;

    always @(pfd_en) begin
        if (rst_n === 1'b1) begin
            pfd_moves++;
            if (!(ref_clk == 1'b0 && $realtime == last_fall))
                pfd_misplaced++;
        end
    end

    // ratio 16 and preset while calibrating
    int calibration_cycles = 0, calibration_wrong = 0;

    always @(posedge ref_clk) begin
        if (dut.state >= host.BIAS && dut.state <= host.GAIN_HI) begin
            calibration_cycles++;
            if (p !== 4'd0 || preset_en !== 1'b1 || cp_en !== 1'b0 || pfd_en !== 1'b0)
                calibration_wrong++;
            if (bias_en !== 1'b1 || (dut.state <= host.NEIGHBOUR && preset_sel !== 2'd1)
                    || ((dut.state == host.PRESET_LO || dut.state == host.GAIN_LO) && preset_sel !== 2'd0)
                    || ((dut.state == host.PRESET_HI || dut.state == host.GAIN_HI) && preset_sel !== 2'd2))
                calibration_wrong++;
        end
    end

    // loop closure order
    int  closure_checks = 0, closure_wrong = 0;
    real pfd_rise = 0.0;

    always @(posedge ref_clk) begin
        #0.1;
        if (dut.state == host.CLOSE) begin
            closure_checks++;
            if (preset_en !== 1'b0 || cp_en !== 1'b1 || dut.modulator_en !== 1'b1 || pfd_en !== 1'b0)
                closure_wrong++;
        end
    end

    always @(posedge pfd_en)
        pfd_rise = $realtime;

    // search and neighbour counts
    int measurements = 0;

    always @(posedge ref_clk)
        if (dut.sequencer.measured)
            measurements++;

    // ======================================================================
    // Stimulus
    // ======================================================================
    int          expected [$];
    logic [31:0] value;
    int          lock_start;
    bit          reached;
    real         f_lo, f_hi, n;

    initial begin
        ring.lock_ratio = N_INT + X / 1048576.0;
        n               = ring.lock_ratio;
        #1 rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);

        check_idle();
        host.set_ratio(N_INT, X);
        host.write(host.CTRL, 32'h0000_0007);

        host.await(host.LOCKED, 4000, reached);
        host.check(reached, "locked after start");
        repeat (8) @(posedge ref_clk);

        // order: the target (3.0375 GHz) lies above band 7's vmid count, so
        // the band's vhi tap is measured first
        expected = '{0, 1, 2, 3, 6, 7, 4, 5, 8, 9, 10, 11};
        host.check(same_order(), "state order idle to locked, vhi tap first");

        // durations
        host.check(entered[2] - entered[1] == 256, "bias wait of 256 cycles");
        host.check(entered[3] - entered[2] == 4 * (4 + 64), "four search steps of 4 + 64 cycles");
        host.check(entered[6] - entered[3] == 4 + 64, "neighbour count of 4 + 64 cycles");
        host.check(measurements == 5, "four search counts and one neighbour count");
        host.check(entered[7] - entered[6] == 94, "vhi preset settling of 94 cycles");
        host.check(entered[4] - entered[7] == 384, "vhi count of 384 cycles");
        host.check(entered[5] - entered[4] == 94, "vlo preset settling of 94 cycles");
        host.check(entered[8] - entered[5] == 384, "vlo count of 384 cycles");
        host.check(entered[9] - entered[8] == 94, "trim with the filter back at vmid, 94 cycles");
        host.check(entered[10] - entered[9] == 4, "closure of 4 cycles");
        host.check(closure_checks == 4 && closure_wrong == 0,
                   "closure: preset off, pump and modulator on, PFD still off");
        host.check(pfd_rise - entered_at[10] > 3.99 && pfd_rise - entered_at[10] < 4.01,
                   "pfd_en released on the falling edge after closure");
        $display("lock wait = %0d cycles", entered[11] - entered[10]);
        host.check(entered[11] - entered[10] == 4 * 64 + 1, "lock after four windows");
        host.check(calibration_cycles > 1000 && calibration_wrong == 0,
                   "ratio 16, preset on and loop open while calibrating");

        // gain counts against the ring
        f_lo = ring.band_ghz(band, 0.30 * 3.3);
        f_hi = ring.band_ghz(band, 0.64 * 3.3);
        $display("count_lo = %0d (ring %0.2f), count_hi = %0d (ring %0.2f)",
                 dut.count_lo, 24.0 * f_lo / 0.125, dut.count_hi, 24.0 * f_hi / 0.125);
        host.check(dut.count_lo >= int'($floor(24.0 * f_lo / 0.125)) - 1
                   && dut.count_lo <= int'($floor(24.0 * f_lo / 0.125)) + 1, "vlo count within one edge");
        host.check(dut.count_hi >= int'($floor(24.0 * f_hi / 0.125)) - 1
                   && dut.count_hi <= int'($floor(24.0 * f_hi / 0.125)) + 1, "vhi count within one edge");
        host.check(cp_code == 6'(int'($floor(46.0 * n / (dut.count_hi - dut.count_lo) + 0.5))),
                   "pump code from the gain counts");

        // enables in lock
        host.check(locked && cp_en && pfd_en && out_en && !preset_en && bias_en && !cal_fail,
                   "enables in lock");
        host.read(host.STATUS, value);
        host.check(value[0] == 1'b1 && value[11:8] == 4'd11 && value[4:1] == 4'd0, "status reads locked");
        host.check(pfd_moves > 0 && pfd_misplaced == 0, "pfd_en moves only on a falling reference edge");

        // output enable off and on, restart holds out_en low until lock
        host.write(host.CTRL, 32'h0000_0001);
        repeat (3) @(posedge ref_clk);
        host.check(!out_en && locked, "out_en follows CTRL with lock held");
        host.write(host.CTRL, 32'h0000_0005);
        repeat (3) @(posedge ref_clk);
        host.check(out_en, "out_en back with CTRL");
        host.write(host.CTRL, 32'h0000_0007);
        repeat (2) @(posedge ref_clk);
        #1;
        host.check(dut.state == 4'd1 && !out_en && !locked && !cp_en, "start in lock restarts at the bias wait");
        lock_start = 0;
        for (int k = 0; k < 4000 && dut.state != host.LOCKED; k++) begin
            @(posedge ref_clk);
            #1;
            if (out_en && dut.state != host.LOCKED)
                lock_start++;
        end
        host.check(dut.state == host.LOCKED && lock_start == 0, "out_en low from restart until lock");
        repeat (3) @(posedge ref_clk);
        host.check(out_en && pfd_misplaced == 0, "out_en after the second lock");

        // disable
        host.write(host.CTRL, 32'h0000_0000);
        repeat (3) @(posedge ref_clk);
        host.check(dut.state == 4'd0 && !bias_en && !preset_en && !cp_en && !pfd_en && !out_en
                   && !locked && !cal_fail, "disable returns to idle");

        host.report();
        $finish;
    end

    function automatic bit same_order();
        if (order.size() != expected.size())
            return 1'b0;
        foreach (order[k])
            if (order[k] != expected[k])
                return 1'b0;
        return 1'b1;
    endfunction

    task automatic check_idle();
        host.check(dut.state == 4'd0 && !bias_en && !preset_en && !cp_en && !pfd_en && !out_en
                   && !locked && !cal_fail && p == 4'd0, "idle with every enable low");
    endtask

    initial begin
        #1_000_000;
        host.check(1'b0, "tb_sequencer ends within its time limit");
        host.report();
        $finish;
    end

endmodule
