// ---------------------------------------------------------------------------
// tb_band_search.sv: band search, neighbour check and calibration failure
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_band_search;

    // ======================================================================
    // Device and ring
    // ======================================================================
    `include "tb_device.svh"

    always #4 ref_clk = ~ref_clk;

    // ======================================================================
    // Every search count within one edge of the ring
    // ======================================================================
    int  counts = 0, counts_off = 0;
    real expected_count;
    int  last_count [16];

    always @(posedge ref_clk) begin
        if (dut.sequencer.measured)
            last_count[band] = dut.sequencer.count;
        if (dut.sequencer.measured && !ring.dead) begin
            counts++;
            expected_count = 4.0 * ring.band_ghz(band, 0.47 * 3.3) / 0.125;
            if (dut.sequencer.count < $floor(expected_count) - 1
                    || dut.sequencer.count > $floor(expected_count) + 1) begin
                counts_off++;
                $display("count %0d in band %0d, ring gives %0.2f", dut.sequencer.count, band,
                         expected_count);
            end
        end
    end

    // ======================================================================
    // Gain windows and cycles from the search to closure
    // ======================================================================
    int         gain_windows = 0, search_cycle = 0, close_cycle = 0, tb_cycle = 0;
    logic [3:0] last_state = '0;

    always @(posedge ref_clk) begin
        tb_cycle++;
        if (dut.state != last_state) begin
            if (dut.state == host.SEARCH) begin
                search_cycle = tb_cycle;
                gain_windows = 0;
            end
            if (dut.state == host.GAIN_LO || dut.state == host.GAIN_HI)
                gain_windows++;
            if (dut.state == host.CLOSE)
                close_cycle = tb_cycle;
        end
        last_state = dut.state;
    end

    // ======================================================================
    // Cases
    // ======================================================================
    bit          reached;
    logic [31:0] value;
    logic [3:0]  neighbour_band;

    // The first gain preset of the band the search keeps must be on the
    // target's side of that band's vmid count: vhi when the count is below 4 N.
    int side_wrong = 0;

    task automatic check_side();
        bit above;
        above = real'(last_count[band]) < 4.0 * ring.lock_ratio;
        if ((dut.state == host.PRESET_HI) != above) begin
            side_wrong++;
            $display("  band %0d, count %0d, 4 N %0.3f, first preset %0d", band, last_count[band],
                     4.0 * ring.lock_ratio, dut.state);
        end
    endtask

    // the first gain preset of the band the search keeps, vlo or vhi
    task automatic await_gain(input int limit, output bit found);
        int cycles;
        cycles = 0;
        found  = dut.state == host.PRESET_LO || dut.state == host.PRESET_HI;
        while (!found && cycles < limit) begin
            @(posedge ref_clk);
            #0.1;
            cycles++;
            found = dut.state == host.PRESET_LO || dut.state == host.PRESET_HI;
        end
        if (found)
            check_side();
    endtask

    task automatic calibrate(input int n_int, input int x);
        ring.lock_ratio = n_int + x / 1048576.0;
        host.set_ratio(n_int, x);
        host.write(host.CTRL, 32'h0000_0007);
        host.await(host.BIAS, 8, reached);
        host.await(host.NEIGHBOUR, 1000, reached);
        neighbour_band = band;
    endtask

    // nearest band at vmid over the whole plan
    function automatic int nearest(input real target_ghz);
        int  best;
        real distance;
        best     = 0;
        distance = 1.0e9;
        for (int b = 0; b < 16; b++)
            if ((ring.middle_ghz[b] - target_ghz) ** 2 < distance) begin
                distance = (ring.middle_ghz[b] - target_ghz) ** 2;
                best     = b;
            end
        return best;
    endfunction

    task automatic search_case(input int n_int, input int x, input int searched, input int kept,
                               input string name);
        calibrate(n_int, x);
        await_gain(100, reached);
        host.check(reached && neighbour_band == 4'(searched) && band == 4'(kept)
                   && band == 4'(nearest(ring.lock_ratio * 0.125)), name);
        $display("  neighbour %0d, kept %0d", neighbour_band, band);
    endtask

    int sweep_wrong;

    // 22.72 f_ref = 2.84 GHz and 22.08 f_ref = 2.76 GHz
    task automatic sweep_case(input int n_int, input int x, input int kept);
        calibrate(n_int, x);
        await_gain(100, reached);
        if (!reached || band != 4'(kept)) begin
            sweep_wrong++;
            $display("  boundary sweep: N_int %0d, X %0d kept band %0d, expected %0d", n_int, x,
                     band, kept);
        end
    endtask

    task automatic failure_case(input int n_int, input int x, input int parked, input string name);
        calibrate(n_int, x);
        host.await(host.FAIL, 3000, reached);
        repeat (2) @(posedge ref_clk);
        host.read(host.STATUS, value);
        host.check(reached && cal_fail && band == 4'(parked) && !out_en && !cp_en && !pfd_en
                   && !locked && value[3] && value[11:8] == host.FAIL, name);
        $display("  state %0d, band %0d, cal_fail %b", dut.state, band, cal_fail);
    endtask

    // Lock after the gain windows of bands 6 and 7 parted, in the band that
    // the search should keep, with that band's own gain count
    task automatic window_case(input int n_int, input int x, input int kept, input string name);
        int spread;
        calibrate(n_int, x);
        host.await(host.LOCKED, 4000, reached);
        host.read(host.CAL, value);
        spread = int'($floor(192.0 * ring.band_ghz(kept, 0.64 * 3.3)) - $floor(192.0 * ring.band_ghz(kept, 0.30 * 3.3)));
        host.check(reached && band == 4'(kept) && !cal_fail && value[25:16] >= 10'(spread - 1)
                   && value[25:16] <= 10'(spread + 1), name);
        $display("  band %0d, gain count %0d, expected %0d", band, value[25:16], spread);
    endtask

    initial begin
        #1 rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);

        // target between two bands, each side of the search result
        search_case(24, 314573,  6, 7, "3.0375 GHz: last step 7 too slow, searched band 7 kept");
        search_case(25, 209715,  6, 6, "3.15 GHz: last step 7 too slow, neighbour 6 kept");
        search_case(22, 167772,  8, 9, "2.77 GHz: last step 9 too slow, searched band 9 kept");
        search_case(24,      0,  8, 7, "3.0 GHz: last step 7 fast enough, searched band 7 kept");
        host.check(counts == 4 * 5 && counts_off == 0, "every search count within one edge of the ring");

        // every band boundary, the plan moved so that boundary b, b + 1 sits
        // at 2.8 GHz, targets 0.04 GHz either side
        sweep_wrong = 0;
        for (int b = 0; b < 15; b++) begin
            ring.plan(2.8 + (b + 0.5) * 0.14, 0.14, 0.07);
            sweep_case(22, 754975, b);
            sweep_case(22, 83886, b + 1);
        end
        ring.plan(4.0, 0.14, 0.07);
        host.check(sweep_wrong == 0 && counts_off == 0,
                   "targets either side of every band boundary keep the nearer band");
        host.check(side_wrong == 0, "each kept band measured first at the tap on the target's side");

        // band rejected by its gain range, next band towards the target:
        // band 7's vhi tap alone rejects it, so the loop closes after the
        // search (340 cycles), that tap (94 + 384), both taps of band 6
        // (2 x 478) and the trim (94)
        ring.gain_per_volt[7] = 0.01;
        calibrate(24, 547766);
        host.await(host.LOCKED, 3000, reached);
        host.check(reached && band == 4'd6 && !cal_fail, "narrow band 7 rejected, band 6 locks");
        $display("  gain windows %0d, search to closure %0d cycles", gain_windows,
                 close_cycle - search_cycle);
        host.check(gain_windows == 3 && close_cycle - search_cycle == 1868,
                   "band 7 rejected at its first tap: three gain windows, 1868 cycles to closure");

        // Gain windows of bands 6 and 7 part (3.0708 to 3.0926 GHz) while
        // their usable ranges overlap. Band 7 is searched first, rejected as
        // too slow, band 6 as too fast, and the nearer of the two in shares
        // of its extension is kept: band 6 at 3.088 GHz, band 7 at 3.080 GHz.
        ring.plan(4.0, 0.14, 0.07);
        ring.gain_per_volt[6] = 0.038;
        ring.gain_per_volt[7] = 0.030;
        window_case(24, 738198, 6, "3.088 GHz between parted windows keeps band 6, searched second");
        window_case(24, 671089, 7, "3.080 GHz between parted windows keeps band 7, searched first");

        // only the band searched first holds it: band 6's window, extended
        // by 1/8 of its span, ends at 3.0825 GHz
        ring.gain_per_volt[6] = 0.035;
        ring.gain_per_volt[7] = 0.035;
        window_case(24, 671089, 7, "3.080 GHz beyond band 6's extension keeps band 7");
        ring.plan(4.0, 0.14, 0.07);

        // gap between the usable ranges of two bands
        ring.gain_per_volt[6] = 0.01;
        ring.gain_per_volt[7] = 0.01;
        failure_case(24, 547766, 6, "target in a gap between bands 6 and 7 fails");
        ring.plan(4.0, 0.14, 0.07);

        // target above every band, below every band, no divider edge
        ring.plan(2.9, 0.14, 0.07);
        failure_case(25, 0, 0, "target above every band fails at band 0");
        ring.plan(6.5, 0.14, 0.07);
        failure_case(19, 209715, 15, "target below every band fails at band 15");
        ring.plan(4.0, 0.14, 0.07);
        ring.dead = 1'b1;
        failure_case(24, 314573, 0, "no divider edge fails at band 0");

        host.report();
        $finish;
    end

    initial begin
        #1_000_000;
        host.check(1'b0, "tb_band_search ends within its time limit");
        host.report();
        $finish;
    end

endmodule
