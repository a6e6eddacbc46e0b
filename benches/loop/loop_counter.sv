// ---------------------------------------------------------------------------
// loop_counter.sv: behavioural divider chain for the settling run
// ---------------------------------------------------------------------------
`timescale 1ps / 1fs

module loop_counter #(
    parameter real   AIM    = 850.0,
    parameter int    SAMPLE = 8,
    parameter        LOG    = "loop_behav.log"
) (
    input  wire       ring,
    input  wire       ref_clk,
    input  wire       align,
    input  wire [3:0] p,
    output wire       div_clk
);

    // ======================================================================
    // Alignment
    // ======================================================================
    // align stops the divider at a ref_clk falling edge. The next ref_clk
    // edge sets the aim, one reference period plus AIM later, and the ring
    // edge nearest the aim ends the hold with a div_clk edge. Every later
    // period is counted from there.
    logic    holding = 1'b0;
    logic    armed   = 1'b0;
    logic    aligned = 1'b0;
    realtime aim     = 0.0;
    realtime ref_at  = 0.0;
    realtime period  = 8000.0;

    always @(posedge align)
        if (!aligned) holding = 1'b1;

    always @(posedge ref_clk) begin
        if (ref_at > 0.0)
            period = $realtime - ref_at;
        ref_at = $realtime;
        if (holding && !armed) begin
            aim   = $realtime + period + AIM;
            armed = 1'b1;
        end
    end

    // ======================================================================
    // Counter
    // ======================================================================
    // Like the chain, the ratio bits are sampled late in the period that
    // they set, SAMPLE ring cycles after the period started. The chain's
    // delay is added by d_cosim, because a delay here makes ngspice cut the
    // time step back behind the logic's time.
    int      count     = 0;
    int      length    = 16;
    int      ended     = 0;
    int      total     = 0;
    realtime last_ring = 0.0;
    realtime prev_ring = 0.0;
    logic    div_r     = 1'b0;

    always @(posedge ring) begin
        total     = total + 1;
        prev_ring = last_ring;
        last_ring = $realtime;
        count     = count + 1;
        if (count == SAMPLE && !$isunknown(p))
            length = 16 + p;
        if (count == 2)
            div_r = 1'b0;
        if (holding ? (armed && count > 2 && $realtime + (last_ring - prev_ring) / 2 >= aim)
                    : count >= length) begin
            if (holding) begin
                holding = 1'b0;
                aligned = 1'b1;
            end
            ended = count;
            count = 0;
            div_r = 1'b1;
        end
    end

    assign div_clk = div_r;

    // ======================================================================
    // Log
    // ======================================================================
    // div: edge time, before the chain delay, and the ring cycles of the
    // period that it ends.
    // ref: edge time, ring edges so far and the times of the last two.
    int log_file;
    initial log_file = $fopen(LOG, "w");

    always @(posedge div_r)
        $fwrite(log_file, "div %.3f %0d\n", $realtime, ended);

    always @(posedge ref_clk)
        $fwrite(log_file, "ref %.3f %0d %.3f %.3f\n", $realtime, total, last_ring, prev_ring);

    final $fclose(log_file);

endmodule
