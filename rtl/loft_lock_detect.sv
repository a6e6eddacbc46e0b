// ---------------------------------------------------------------------------
// loft_lock_detect.sv: lock and loss-of-lock detection
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module loft_lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        hold,
    input  logic [11:0] edges,
    input  logic [11:0] edges_late,
    output logic        locked,
    output logic        loss
);

    localparam int WINDOW_CYCLES = 64;
    localparam int LOCK_WINDOWS  = 4;
    localparam int LOSS_EDGES    = 2;

    // ======================================================================
    // Divider edges per reference cycle
    // ======================================================================
    // The step comes from the late copy of the count, so that a reference
    // loss holds the detector before the edges of the stop arrive. It keeps
    // the full width of the count, because a narrow step wraps that jump.
    logic [11:0] edges_before, step;

    assign step = edges_late - edges_before;

    // ======================================================================
    // Windows before lock
    // ======================================================================
    logic [$clog2(WINDOW_CYCLES)-1:0] timer;
    logic [11:0]                      window_base, window_total;
    logic [2:0]                       equal_windows;
    logic                             window_end, window_equal;

    assign window_end   = timer == WINDOW_CYCLES - 1;
    assign window_total = edges - window_base;
    assign window_equal = window_total == WINDOW_CYCLES;

    // ======================================================================
    // Running difference after lock
    // ======================================================================
    // Edges are compared cycle by cycle from the moment lock is declared,
    // because a ring 0.15 % off gains only 0.1 edge a window and passes
    // every window compare.
    logic signed [3:0]  difference;
    logic signed [12:0] difference_next;
    logic               slipped;

    assign difference_next = difference + $signed({1'b0, step}) - 13'sd1;
    assign slipped         = difference_next >= LOSS_EDGES || difference_next <= -LOSS_EDGES;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges_before  <= '0;
            timer         <= '0;
            window_base   <= '0;
            equal_windows <= '0;
            difference    <= '0;
            locked        <= 1'b0;
            loss          <= 1'b0;
        end else begin
            edges_before <= edges_late;
            loss         <= 1'b0;
            if (!enable) begin
                timer         <= '0;
                window_base   <= edges;
                equal_windows <= '0;
                difference    <= '0;
                locked        <= 1'b0;
            end else if (hold) begin
                // reference lost, the restart follows
                timer         <= '0;
                window_base   <= edges;
                equal_windows <= '0;
            end else if (locked) begin
                difference <= 4'(difference_next);
                if (slipped) begin
                    locked      <= 1'b0;
                    loss        <= 1'b1;
                    difference  <= '0;
                    timer       <= '0;
                    window_base <= edges;
                end
            end else begin
                timer <= timer + 1'b1;
                if (window_end) begin
                    window_base <= edges;
                    if (!window_equal) begin
                        equal_windows <= '0;
                    end else if (equal_windows == 3'(LOCK_WINDOWS - 1)) begin
                        equal_windows <= '0;
                        locked        <= 1'b1;
                    end else begin
                        equal_windows <= equal_windows + 1'b1;
                    end
                end
            end
        end
    end

endmodule
