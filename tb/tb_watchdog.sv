// ---------------------------------------------------------------------------
// tb_watchdog.sv: reference loss, holdover and return
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_watchdog;

    localparam real STOP_NS = 2000.0;

    // ======================================================================
    // Device and ring
    // ======================================================================
    `include "tb_device.svh"
    `include "tb_stop_reference.svh"

    // ======================================================================
    // Loss timing
    // ======================================================================
    // Divider edges are counted from the last falling edge of the reference
    // to the rise of ref_lost. The first edge samples the last toggle, the
    // next QUIET edges sample none, and ref_lost follows one edge later
    // because the compare is registered.
    real last_toggle = 1.0e12, missing, lost_at, last_div;
    int  edges_after = 0, edges_at_loss;
    bit  enables_at_loss, output_at_loss;
    real period_ns;

    always @(posedge div_clk) begin
        if ($realtime > last_toggle)
            edges_after++;
        period_ns = $realtime - last_div;
        last_div  = $realtime;
    end

    always @(posedge ref_lost) begin
        lost_at       = $realtime;
        edges_at_loss = edges_after;
        #0.001;
        enables_at_loss = cp_en || pfd_en;
        output_at_loss  = out_en;
    end

    // ======================================================================
    // Cases
    // ======================================================================
    bit          reached;
    logic [31:0] value;
    logic [3:0]  band_before;
    logic [5:0]  code_before;
    int          out_early, div_during, bias_restart;

    bit stop_high = 1'b0;

    task automatic stop_reference();
        @(negedge ref_clk);
        last_toggle = $realtime;
        missing     = $realtime + 8.0;
        edges_after = 0;
        if (stop_high)
            @(posedge ref_clk);
        ref_running = 1'b0;
    endtask

    // back on, then out_en low until lock again
    task automatic return_reference(input string name);
        ref_running = 1'b1;
        out_early   = 0;
        host.await(host.RESTART, 8, reached);
        repeat (2) @(posedge ref_clk);
        #0.1;
        host.check(reached && preset_en && preset_sel == 2'd1 && !cp_en && !pfd_en && !out_en,
                   {name, ": restart with the filter preset to vmid"});
        for (int k = 0; k < 4000 && dut.state != host.LOCKED; k++) begin
            @(posedge ref_clk);
            #0.1;
            if (out_en && dut.state != host.LOCKED)
                out_early++;
        end
        host.check(dut.state == host.LOCKED && out_early == 0, {name, ": out_en low until lock"});
        repeat (2) @(posedge ref_clk);
        host.read(host.STATUS, value);
        host.check(value[2] && value[0] && out_en, {name, ": locked again, reference loss sticky"});
        host.write(host.STATUS, 32'h0000_0004);
        host.read(host.STATUS, value);
        host.check(!value[2], {name, ": reference loss clears on a write of 1"});
    endtask

    task automatic lock_case(input logic [31:0] control, input string name);
        host.write(host.CTRL, control);
        host.await(host.BIAS, 8, reached);
        host.await(host.LOCKED, 4000, reached);
        repeat (300) @(posedge ref_clk);
        band_before = band;
        code_before = cp_code;
        stop_reference();
        #(STOP_NS);
        div_during = edges_after;
        $display("  ref_lost %0.2f ns after the missing toggle, divider edge %0d after the last (period %0.2f ns)",
                 lost_at - missing, edges_at_loss, period_ns);
        host.check(reached && ref_lost && edges_at_loss == 2 + 2 && lost_at - missing < 3.0 * period_ns,
                   {name, ": ref_lost one edge after two empty divider periods"});
        host.check(!enables_at_loss && !cp_en && !pfd_en, {name, ": cp_en and pfd_en low with ref_lost"});
        host.check(output_at_loss == !control[3] && out_en == !control[3],
                   {name, control[3] ? ": out_en low with stop on loss" : ": out_en held in holdover"});
        host.check(band == band_before && cp_code == code_before && div_during > 200 && !locked,
                   {name, ": band and code held, output running, locked low"});
        return_reference(name);
    endtask

    initial begin
        #1 rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);

        ring.lock_ratio = 24.0 + 314573 / 1048576.0;
        host.set_ratio(24, 314573);

        // loss in lock, holdover and stop on loss
        lock_case(32'h0000_0007, "holdover");
        lock_case(32'h0000_000f, "stop on loss");
        stop_high = 1'b1;
        lock_case(32'h0000_0007, "stopped high");
        stop_high = 1'b0;

        // loss during the band search
        host.write(host.CTRL, 32'h0000_0007);
        host.await(host.SEARCH, 400, reached);
        repeat (100) @(posedge ref_clk);
        band_before = band;
        stop_reference();
        #(STOP_NS);
        $display("  ref_lost %0.2f ns after the missing toggle, divider edge %0d after the last (period %0.2f ns)",
                 lost_at - missing, edges_at_loss, period_ns);
        host.check(ref_lost && edges_at_loss == 4 + 2 && lost_at - missing < 5.0 * period_ns,
                   "mid-search: ref_lost one edge after four empty divider periods");
        host.check(band == band_before && !cp_en && !pfd_en && !out_en && dut.state == host.SEARCH,
                   "mid-search: state and band frozen with the reference");
        return_reference("mid-search");

        // loss during the bias wait restarts the wait
        host.write(host.CTRL, 32'h0000_0007);
        host.await(host.BIAS, 8, reached);
        repeat (100) @(posedge ref_clk);
        stop_reference();
        #(STOP_NS);
        host.check(ref_lost && dut.state == host.BIAS, "mid-bias: ref_lost with the state frozen");
        ref_running = 1'b1;
        bias_restart = 0;
        for (int k = 0; k < 4000 && dut.state != host.SEARCH; k++) begin
            @(posedge ref_clk);
            #0.1;
            bias_restart++;
        end
        $display("  band search %0d cycles after the return", bias_restart);
        host.check(dut.state == host.SEARCH && bias_restart > 256 && bias_restart < 256 + 12,
                   "mid-bias: the whole bias wait again after the return");
        host.await(host.LOCKED, 4000, reached);
        host.check(reached, "mid-bias: lock after the return");

        host.report();
        $finish;
    end

    initial begin
        #500_000;
        host.check(1'b0, "tb_watchdog ends within its time limit");
        host.report();
        $finish;
    end

endmodule
