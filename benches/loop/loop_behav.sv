// ---------------------------------------------------------------------------
// loop_behav.sv: settling-run logic around a behavioural divider
// ---------------------------------------------------------------------------
`timescale 1ps / 1fs

// div_clk is the only output, so d_cosim never has two outputs changing in
// one evaluation. ref_clk and align come in from SPICE through adc_bridges.
module loop_behav #(
    parameter int    N_INT  = 24,
    parameter int    X      = 314573,
    parameter real   AIM    = 850.0,
    parameter        LOG    = "loop_behav.log"
) (
    input  wire ring,
    input  wire ref_clk,
    input  wire align,
    output wire div_clk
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
    // Modulator and ratio retiming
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

    // ======================================================================
    // Divider
    // ======================================================================
    loop_counter #(.AIM(AIM), .LOG(LOG)) chain (
        .ring    (ring),
        .ref_clk (ref_clk),
        .align   (align),
        .p       (p),
        .div_clk (div_clk)
    );

endmodule
