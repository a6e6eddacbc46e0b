// ---------------------------------------------------------------------------
// loop_ref.sv: reference, modulator and ratio path for loop runs
// ---------------------------------------------------------------------------
`timescale 1ps / 1fs

module loop_ref #(
    parameter int    N_INT       = 24,
    parameter int    X           = 314573,
    parameter real   T_REF       = 8000.0,
    parameter real   OFFSET      = 0.0,
    parameter int    WAIT_CYCLES = 4,
    parameter string LOG         = "loop_ref.log"
) (
    input  wire div_clk,
    output wire ref_clk,
    output wire pfd_en,
    output wire p3,
    output wire p2,
    output wire p1,
    output wire p0
);

    // ======================================================================
    // Reset
    // ======================================================================
    // Driven from x to 0 at time zero so that the flops see a reset edge
    logic rst_n;
    initial begin
        rst_n = 1'b0;
        #10 rst_n = 1'b1;
    end

    // ======================================================================
    // Reference generator
    // ======================================================================
    // The reference runs free until the modulator pipeline holds a valid
    // ratio, then restarts once from a divider edge so that the loop starts
    // with exactly OFFSET of phase error. The PFD is enabled only after
    // that, so the restart never reaches the pump.
    logic    ref_r = 1'b0;
    logic    aligned = 1'b0;
    logic    enable = 1'b0;
    int      cycles = 0;
    realtime next_edge = T_REF / 2;
    event    realign;

    initial begin : generator
        forever begin
            fork
                #(next_edge - $realtime);
                @(realign);
            join_any
            disable fork;
            if ($realtime >= next_edge - 0.01) begin
                ref_r <= 1'b1;
                ref_r <= #(T_REF / 2) 1'b0;
                cycles    = cycles + 1;
                next_edge = next_edge + T_REF;
            end
        end
    end

    always @(posedge div_clk) begin
        if (!aligned && cycles >= WAIT_CYCLES && !ref_r) begin
            aligned   = 1'b1;
            next_edge = $realtime + T_REF + OFFSET;
            -> realign;
        end
    end

    always @(posedge ref_clk)
        if (aligned) enable <= 1'b1;

    assign ref_clk = ref_r;
    assign pfd_en  = enable;

    // ======================================================================
    // Modulator and ratio path
    // ======================================================================
    logic signed [3:0] y;
    logic        [3:0] p;

    loft_dsm modulator (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .en    (1'b1),
        .x     (20'(X)),
        .y     (y)
    );

    loft_ratio retiming (
        .ref_clk   (ref_clk),
        .ref_rst_n (rst_n),
        .div_clk   (div_clk),
        .div_rst_n (rst_n),
        .n_int     (5'(N_INT)),
        .y         (y),
        .p         (p)
    );

    assign {p3, p2, p1, p0} = p;

    // ======================================================================
    // Log of every divider edge and the ratio loaded there
    // ======================================================================
    int log_file;
    initial log_file = $fopen(LOG, "w");

    always @(posedge div_clk)
        #1 $fwrite(log_file, "div %.3f %0d\n", $realtime, 16 + p);

    always @(posedge ref_clk)
        $fwrite(log_file, "ref %.3f %0d\n", $realtime, enable);

endmodule
