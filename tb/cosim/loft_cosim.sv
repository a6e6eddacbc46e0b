// ---------------------------------------------------------------------------
// loft_cosim.sv: modulator and ratio path for ngspice d_cosim
// ---------------------------------------------------------------------------
`timescale 1ps / 1ps

module loft_cosim #(
    parameter int N_INT = 24,
    parameter int X     = 314573
) (
    input  wire [2:0] din,
    output wire [7:0] dout
);

    wire ref_clk = din[2];
    wire div_clk = din[1];
    wire rst_n   = din[0];

    // ======================================================================
    // Reset synchronisers
    // ======================================================================
    logic [1:0] ref_sync, div_sync;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_sync <= '0;
        else        ref_sync <= {ref_sync[0], 1'b1};

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) div_sync <= '0;
        else        div_sync <= {div_sync[0], 1'b1};

    // ======================================================================
    // Modulator and ratio path
    // ======================================================================
    logic signed [3:0] y;
    logic        [3:0] p;

    loft_dsm modulator (
        .clk   (ref_clk),
        .rst_n (ref_sync[1]),
        .en    (1'b1),
        .x     (20'(X)),
        .y     (y)
    );

    loft_ratio retiming (
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_sync[1]),
        .div_clk   (div_clk),
        .div_rst_n (div_sync[1]),
        .n_int     (5'(N_INT)),
        .y         (y),
        .p         (p)
    );

    assign dout = {p, y};

endmodule
