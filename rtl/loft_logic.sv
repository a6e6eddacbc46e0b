// ---------------------------------------------------------------------------
// loft_logic.sv: calibration, supervision and modulator top
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module loft_logic (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,

    input  logic [3:0]  bus_addr,
    input  logic [31:0] bus_wdata,
    input  logic        bus_write,
    input  logic        bus_read,
    output logic [31:0] bus_rdata,

    output logic [3:0]  p,
    output logic [3:0]  band,
    output logic [5:0]  cp_code,
    output logic [1:0]  preset_sel,
    output logic        preset_en,
    output logic        bias_en,
    output logic        cp_en,
    output logic        pfd_en,
    output logic        out_en,
    output logic        locked,
    output logic        ref_lost,
    output logic        cal_fail
);

    localparam logic [4:0] CALIBRATION_RATIO = 5'd16;

    // ======================================================================
    // Resets
    // ======================================================================
    logic ref_rst_n, div_rst_n;

    loft_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .sync_rst_n(ref_rst_n));
    loft_reset_sync div_reset (.clk(div_clk), .rst_n(rst_n), .sync_rst_n(div_rst_n));

    // ======================================================================
    // Registers
    // ======================================================================
    logic        enable, start, output_enable, stop_on_loss, auto_relock;
    logic [4:0]  n_int;
    logic [19:0] x;
    logic [24:0] n_word;
    logic        band_override, code_override;
    logic [3:0]  band_value, state;
    logic [5:0]  code_value, trim_code;
    logic        lock_flag, lock_loss, ref_event, monitor_fail;
    logic [11:0] count_lo, count_hi;
    logic [15:0] monitor_count;
    logic        fail_flag;

    assign n_word = {n_int, x};

    loft_registers registers (
        .clk           (ref_clk),
        .rst_n         (ref_rst_n),
        .bus_addr      (bus_addr),
        .bus_wdata     (bus_wdata),
        .bus_write     (bus_write),
        .bus_read      (bus_read),
        .bus_rdata     (bus_rdata),
        .enable        (enable),
        .start         (start),
        .output_enable (output_enable),
        .stop_on_loss  (stop_on_loss),
        .auto_relock   (auto_relock),
        .n_int         (n_int),
        .x             (x),
        .band_override (band_override),
        .band_value    (band_value),
        .code_override (code_override),
        .code_value    (code_value),
        .locked        (lock_flag),
        .lock_loss     (lock_loss),
        .ref_event     (ref_event),
        .cal_fail      (fail_flag),
        .monitor_fail  (monitor_fail),
        .state         (state),
        .band          (band),
        .cp_code       (cp_code),
        .count_lo      (count_lo),
        .count_hi      (count_hi),
        .monitor_count (monitor_count)
    );

    // ======================================================================
    // Divider edge count
    // ======================================================================
    logic [11:0] edges;

    loft_edge_count edge_count (
        .div_clk   (div_clk),
        .div_rst_n (div_rst_n),
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .edges     (edges)
    );

    // ======================================================================
    // Reference watchdog
    // ======================================================================
    logic loss_toggle, loss_seen, loss_before, ref_lost_sync;

    loft_watchdog watchdog (
        .ref_clk     (ref_clk),
        .ref_rst_n   (ref_rst_n),
        .div_clk     (div_clk),
        .div_rst_n   (div_rst_n),
        .locked      (lock_flag),
        .ref_lost    (ref_lost),
        .loss_toggle (loss_toggle)
    );

    loft_sync loss_sync  (.clk(ref_clk), .rst_n(ref_rst_n), .in(loss_toggle), .out(loss_seen));
    loft_sync level_sync (.clk(ref_clk), .rst_n(ref_rst_n), .in(ref_lost), .out(ref_lost_sync));

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            loss_before <= 1'b0;
        else
            loss_before <= loss_seen;
    end

    assign ref_event = loss_seen != loss_before;

    // ======================================================================
    // Sequencer and calibration
    // ======================================================================
    logic        search_begin, measured, neighbour_next, done_next;
    logic        reject, reject_faster, can_move_faster, can_move_slower, turned, target_above, step_back;
    logic        trim_start, trim_busy;
    logic [11:0] count;
    logic [3:0]  band_searched;
    logic        cp_request, pfd_request, modulator_en, loop_closed, monitor_armed, out_request;

    loft_sequencer sequencer (
        .clk             (ref_clk),
        .rst_n           (ref_rst_n),
        .enable          (enable),
        .start           (start),
        .output_enable   (output_enable),
        .auto_relock     (auto_relock),
        .band_override   (band_override),
        .n_word          (n_word),
        .edges           (edges),
        .search_begin    (search_begin),
        .measured        (measured),
        .count           (count),
        .neighbour_next  (neighbour_next),
        .done_next       (done_next),
        .reject          (reject),
        .reject_faster   (reject_faster),
        .can_move_faster (can_move_faster),
        .can_move_slower (can_move_slower),
        .turned          (turned),
        .target_above    (target_above),
        .step_back       (step_back),
        .trim_start      (trim_start),
        .trim_busy       (trim_busy),
        .count_lo        (count_lo),
        .count_hi        (count_hi),
        .locked          (lock_flag),
        .ref_event       (ref_event),
        .ref_lost        (ref_lost_sync),
        .state           (state),
        .bias_en         (bias_en),
        .preset_en       (preset_en),
        .preset_sel      (preset_sel),
        .cp_en           (cp_request),
        .pfd_request     (pfd_request),
        .modulator_en    (modulator_en),
        .loop_closed     (loop_closed),
        .monitor_armed   (monitor_armed),
        .out_request     (out_request),
        .cal_fail        (fail_flag)
    );

    loft_band_search band_search (
        .clk             (ref_clk),
        .rst_n           (ref_rst_n),
        .begin_search    (search_begin),
        .measured        (measured),
        .count           (count),
        .n_word          (n_word),
        .reject          (reject),
        .reject_faster   (reject_faster),
        .step_back       (step_back),
        .band            (band_searched),
        .neighbour_next  (neighbour_next),
        .done_next       (done_next),
        .can_move_faster (can_move_faster),
        .can_move_slower (can_move_slower),
        .turned          (turned),
        .target_above    (target_above)
    );

    loft_trim trim (
        .clk      (ref_clk),
        .rst_n    (ref_rst_n),
        .start    (trim_start),
        .n_word   (n_word),
        .count_lo (count_lo),
        .count_hi (count_hi),
        .code     (trim_code),
        .busy     (trim_busy)
    );

    assign band    = band_override ? band_value : band_searched;
    assign cp_code = code_override ? code_value : trim_code;

    // ======================================================================
    // Lock detector and monitor
    // ======================================================================
    // The monitor and the running difference of the lock detector see the
    // count two cycles late. After a short reference stop ref_lost can rise
    // up to a divider period after the reference is back, and its
    // synchroniser then trails the edges of the stop by one cycle. The delay
    // puts the hold ahead of those edges. The lock windows take the prompt
    // count and end on time.
    logic [11:0] edges_delayed, edges_late;
    logic        held, hold;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            edges_delayed <= '0;
            edges_late    <= '0;
            held          <= 1'b0;
        end else begin
            edges_delayed <= edges;
            edges_late    <= edges_delayed;
            if (!loop_closed)
                held <= 1'b0;
            else if (ref_lost_sync)
                held <= 1'b1;
        end
    end

    // from ref_lost until the restart opens the loop
    assign hold = ref_lost_sync || held;

    loft_lock_detect lock_detect (
        .clk        (ref_clk),
        .rst_n      (ref_rst_n),
        .enable     (loop_closed),
        .hold       (hold),
        .edges      (edges),
        .edges_late (edges_late),
        .locked     (lock_flag),
        .loss       (lock_loss)
    );

    loft_monitor monitor (
        .clk          (ref_clk),
        .rst_n        (ref_rst_n),
        .armed        (monitor_armed && !hold),
        .loss         (lock_loss),
        .edges        (edges_late),
        .window_count (monitor_count),
        .fail         (monitor_fail)
    );

    // ======================================================================
    // Modulator and ratio path
    // ======================================================================
    // Calibration counts run at the fixed ratio 16, modulator cleared.
    logic signed [3:0] y;

    loft_dsm modulator (
        .clk   (ref_clk),
        .rst_n (ref_rst_n),
        .en    (modulator_en),
        .x     (x),
        .y     (y)
    );

    loft_ratio retiming (
        .ref_clk   (ref_clk),
        .ref_rst_n (ref_rst_n),
        .div_clk   (div_clk),
        .div_rst_n (div_rst_n),
        .n_int     (modulator_en ? n_int : CALIBRATION_RATIO),
        .y         (y),
        .p         (p)
    );

    // ======================================================================
    // Enables
    // ======================================================================
    // ref_lost acts after the flops, because their clock is the signal that
    // has stopped. pfd_en is taken on the falling edge so that it never
    // rises in the same instant as a reference edge.
    logic pfd_fall;

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            pfd_fall <= 1'b0;
        else
            pfd_fall <= pfd_request;
    end

    assign cp_en    = cp_request && !ref_lost;
    assign pfd_en   = pfd_fall && !ref_lost;
    assign out_en   = out_request && !(stop_on_loss && ref_lost);
    assign locked   = lock_flag && !ref_lost;
    assign cal_fail = fail_flag;

endmodule
