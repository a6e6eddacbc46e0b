// ---------------------------------------------------------------------------
// loop_check.sv: modulator and ratio path of the transistor run
// ---------------------------------------------------------------------------
`timescale 1ps / 1fs

// Both clocks come in from SPICE through adc_bridges. The ratio bits are the
// only outputs and change only on div_clk, so d_cosim never sends a clock.
module loop_check #(
    parameter int N_INT = 24,
    parameter int X     = 314573,
    parameter     LOG   = "loop_check_logic.log"
) (
    input  wire ref_clk,
    input  wire div_clk,
    output wire p3,
    output wire p2,
    output wire p1,
    output wire p0
);

    // ======================================================================
    // Reset
    // ======================================================================
    // Driven from x to 0 at time zero so that the modulator sees a reset edge
    logic rst_n;
    initial begin
        rst_n = 1'b0;
        #10 rst_n = 1'b1;
    end

    // ======================================================================
    // Modulator and ratio retiming
    // ======================================================================
    logic signed [3:0] y;
    logic        [3:0] p;

    loft_dsm modulator (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .en    (1'b1),
        .x     (20'(X)),
        .y     (y)
    );

    // The ratio registers have no reset here. They start at the modulator's
    // first ratio (N_INT, since y resets to 0), as they would in lock, so the
    // first div_clk edge loads a ratio of the sequence and not 16.
    loft_ratio retiming (
        .ref_clk   (ref_clk),
        .ref_rst_n (1'b1),
        .div_clk   (div_clk),
        .div_rst_n (1'b1),
        .n_int     (5'(N_INT)),
        .y         (y),
        .p         (p)
    );

    localparam logic [3:0] FIRST = 4'(N_INT - 16);

    initial begin
        force retiming.ratio_fall = FIRST;
        force retiming.p          = FIRST;
        #1;
        release retiming.ratio_fall;
        release retiming.p;
    end

    assign {p3, p2, p1, p0} = p;

    // ======================================================================
    // Log of every divider edge and the ratio loaded there
    // ======================================================================
    int log_file;
    initial begin
        log_file = $fopen(LOG, "w");
        $fwrite(log_file, "first %0d\n", 16 + FIRST);
    end

    // The chain counts a ratio in the period after the edge that loads it, so
    // each edge logs the ratio in force for the period it starts (p before the
    // load) and the ratio loaded there.
    always @(posedge div_clk) begin : log_div
        int in_force;
        in_force = 16 + p;
        #1 $fwrite(log_file, "div %.3f %0d %0d\n", $realtime, in_force, 16 + p);
        $fflush(log_file);
    end

    always @(posedge ref_clk) begin
        $fwrite(log_file, "ref %.3f\n", $realtime);
        $fflush(log_file);
    end

endmodule
