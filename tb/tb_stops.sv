// ---------------------------------------------------------------------------
// tb_stops.sv: reference stops in lock and in calibration
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_stops;

    localparam int ARMED_CYCLES = 700;
    localparam int AFTER_LOCK   = 800;

    // ======================================================================
    // Device and ring
    // ======================================================================
    `include "tb_device.svh"
    `include "tb_stop_reference.svh"

    // ======================================================================
    // Stop and return
    // ======================================================================
    // held_ns is the time from the last edge before the stop to the first
    // edge after it (4 ns when running). A stop begins after a rising edge
    // when it ends high and after a falling edge when it ends low.
    task automatic stop_reference(input bit high, input int held_ns);
        if (high)
            @(posedge ref_clk);
        else
            @(negedge ref_clk);
        #1;
        ref_running = 1'b0;
        #(held_ns - 4);
        ref_running = 1'b1;
        #4;
    endtask

    // ======================================================================
    // Cases
    // ======================================================================
    bit          reached;
    logic [31:0] value;
    int          stops = 0;

    function automatic string describe(input string where, input bit high, input int held_ns,
                                       input int phase);
        return $sformatf("%s, held %s for %0d ns%s", where, high ? "high" : "low", held_ns,
                         phase < 0 ? "" : $sformatf(", phase %0d", phase));
    endfunction

    // after the return the logic locks again with neither flag
    task automatic judge(input string name, input bit lost_expected);
        repeat (50) @(posedge ref_clk);
        host.await(host.LOCKED, 8000, reached);
        repeat (AFTER_LOCK) @(posedge ref_clk);
        host.read(host.STATUS, value);
        $display("  %s: status %h", name, value);
        host.check(reached && value[0] && !value[1] && !value[4]
                   && (!lost_expected || value[2]),
                   {name, ": locked again, no loss of lock, no monitor failure"});
        host.write(host.STATUS, 32'h0000_0016);
        stops++;
    endtask

    // In lock the stop is placed by the monitor's step timer (phase cycles
    // before a step end, plus the few cycles of the status read), so that a
    // sweep of the phase puts a step end on each cycle after the return
    // where the edges of the stop arrive.
    task automatic lock_stop(input logic [31:0] control, input bit high, input int held_ns,
                             input int phase);
        string name;
        name = describe("lock", high, held_ns, phase);
        host.write(host.CTRL, control);
        host.await(host.BIAS, 8, reached);
        host.await(host.LOCKED, 4000, reached);
        repeat (ARMED_CYCLES) @(posedge ref_clk);
        host.read(host.STATUS, value);
        host.check(reached && value[0] && !value[1] && !value[4], {name, ": locked, no flag before the stop"});
        if (!reached)
            return;
        while (dut.monitor.timer != 8'(256 - phase))
            @(posedge ref_clk);
        stop_reference(high, held_ns);
        judge(name, held_ns >= 1000);
    endtask

    task automatic state_stop(input logic [3:0] state, input int delay, input bit high,
                              input int held_ns, input string where);
        string name;
        name = describe(where, high, held_ns, -1);
        host.write(host.CTRL, 32'h0000_0007);
        host.await(host.BIAS, 8, reached);
        host.await(state, 4000, reached);
        repeat (delay) @(posedge ref_clk);
        host.check(reached && dut.state == state, {name, ": state reached before the stop"});
        if (!reached)
            return;
        stop_reference(high, held_ns);
        judge(name, held_ns >= 1000);
    endtask

    // With CAL band override the sequence returns from the restart straight
    // to the gain measurement, which must count both taps again.
    task automatic override_stop(input bit high);
        string      name;
        int         windows, cycles;
        logic [3:0] previous;
        name = describe("vhi count with band override", high, 40000, -1);
        host.write(host.CAL, 32'h4000_0007);
        host.write(host.CTRL, 32'h0000_0007);
        host.await(host.BIAS, 8, reached);
        host.await(host.GAIN_HI, 4000, reached);
        repeat (200) @(posedge ref_clk);
        host.check(reached && dut.state == host.GAIN_HI, {name, ": state reached before the stop"});
        if (!reached)
            return;
        stop_reference(high, 40000);
        windows  = 0;
        cycles   = 0;
        previous = dut.state;
        while (dut.state != host.TRIM && cycles < 8000) begin
            @(posedge ref_clk);
            cycles++;
            if (dut.state != previous && (dut.state == host.GAIN_LO || dut.state == host.GAIN_HI))
                windows++;
            previous = dut.state;
        end
        host.check(dut.state == host.TRIM && windows == 2, {name, ": both taps counted again after the restart"});
        $display("  %s: %0d gain windows after the restart", name, windows);
        judge(name, 1'b1);
        host.write(host.CAL, 32'h0000_0000);
    endtask

    int held_lock  [] = '{12, 20, 28, 36, 2000, 2008, 2016, 2024, 40000};
    int held_state [] = '{20, 2016, 40000};

    initial begin
        #1 rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);

        ring.lock_ratio = 24.0 + 314573 / 1048576.0;
        host.set_ratio(24, 314573);

        // in lock, every length at one phase
        foreach (held_lock[k])
            for (int high = 0; high < 2; high++)
                lock_stop(32'h0000_0007, high[0], held_lock[k], 2);

        // in lock, phase swept
        for (int phase = 0; phase < 8; phase++)
            for (int high = 0; high < 2; high++) begin
                lock_stop(32'h0000_0007, high[0], 20, phase);
                lock_stop(32'h0000_0007, high[0], 2016, phase);
            end

        // in lock with automatic relock
        for (int high = 0; high < 2; high++) begin
            lock_stop(32'h0000_0017, high[0], 20, 2);
            lock_stop(32'h0000_0017, high[0], 2016, 2);
            lock_stop(32'h0000_0017, high[0], 40000, 2);
        end

        // each calibration state
        foreach (held_state[k])
            for (int high = 0; high < 2; high++) begin
                state_stop(host.SEARCH,    30, high[0], held_state[k], "band search");
                state_stop(host.GAIN_LO,  100, high[0], held_state[k], "vlo count");
                state_stop(host.GAIN_HI,  200, high[0], held_state[k], "vhi count");
                state_stop(host.TRIM,      40, high[0], held_state[k], "trim");
                state_stop(host.LOCK_WAIT, 100, high[0], held_state[k], "lock wait");
            end

        for (int high = 0; high < 2; high++)
            override_stop(high[0]);

        $display("  %0d stops", stops);
        host.report();
        $finish;
    end

    initial begin
        #20_000_000;
        host.check(1'b0, "tb_stops ends within its time limit");
        host.report();
        $finish;
    end

endmodule
