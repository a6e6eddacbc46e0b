// ---------------------------------------------------------------------------
// tb_monitor.sv: divider-edge monitor at 0.5 % error either way
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_monitor;

    localparam int DETECT_CYCLES = 1024;
    localparam int QUIET_CYCLES  = 4000;
    localparam int ARMED_CYCLES  = 600;

    // ======================================================================
    // Device and ring
    // ======================================================================
    `include "tb_device.svh"

    always #4 ref_clk = ~ref_clk;

    // ======================================================================
    // Cases
    // ======================================================================
    bit          reached;
    logic [31:0] value;
    int          cycles, losses = 0;

    always @(posedge ref_lost)
        losses++;

    // step the ring, count cycles to the sticky flag
    task automatic await_flag(input real offset);
        ring.offset = offset;
        cycles      = 0;
        while (!dut.registers.monitor_sticky && cycles < 2 * DETECT_CYCLES) begin
            @(posedge ref_clk);
            #0.1;
            cycles++;
        end
    endtask

    // cycles from a frequency step to the sticky flag
    task automatic step_case(input real offset, input string name);
        host.write(host.STATUS, 32'h0000_0010);
        host.read(host.STATUS, value);
        host.check(!value[4], {name, ": flag clear before the step"});
        await_flag(offset);
        host.read(host.MONITOR, value);
        $display("  flagged %0d cycles after the step, window count %0d", cycles, value[15:0]);
        host.check(dut.registers.monitor_sticky && cycles <= DETECT_CYCLES
                   && (offset > 0.0 ? value[15:0] >= 16'd514 : value[15:0] <= 16'd510), name);
    endtask

    // With automatic relock the loss of lock opens the loop about 300 cycles
    // after the step, so the window count is not checked here.
    task automatic relock_case(input real offset, input int onset, input string name);
        ring.offset = 0.0;
        host.write(host.CTRL, 32'h0000_0017);
        host.await(host.BIAS, 8, reached);
        host.await(host.LOCKED, 4000, reached);
        repeat (ARMED_CYCLES + onset) @(posedge ref_clk);
        host.write(host.STATUS, 32'h0000_0012);
        host.read(host.STATUS, value);
        host.check(reached && value[0] && !value[1] && !value[4], {name, ": locked, no flag before the step"});
        await_flag(offset);
        host.read(host.STATUS, value);
        $display("  flagged %0d cycles after the step, status %h", cycles, value);
        host.check(dut.registers.monitor_sticky && cycles <= DETECT_CYCLES, name);
    endtask

    initial begin
        #1 rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);

        // exact ratio from start to a long lock
        ring.lock_ratio = 24.0 + 314573 / 1048576.0;
        host.set_ratio(24, 314573);
        host.write(host.CTRL, 32'h0000_0007);
        host.await(host.LOCKED, 4000, reached);
        repeat (QUIET_CYCLES) @(posedge ref_clk);
        host.read(host.MONITOR, value);
        host.check(reached && value[15:0] == 16'd512, "window count 512 in lock");
        host.read(host.STATUS, value);
        host.check(value[0] && !value[4], "no flag through calibration and 4000 cycles of lock");

        // +0.5 %, back to exact, then -0.5 %
        step_case(0.005, "+0.5 % flagged within 1024 cycles");
        ring.offset = 0.0;
        repeat (1000) @(posedge ref_clk);
        step_case(-0.005, "-0.5 % flagged within 1024 cycles");

        // exact again, no new flag
        ring.offset = 0.0;
        repeat (1000) @(posedge ref_clk);
        host.write(host.STATUS, 32'h0000_0010);
        repeat (QUIET_CYCLES) @(posedge ref_clk);
        host.read(host.STATUS, value);
        host.check(!value[4], "no flag once the ratio is exact again");
        host.check(losses == 0, "no ref_lost while the divider runs 0.5 % off");

        // automatic relock, onsets spread over a monitor step
        for (int onset = 0; onset < 256; onset += 64) begin
            relock_case( 0.005, onset, $sformatf("relock: +0.5 %% at %0d flagged within 1024 cycles", onset));
            relock_case(-0.005, onset, $sformatf("relock: -0.5 %% at %0d flagged within 1024 cycles", onset));
        end

        // exact again, relock and no new flag
        ring.offset = 0.0;
        host.await(host.LOCKED, 4000, reached);
        host.write(host.STATUS, 32'h0000_0012);
        repeat (QUIET_CYCLES) @(posedge ref_clk);
        host.read(host.STATUS, value);
        host.check(reached && value[0] && !value[1] && !value[4], "relock: lock again with no flag once exact");
        host.check(losses == 0, "relock: no ref_lost while the divider runs 0.5 % off");

        host.report();
        $finish;
    end

    initial begin
        #2_000_000;
        host.check(1'b0, "tb_monitor ends within its time limit");
        host.report();
        $finish;
    end

endmodule
