// ---------------------------------------------------------------------------
// loft_watchdog.sv: reference watchdog in the divider domain
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module loft_watchdog (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic div_clk,
    input  logic div_rst_n,
    input  logic locked,
    output logic ref_lost,
    output logic loss_toggle
);

    localparam int QUIET_LOCKED   = 2;
    localparam int QUIET_UNLOCKED = 4;
    localparam int RETURN_TOGGLES = 8;

    // ======================================================================
    // Token, ref_clk falling edge
    // ======================================================================
    // The token is a two-bit Gray count rather than a single toggle, because
    // a drifting divider can see two falling edges in one period, and a
    // single toggle would then read as a quiet period.
    logic [1:0] token;

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            token <= '0;
        else
            token <= {token[0], ~token[1]};
    end

    // ======================================================================
    // Lock state into the divider domain
    // ======================================================================
    logic locked_sync;

    loft_sync lock_sync (.clk(div_clk), .rst_n(div_rst_n), .in(locked), .out(locked_sync));

    // ======================================================================
    // Quiet periods
    // ======================================================================
    // One sampling flop only. In lock the token changes about 4 ns from every
    // divider edge, so the first flop cannot go metastable where the two-period
    // limit applies. Out of lock a late settling sample moves one toggle by one
    // period, which the four-period limit absorbs. A second stage would add a
    // period of pump drive after a loss.
    logic [1:0] token_sample, token_before;
    logic       toggled;
    logic [2:0] quiet, quiet_next, limit;
    logic [3:0] returned;

    assign toggled    = token_sample != token_before;
    assign quiet_next = toggled ? 3'd0 : (quiet == 3'd7 ? quiet : quiet + 1'b1);
    assign limit      = locked_sync ? 3'(QUIET_LOCKED) : 3'(QUIET_UNLOCKED);

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            token_sample <= '0;
            token_before <= '0;
            quiet        <= '0;
            returned     <= '0;
            ref_lost     <= 1'b0;
            loss_toggle  <= 1'b0;
        end else begin
            token_sample <= token;
            token_before <= token_sample;
            quiet        <= quiet_next;
            if (!ref_lost) begin
                returned <= '0;
                if (quiet_next >= limit) begin
                    ref_lost    <= 1'b1;
                    loss_toggle <= ~loss_toggle;
                end
            end else if (quiet_next >= limit) begin
                returned <= '0;
            end else if (toggled) begin
                if (returned == 4'(RETURN_TOGGLES - 1))
                    ref_lost <= 1'b0;
                returned <= returned + 1'b1;
            end
        end
    end

endmodule
