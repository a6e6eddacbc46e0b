// ---------------------------------------------------------------------------
// loft_ratio.sv: divider ratio retiming into the div_clk domain
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module loft_ratio (
    input  logic              ref_clk,
    input  logic              ref_rst_n,
    input  logic              div_clk,
    input  logic              div_rst_n,
    input  logic        [4:0] n_int,
    input  logic signed [3:0] y,
    output logic        [3:0] p
);

    // ======================================================================
    // Ratio, ref_clk falling edge
    // ======================================================================
    // The ratio is held as N - 16, which is N[3:0] for N from 16 to 31, so
    // the crossing below is a plain flop-to-flop copy with no logic between.
    logic [4:0] ratio;
    logic [3:0] ratio_fall;

    assign ratio = n_int + {y[3], y};

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            ratio_fall <= '0;
        else
            ratio_fall <= ratio[3:0];
    end

    // ======================================================================
    // Divider domain
    // ======================================================================
    // Timing exception: ratio_fall to p crosses clock domains on purpose.
    // In lock ratio_fall changes about 4 ns away from every div_clk edge.
    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n)
            p <= '0;
        else
            p <= ratio_fall;
    end

endmodule
