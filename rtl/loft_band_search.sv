// ---------------------------------------------------------------------------
// loft_band_search.sv: binary band search with neighbour check
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module loft_band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        begin_search,
    input  logic        measured,
    input  logic [11:0] count,
    input  logic [24:0] n_word,
    input  logic        reject,
    input  logic        reject_faster,
    input  logic        step_back,
    output logic [3:0]  band,
    output logic        neighbour_next,
    output logic        done_next,
    output logic        can_move_faster,
    output logic        can_move_slower,
    output logic        turned,
    output logic        target_above
);

    localparam logic [3:0] FIRST_BAND   = 4'd8;
    localparam logic [3:0] SLOWEST_BAND = 4'd15;
    localparam int         TARGET_SCALE = 4;
    localparam int         FRACTION     = 20;

    typedef enum logic [1:0] {
        MOVED_NONE,
        MOVED_FASTER,
        MOVED_SLOWER
    } moved_t;

    // ======================================================================
    // Count against 4 N
    // ======================================================================
    // 64 cycles at ratio 16 hold 4 N divider edges at the target. Counts and
    // target are compared in units of 2^-20 edges, so the fraction word
    // takes part exactly.
    logic [32:0]        target, scaled, scaled_tested;
    logic signed [33:0] error, error_tested;
    logic [33:0]        distance, distance_tested;
    logic               fast_enough;

    logic [3:0]  tested;
    logic [11:0] tested_count;

    assign target        = 33'(n_word) * 33'(TARGET_SCALE);
    assign scaled        = 33'(count) << FRACTION;
    assign scaled_tested = 33'(tested_count) << FRACTION;
    assign fast_enough   = scaled >= target;

    assign error           = $signed({1'b0, scaled}) - $signed({1'b0, target});
    assign error_tested    = $signed({1'b0, scaled_tested}) - $signed({1'b0, target});
    assign distance        = error[33] ? 34'(-error) : 34'(error);
    assign distance_tested = error_tested[33] ? 34'(-error_tested) : 34'(error_tested);

    // ======================================================================
    // Step control
    // ======================================================================
    logic [1:0] position;
    logic       neighbour;
    logic       last_step, at_slowest;
    moved_t     moved;

    assign last_step       = !neighbour && position == 2'd0;
    assign at_slowest      = band == SLOWEST_BAND;
    assign neighbour_next  = measured && last_step && !(fast_enough && at_slowest);
    assign done_next       = measured && (neighbour || (last_step && fast_enough && at_slowest));
    assign can_move_faster = band != 4'd0 && moved != MOVED_SLOWER;
    assign can_move_slower = !at_slowest && moved != MOVED_FASTER;

    // a rejection that points back to the band measured before
    assign turned = reject_faster ? moved == MOVED_SLOWER : moved == MOVED_FASTER;

    // with done_next: whether the target lies above the vmid count of the
    // band kept, for the sequencer to measure that band's vhi tap first
    assign target_above = neighbour && distance_tested <= distance ? error_tested[33] : error[33];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band         <= '0;
            position     <= '0;
            neighbour    <= 1'b0;
            tested       <= '0;
            tested_count <= '0;
            moved        <= MOVED_NONE;
        end else if (begin_search) begin
            band      <= FIRST_BAND;
            position  <= 2'd3;
            neighbour <= 1'b0;
            moved     <= MOVED_NONE;
        end else if (measured && !neighbour) begin
            // successive approximation, then the neighbour on the target's side
            if (position != 2'd0) begin
                band     <= (fast_enough ? band : band & ~(4'd1 << position))
                            | (4'd1 << (position - 1'b1));
                position <= position - 1'b1;
            end else begin
                tested       <= band;
                tested_count <= count;
                if (fast_enough && !at_slowest) begin
                    band      <= band + 1'b1;
                    neighbour <= 1'b1;
                end else if (!fast_enough) begin
                    band      <= band - 1'b1;
                    neighbour <= 1'b1;
                end
            end
        end else if (measured) begin
            // nearer of the two, the searched band on a tie
            if (distance_tested <= distance)
                band <= tested;
            neighbour <= 1'b0;
        end else if (reject) begin
            if (step_back) begin
                band <= reject_faster ? band - 1'b1 : band + 1'b1;
            end else if (reject_faster && can_move_faster) begin
                band  <= band - 1'b1;
                moved <= MOVED_FASTER;
            end else if (!reject_faster && can_move_slower) begin
                band  <= band + 1'b1;
                moved <= MOVED_SLOWER;
            end
        end
    end

endmodule
