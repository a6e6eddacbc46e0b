// ---------------------------------------------------------------------------
// tb_lock.sv: lock declaration, fractional hold and loss of lock
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_lock;

    localparam int HOLD_CYCLES = 6000;

    // ======================================================================
    // Device and ring
    // ======================================================================
    `include "tb_device.svh"

    always #4 ref_clk = ~ref_clk;

    // ======================================================================
    // Divider edge placement against the reference
    // ======================================================================
    real last_rise = 0.0, early = 0.0, late = 0.0, offset_ns;

    always @(posedge ref_clk)
        last_rise = $realtime;

    always @(posedge div_clk) begin
        if (locked) begin
            offset_ns = $realtime - last_rise;
            if (offset_ns > 4.0)
                offset_ns = offset_ns - 8.0;
            if (offset_ns < early)
                early = offset_ns;
            if (offset_ns > late)
                late = offset_ns;
        end
    end

    // ======================================================================
    // Cases
    // ======================================================================
    bit          reached;
    logic [31:0] value;
    int          cycles, drops, lost;

    task automatic start(input int n_int, input int x, input real offset, input logic [31:0] control);
        ring.lock_ratio = n_int + x / 1048576.0;
        ring.offset     = offset;
        host.set_ratio(n_int, x);
        host.write(host.STATUS, 32'h0000_001f);
        host.write(host.CTRL, control);
        host.await(host.BIAS, 8, reached);
        host.await(host.LOCK_WAIT, 4000, reached);
    endtask

    task automatic hold_case(input int n_int, input int x, input string name);
        start(n_int, x, 0.0, 32'h0000_0007);
        host.await(host.LOCKED, 400, reached);
        early = 0.0;
        late  = 0.0;
        drops = 0;
        lost  = 0;
        for (int k = 0; k < HOLD_CYCLES; k++) begin
            @(posedge ref_clk);
            #0.1;
            drops += !locked || !out_en;
            lost  += ref_lost;
        end
        host.read(host.STATUS, value);
        host.check(reached && drops == 0 && lost == 0 && value[4:0] == 5'b00001, name);
        $display("  divider edges %0.3f to %0.3f ns from the reference edge", early, late);
    endtask

    task automatic slip_case(input real offset, input string name);
        start(24, 314573, offset, 32'h0000_0007);
        cycles = 0;
        host.await(host.LOCKED, 400, reached);
        while (locked && cycles < 4000) begin
            @(posedge ref_clk);
            #0.1;
            cycles++;
        end
        repeat (2) @(posedge ref_clk);
        host.read(host.STATUS, value);
        $display("  loss of lock %0d cycles after lock, status %h, state %0d, out_en %b", cycles,
                 value, dut.state, out_en);
        host.check(reached && !locked && !out_en && cycles > 300 && cycles < 1500 && value[1]
                   && dut.state == host.LOCK_WAIT, name);
    endtask

    initial begin
        #1 rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);

        // four windows
        start(24, 314573, 0.0, 32'h0000_0007);
        cycles = 0;
        while (!locked && cycles < 1000) begin
            @(posedge ref_clk);
            #0.1;
            cycles++;
        end
        host.check(cycles == 4 * 64, "lock declared at the end of the fourth equal window");
        $display("  lock %0d cycles after closure", cycles);

        // one dropped edge in the third window starts the count again
        start(24, 314573, 0.0, 32'h0000_0007);
        repeat (2 * 64 + 20) @(posedge ref_clk);
        ring.drop = 1'b1;
        cycles    = 2 * 64 + 20;
        while (!locked && cycles < 1000) begin
            @(posedge ref_clk);
            #0.1;
            cycles++;
        end
        $display("  lock %0d cycles after closure with an edge dropped in the third window", cycles);
        host.check(cycles == 7 * 64, "a window one edge short restarts the four windows");

        // fractional lock held at the ends of the range
        hold_case(19, 209715, "N = 19.2 held 6000 cycles with no loss, no ref_lost, no flag");
        hold_case(25, 629146, "N = 25.6 held 6000 cycles with no loss, no ref_lost, no flag");
        host.check(early > -2.0 && late < 2.0, "model divider edges stay within 2 ns of the reference");

        // ring 0.15 % off either way
        slip_case( 0.0015, "ring 0.15 % fast: lock, then loss at a running difference of 2");
        slip_case(-0.0015, "ring 0.15 % slow: lock, then loss at a running difference of 2");

        // sticky loss clears on a write of 1 only
        host.write(host.STATUS, 32'h0000_0000);
        host.read(host.STATUS, value);
        host.check(value[1], "loss of lock stays after a write of 0");
        host.write(host.STATUS, 32'h0000_0002);
        host.read(host.STATUS, value);
        host.check(!value[1], "loss of lock clears on a write of 1");

        // ring 1 % off never gives four equal windows
        start(24, 314573, 0.01, 32'h0000_0007);
        cycles = 0;
        while (!locked && cycles < 2000) begin
            @(posedge ref_clk);
            #0.1;
            cycles++;
        end
        host.check(!locked, "no lock with the ring 1 % off");

        // automatic relock returns to the band search
        start(24, 314573, 0.0015, 32'h0000_0017);
        host.await(host.LOCKED, 400, reached);
        host.await(host.SEARCH, 2000, reached);
        host.check(reached && !out_en && !locked, "automatic relock restarts the band search");
        ring.offset = 0.0;
        host.await(host.LOCKED, 4000, reached);
        repeat (2) @(posedge ref_clk);
        host.check(reached && out_en, "lock again after the relock");

        host.report();
        $finish;
    end

    initial begin
        #1_000_000;
        host.check(1'b0, "tb_lock ends within its time limit");
        host.report();
        $finish;
    end

endmodule
