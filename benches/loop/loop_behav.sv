// ---------------------------------------------------------------------------
// loop_behav.sv: settling-run logic with a behavioural divider
// ---------------------------------------------------------------------------
`timescale 1ps / 1fs

module loop_behav #(
    parameter int  N_INT  = 24,
    parameter int  X      = 314573,
    parameter real OFFSET      = -1000.0,
    parameter real DELAY       = 150.0,
    parameter int  WAIT_CYCLES = 4
) (
    input  wire ring,
    output wire ref_clk,
    output wire div_clk,
    output wire pfd_en
);

    wire p3, p2, p1, p0;

    loop_ref #(.N_INT(N_INT), .X(X), .OFFSET(OFFSET), .WAIT_CYCLES(WAIT_CYCLES)) reference (
        .div_clk (div_clk),
        .ref_clk (ref_clk),
        .pfd_en  (pfd_en),
        .p3      (p3),
        .p2      (p2),
        .p1      (p1),
        .p0      (p0)
    );

    loop_counter #(.DELAY(DELAY)) chain (
        .ring    (ring),
        .p       ({p3, p2, p1, p0}),
        .div_clk (div_clk)
    );

endmodule
