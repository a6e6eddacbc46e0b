// ---------------------------------------------------------------------------
// loop_counter.sv: behavioural divider chain for the settling run
// ---------------------------------------------------------------------------
`timescale 1ps / 1fs

module loop_counter #(
    parameter real   DELAY  = 150.0,
    parameter int    SAMPLE = 8,
    parameter string LOG    = "loop_counter.log"
) (
    input  wire       ring,
    input  wire [3:0] p,
    output wire       div_clk
);

    // Like the chain, the ratio bits are sampled late in the period that
    // they set, SAMPLE ring cycles after the period started.
    int   count  = 0;
    int   length = 16;
    logic div_r  = 1'b0;

    always @(posedge ring) begin
        count = count + 1;
        if (count == SAMPLE && !$isunknown(p))
            length = 16 + p;
        if (count == 2)
            div_r <= #(DELAY) 1'b0;
        if (count >= length) begin
            div_r <= #(DELAY) 1'b1;
            count = 0;
        end
    end

    assign div_clk = div_r;

    int log_file;
    initial log_file = $fopen(LOG, "w");

    always @(posedge div_r)
        $fwrite(log_file, "edge %.3f %0d\n", $realtime, length);

endmodule
