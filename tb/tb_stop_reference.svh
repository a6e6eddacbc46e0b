// ---------------------------------------------------------------------------
// tb_stop_reference.svh: reference clock that a case can stop
// ---------------------------------------------------------------------------
// The reference ticks on a 4 ns grid and holds its level while ref_running
// is low, so a stop holds ref_clk for a whole number of half periods.
bit ref_running = 1'b1;

initial
    forever begin
        #4;
        if (ref_running)
            ref_clk = ~ref_clk;
    end
