// ---------------------------------------------------------------------------
// loft_monitor.sv: divider-edge frequency monitor
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module loft_monitor (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        armed,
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
    // mark two steps back.
    logic [$clog2(STEP_CYCLES)-1:0] timer;
    logic [11:0] mark_newer, mark_older, count;
    logic [1:0]  armed_steps;
    logic        step_end;

    assign step_end = timer == STEP_CYCLES - 1;
    assign count    = edges - mark_older;

    // ======================================================================
    // Evaluation
    // ======================================================================
    // A window is judged only when both of its steps ran armed.
    logic signed [12:0] error;
    logic               judged, wrong;

    assign error  = $signed({1'b0, count}) - $signed(13'(WINDOW_CYCLES));
    assign judged = armed && armed_steps == 2'd2;
    assign wrong  = error >= TOLERANCE || error <= -TOLERANCE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer        <= '0;
            mark_newer   <= '0;
            mark_older   <= '0;
            armed_steps  <= '0;
            window_count <= '0;
            fail         <= 1'b0;
        end else begin
            timer <= timer + 1'b1;
            fail  <= 1'b0;
            if (!armed)
                armed_steps <= '0;
            if (step_end) begin
                mark_newer   <= edges;
                mark_older   <= mark_newer;
                window_count <= 16'(count);
                fail         <= judged && wrong;
                if (armed && armed_steps != 2'd2)
                    armed_steps <= armed_steps + 1'b1;
            end
        end
    end

endmodule
