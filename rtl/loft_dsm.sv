// ---------------------------------------------------------------------------
// loft_dsm.sv: nested 1-3 delta-sigma modulator
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// Structure and word lengths as in "A Nested Digital Delta-Sigma Modulator
// Architecture for Fractional-N Frequency Synthesis", Sections III and V.
module loft_dsm (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               en,
    input  logic        [19:0] x,
    output logic signed [3:0]  y
);

    localparam int LSB_BITS = 6;
    localparam int MSB_BITS = 14;

    logic [LSB_BITS-1:0] acc0;
    logic [MSB_BITS-1:0] acc1, acc2, acc3;

    // ======================================================================
    // First-order stage on the LSBs
    // ======================================================================
    logic [LSB_BITS-1:0] sum0;
    logic                carry0;

    assign {carry0, sum0} = {1'b0, acc0} + {1'b0, x[LSB_BITS-1:0]};

    // ======================================================================
    // MASH 1-1-1 on the MSBs
    // ======================================================================
    logic [MSB_BITS-1:0] sum1, sum2, sum3;
    logic                carry1, carry2, carry3;

    assign {carry1, sum1} = {1'b0, acc1} + {1'b0, x[19:LSB_BITS]} + {{MSB_BITS{1'b0}}, carry0};
    assign {carry2, sum2} = {1'b0, acc2} + {1'b0, sum1};
    assign {carry3, sum3} = {1'b0, acc3} + {1'b0, sum2};

    // ======================================================================
    // Delayed carries
    // ======================================================================
    // The cancellation network needs c2[n-1], c3[n-1] and c3[n-2]. They are
    // recovered from the accumulators instead of being stored, because an
    // accumulator that wrapped holds less than its addend. Undoing one step
    // gives the residues of the cycle before. This keeps the flop count at
    // that of the reference design with the output registered.
    logic [MSB_BITS-1:0] before2, before3;
    logic                carry2_d1, carry3_d1, carry3_d2;

    assign carry2_d1 = acc2 < acc1;
    assign carry3_d1 = acc3 < acc2;
    assign before2   = acc2 - acc1;
    assign before3   = acc3 - acc2;
    assign carry3_d2 = before3 < before2;

    // ======================================================================
    // Noise cancellation
    // ======================================================================
    // y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3, from -3 to +4 in 4 bits
    logic [3:0] y_next;

    assign y_next = {3'b000, carry1}
                  + {3'b000, carry2} - {3'b000, carry2_d1}
                  + {3'b000, carry3} - {2'b00, carry3_d1, 1'b0} + {3'b000, carry3_d2};

    // ======================================================================
    // Registers
    // ======================================================================
    // A low enable clears the state, so every enable restarts the sequence
    // from the reset state and y stays 0 while disabled.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc0 <= '0;
            acc1 <= '0;
            acc2 <= '0;
            acc3 <= '0;
            y    <= '0;
        end else if (!en) begin
            acc0 <= '0;
            acc1 <= '0;
            acc2 <= '0;
            acc3 <= '0;
            y    <= '0;
        end else begin
            acc0 <= sum0;
            acc1 <= sum1;
            acc2 <= sum2;
            acc3 <= sum3;
            y    <= signed'(y_next);
        end
    end

endmodule
