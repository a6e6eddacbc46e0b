// ---------------------------------------------------------------------------
// loft_monitor.sv: divider-edge frequency monitor
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module loft_monitor (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        armed,
    input  logic        loss,
    input  logic [11:0] edges,
    output logic [15:0] window_count,
    output logic        fail
);

    localparam int WINDOW_CYCLES = 512;
    localparam int STEP_CYCLES   = 256;
    localparam int TOLERANCE     = 2;

    // ======================================================================
    // Step timer and marks
    // ======================================================================
    // A window spans the last two steps, so the edge count is taken from the
    // mark two steps back. The third mark serves the judgement at a loss of
    // lock.
    logic [$clog2(STEP_CYCLES)-1:0] timer;
    logic [11:0] mark_newer, mark_older, mark_oldest, count;
    logic [1:0]  armed_steps;
    logic        step_end;

    assign step_end = timer == STEP_CYCLES - 1;
    assign count    = edges - mark_older;

    // ======================================================================
    // Window evaluation
    // ======================================================================
    // A window is judged only when both of its steps ran armed.
    logic signed [12:0] error;
    logic               judged, wrong;

    assign error  = $signed({1'b0, count}) - $signed(13'(WINDOW_CYCLES));
    assign judged = armed && armed_steps >= 2'd2;
    assign wrong  = error >= TOLERANCE || error <= -TOLERANCE;

    // ======================================================================
    // Judgement at a loss of lock
    // ======================================================================
    // With automatic relock the loss opens the loop before the window that
    // holds a frequency error ends, so the edges since the oldest armed mark
    // are judged against the cycles since that mark. Once three steps ran
    // armed that mark lies 513 to 768 cycles back, which holds the whole
    // slip of a 0.5 % error (about 300 cycles from onset to loss).
    logic [11:0]        since;
    logic [9:0]         span;

    always_comb begin
        case (armed_steps)
            2'd3:    begin since = edges - mark_oldest; span = 10'(timer) + 10'd513; end
            2'd2:    begin since = edges - mark_older;  span = 10'(timer) + 10'd257; end
            default: begin since = edges - mark_newer;  span = 10'(timer) + 10'd1;   end
        endcase
    end

    // MONITOR then reads the slip referred to a whole window.
    logic signed [12:0] slip, referred;
    logic               slip_judged, slip_wrong;

    assign slip        = $signed({1'b0, since}) - $signed({3'b000, span});
    assign referred    = slip + $signed(13'(WINDOW_CYCLES));
    assign slip_judged = loss && armed && armed_steps != 2'd0;
    assign slip_wrong  = slip >= TOLERANCE || slip <= -TOLERANCE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer        <= '0;
            mark_newer   <= '0;
            mark_older   <= '0;
            mark_oldest  <= '0;
            armed_steps  <= '0;
            window_count <= '0;
            fail         <= 1'b0;
        end else begin
            timer <= timer + 1'b1;
            fail  <= slip_judged && slip_wrong;
            if (!armed)
                armed_steps <= '0;
            if (step_end) begin
                mark_newer   <= edges;
                mark_older   <= mark_newer;
                mark_oldest  <= mark_older;
                window_count <= 16'(count);
                if (judged && wrong)
                    fail <= 1'b1;
                if (armed && armed_steps != 2'd3)
                    armed_steps <= armed_steps + 1'b1;
            end
            if (slip_judged)
                window_count <= referred < 0 ? '0 : 16'(referred);
        end
    end

endmodule
