// ---------------------------------------------------------------------------
// loft_edge_count.sv: div_clk edge count seen from the reference
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module loft_edge_count #(
    parameter int WIDTH = 12
) (
    input  logic             div_clk,
    input  logic             div_rst_n,
    input  logic             ref_clk,
    input  logic             ref_rst_n,
    output logic [WIDTH-1:0] edges
);

    // ======================================================================
    // Gray counter, div_clk domain
    // ======================================================================
    logic [WIDTH-1:0] binary, binary_next, gray;

    assign binary_next = binary + 1'b1;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // ======================================================================
    // Sampling, ref_clk falling edge
    // ======================================================================
    // Both stages sample on the falling edge, about 4 ns from every divider
    // edge in lock, so a locked count is exact. Out of lock the first stage
    // can go metastable and the Gray code limits the error to one edge.
    logic [WIDTH-1:0] sample_first, sample;

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            sample_first <= '0;
            sample       <= '0;
        end else begin
            sample_first <= gray;
            sample       <= sample_first;
        end
    end

    // ======================================================================
    // Binary count, ref_clk rising edge
    // ======================================================================
    logic [WIDTH-1:0] decoded;

    for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
        assign decoded[i] = ^sample[WIDTH-1:i];
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            edges <= '0;
        else
            edges <= decoded;
    end

endmodule
