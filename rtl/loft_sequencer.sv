// ---------------------------------------------------------------------------
// loft_sequencer.sv: start-up and calibration sequencer
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module loft_sequencer (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        enable,
    input  logic        start,
    input  logic        output_enable,
    input  logic        auto_relock,
    input  logic        band_override,
    input  logic [24:0] n_word,
    input  logic [11:0] edges,

    output logic        search_begin,
    output logic        measured,
    output logic [11:0] count,
    input  logic        neighbour_next,
    input  logic        done_next,
    output logic        reject,
    output logic        reject_faster,
    input  logic        can_move_faster,
    input  logic        can_move_slower,
    input  logic        turned,
    input  logic        target_above,
    output logic        step_back,

    output logic        trim_start,
    input  logic        trim_busy,
    output logic [11:0] count_lo,
    output logic [11:0] count_hi,

    input  logic        locked,
    input  logic        ref_event,
    input  logic        ref_lost,

    output logic [3:0]  state,
    output logic        bias_en,
    output logic        preset_en,
    output logic [1:0]  preset_sel,
    output logic        cp_en,
    output logic        pfd_request,
    output logic        modulator_en,
    output logic        loop_closed,
    output logic        monitor_armed,
    output logic        out_request,
    output logic        cal_fail
);

    localparam int BIAS_CYCLES   = 256;
    localparam int SETTLE_CYCLES = 4;
    localparam int SEARCH_CYCLES = 64;
    localparam int PRESET_CYCLES = 94;
    localparam int GAIN_CYCLES   = 384;
    localparam int CLOSE_CYCLES  = 4;
    localparam int COUNT_RATIO   = 16;
    localparam int FRACTION      = 20;

    localparam logic [1:0] PRESET_LOW    = 2'd0;
    localparam logic [1:0] PRESET_MIDDLE = 2'd1;
    localparam logic [1:0] PRESET_HIGH   = 2'd2;

    // ======================================================================
    // States
    // ======================================================================
    // The encoding is the STATUS state field and must stay fixed.
    typedef enum logic [3:0] {
        IDLE      = 4'd0,
        BIAS      = 4'd1,
        SEARCH    = 4'd2,
        NEIGHBOUR = 4'd3,
        PRESET_LO = 4'd4,
        GAIN_LO   = 4'd5,
        PRESET_HI = 4'd6,
        GAIN_HI   = 4'd7,
        TRIM      = 4'd8,
        CLOSE     = 4'd9,
        LOCK_WAIT = 4'd10,
        LOCKED    = 4'd11,
        FAIL      = 4'd12,
        RESTART   = 4'd13
    } state_t;

    state_t      current, next;
    logic [8:0]  timer;
    logic        restart_timer;
    logic [11:0] base;

    assign state = current;

    // ======================================================================
    // Count windows
    // ======================================================================
    // Each window opens on a reference edge with a snapshot of the edge
    // count, so every count is off by at most one edge. A band step waits
    // SETTLE_CYCLES first, which covers the sampling pipeline of the count.
    logic searching, gaining, window_open, window_end;

    assign searching   = current == SEARCH || current == NEIGHBOUR;
    assign gaining     = current == GAIN_LO || current == GAIN_HI;
    assign window_open = (searching && timer == 9'(SETTLE_CYCLES - 1))
                      || ((current == PRESET_LO || current == PRESET_HI) && timer == 9'(PRESET_CYCLES - 1));
    assign window_end  = (searching && timer == 9'(SETTLE_CYCLES + SEARCH_CYCLES - 1))
                      || (gaining && timer == 9'(GAIN_CYCLES - 1));
    assign count       = edges - base;
    assign measured    = searching && window_end;

    // ======================================================================
    // Gain range against 24 N
    // ======================================================================
    // 384 cycles at ratio 16 hold 24 N divider edges at the target, compared
    // in units of 2^-20 edges. A band's two taps are measured with the one
    // on the target's side first (vhi when the target lies above the band's
    // vmid count or the band was reached by a move to a slower band). When
    // that tap alone puts the target outside the band, and the rejection
    // does not point back to the band measured before, the band is rejected
    // at once and its other tap is not measured.
    logic [32:0] target, scaled_lo, scaled_hi, scaled_now;
    logic [11:0] lo_now, hi_now;
    logic        second, completing, partial, partial_hi;
    logic        tap_end, first_reject, early_reject, in_range;

    assign target        = 33'(n_word) * 33'(GAIN_CYCLES / COUNT_RATIO);
    assign lo_now        = current == GAIN_LO ? count : count_lo;
    assign hi_now        = current == GAIN_HI ? count : count_hi;
    assign scaled_lo     = 33'(lo_now) << FRACTION;
    assign scaled_hi     = 33'(hi_now) << FRACTION;
    assign scaled_now    = 33'(count) << FRACTION;
    assign tap_end       = gaining && window_end;
    assign in_range      = hi_now > lo_now && scaled_lo <= target && target <= scaled_hi;
    assign first_reject  = current == GAIN_HI ? target > scaled_now : scaled_now > target;
    assign early_reject  = tap_end && !second && !completing && !band_override && first_reject && !turned;
    assign reject        = early_reject
                        || (tap_end && second && !completing && !band_override && !in_range);
    assign reject_faster = second ? target > scaled_hi : current == GAIN_HI;

    // ======================================================================
    // Gain windows extended to the usable range
    // ======================================================================
    // The taps span 0.34 vdd33, and the usable range reaches 1/8 of that
    // below vlo and 3/16 above vhi at the low supply. Where the gain windows
    // of two adjacent bands part, a search turns back after the second
    // rejection, and the band of the two whose window, so extended, holds the
    // target with the smaller share of its extension used is kept with its
    // own counts. Excursions and extensions are in 1/16 of an edge.
    logic [11:0] previous_lo, previous_hi;
    logic [11:0] spread_now, spread_before;
    logic [17:0] excess_now, excess_before, limit_now, limit_before;
    logic        fits_now, fits_before, keep_before, settles;

    function automatic logic [17:0] excess(input logic [32:0] target_value, input logic [11:0] bound,
                                           input logic above);
        logic [33:0] gap;
        gap = above ? {1'b0, target_value} - ({22'b0, bound} << FRACTION)
                    : ({22'b0, bound} << FRACTION) - {1'b0, target_value};
        return gap[33] ? '0 : gap[33:16];
    endfunction

    function automatic logic [17:0] extension(input logic [11:0] spread, input logic above);
        return above ? 18'(spread) * 18'd3 : 18'(spread) << 1;
    endfunction

    // A band rejected at its first tap has only the tap on the target's
    // side, which is the one the comparison reads; its spread is taken as
    // that of its neighbour, and its other tap is measured if it is kept.
    assign spread_now    = hi_now - lo_now;
    assign spread_before = partial ? spread_now : previous_hi - previous_lo;
    assign excess_now    = excess(target, reject_faster ? hi_now : lo_now, reject_faster);
    assign excess_before = excess(target, reject_faster ? previous_lo : previous_hi, !reject_faster);
    assign limit_now     = extension(spread_now, reject_faster);
    assign limit_before  = extension(spread_before, !reject_faster);
    assign fits_now      = hi_now > lo_now && excess_now <= limit_now;
    assign fits_before   = (partial || previous_hi > previous_lo) && excess_before <= limit_before;

    // Shares of the extension compared as excess over 3 or 2, since the
    // spreads of neighbouring bands differ by a band step only
    assign keep_before   = fits_before && (!fits_now
                           || (reject_faster ? 22'(excess_before) * 22'd3 < 22'(excess_now) * 22'd2
                                             : 22'(excess_before) * 22'd2 < 22'(excess_now) * 22'd3));
    assign settles       = reject && second && turned && (fits_now || fits_before);
    assign step_back     = settles && keep_before;

    // ======================================================================
    // Next state
    // ======================================================================
    state_t first_step, first_preset, other_preset, move_preset, missing_preset;

    // the other tap of this band; the tap on the target's side of the band
    // a rejection moves to; the tap that a band kept on a turn lacks
    always_comb begin
        other_preset   = PRESET_LO;
        move_preset    = PRESET_HI;
        missing_preset = PRESET_HI;
        if (current == GAIN_LO)
            other_preset = PRESET_HI;
        if (reject_faster)
            move_preset = PRESET_LO;
        if (partial_hi)
            missing_preset = PRESET_LO;
    end

    always_comb begin
        if (band_override)
            first_step = PRESET_LO;
        else
            first_step = SEARCH;
    end

    // the search's band starts at the tap on the target's side
    always_comb begin
        if (target_above)
            first_preset = PRESET_HI;
        else
            first_preset = PRESET_LO;
    end

    always_comb begin
        next          = current;
        restart_timer = 1'b0;
        case (current)
            IDLE:      ;
            BIAS:      if (timer == 9'(BIAS_CYCLES - 1)) next = first_step;
            SEARCH:    if (done_next) next = first_preset;
                       else if (neighbour_next) next = NEIGHBOUR;
                       else if (window_end) restart_timer = 1'b1;
            NEIGHBOUR: if (window_end) next = first_preset;
            PRESET_LO: if (timer == 9'(PRESET_CYCLES - 1)) next = GAIN_LO;
            PRESET_HI: if (timer == 9'(PRESET_CYCLES - 1)) next = GAIN_HI;
            GAIN_LO, GAIN_HI:
                       if (window_end) begin
                           if (completing)
                               next = TRIM;
                           else if (!second && !early_reject)
                               next = other_preset;
                           else if (!reject)
                               next = TRIM;
                           else if (reject_faster ? can_move_faster : can_move_slower)
                               next = move_preset;
                           else if (settles && keep_before && partial)
                               next = missing_preset;
                           else if (settles)
                               next = TRIM;
                           else
                               next = FAIL;
                       end
            TRIM:      if (timer >= 9'(PRESET_CYCLES - 1) && !trim_busy && !trim_start) next = CLOSE;
            CLOSE:     if (timer == 9'(CLOSE_CYCLES - 1)) next = LOCK_WAIT;
            LOCK_WAIT: if (locked) next = LOCKED;
            LOCKED:    if (!locked && auto_relock) next = RESTART;
                       else if (!locked) next = LOCK_WAIT;
            FAIL:      ;
            RESTART:   if (!ref_lost && timer >= 9'(PRESET_CYCLES - 1)) next = first_step;
            default:   next = IDLE;
        endcase

        // A stopped reference restarts the calibration once it is back. The
        // restart presets the filter to vmid first, because it was left at
        // the lock voltage. A loss during the bias wait restarts the wait.
        if (ref_event && current == BIAS)
            restart_timer = 1'b1;
        else if (ref_event && current != IDLE && current != FAIL)
            next = RESTART;
        if (start)
            next = BIAS;
        if (!enable)
            next = IDLE;
    end

    assign search_begin = next == SEARCH && current != SEARCH;
    assign trim_start   = current == TRIM && timer == '0;

    // ======================================================================
    // State, timer and counts
    // ======================================================================
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current  <= IDLE;
            timer    <= '0;
            base     <= '0;
            count_lo    <= '0;
            count_hi    <= '0;
            previous_lo <= '0;
            previous_hi <= '0;
        end else begin
            current <= next;
            timer   <= (next != current || restart_timer) ? '0 : timer + 1'b1;
            if (window_open)
                base <= edges;
            if (step_back) begin
                // the band kept on a turn: its known taps, the other one
                // measured next when it was rejected at its first tap
                if (!partial || !partial_hi)
                    count_lo <= previous_lo;
                if (!partial || partial_hi)
                    count_hi <= previous_hi;
            end else if (current == GAIN_LO && window_end) begin
                count_lo <= count;
            end else if (current == GAIN_HI && window_end) begin
                count_hi <= count;
            end
            if (reject) begin
                previous_lo <= lo_now;
                previous_hi <= hi_now;
                partial     <= !second;
                partial_hi  <= current == GAIN_HI;
            end

            // which tap of a band is measured, and whether it is the second
            // (a restart with band override returns to the gain measurement
            // without a search)
            if (search_begin || next == BIAS || next == IDLE || next == RESTART) begin
                second     <= 1'b0;
                completing <= 1'b0;
                partial    <= 1'b0;
            end else if (tap_end) begin
                second     <= !second && !early_reject && !completing;
                completing <= step_back && partial;
            end
        end
    end

    // ======================================================================
    // Outputs, registered from the next state
    // ======================================================================
    logic closing, closed;

    assign closing = next == CLOSE || next == LOCK_WAIT || next == LOCKED;
    assign closed  = next == LOCK_WAIT || next == LOCKED;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en       <= 1'b0;
            preset_en     <= 1'b0;
            preset_sel    <= PRESET_MIDDLE;
            cp_en         <= 1'b0;
            pfd_request   <= 1'b0;
            modulator_en  <= 1'b0;
            loop_closed   <= 1'b0;
            monitor_armed <= 1'b0;
            out_request   <= 1'b0;
            cal_fail      <= 1'b0;
        end else begin
            bias_en      <= next != IDLE;
            preset_en    <= next != IDLE && !closing;
            cp_en        <= closing;
            pfd_request  <= closed;
            modulator_en <= closing;
            loop_closed  <= closed;
            out_request  <= output_enable && next == LOCKED;
            cal_fail     <= next == FAIL;

            case (next)
                PRESET_LO, GAIN_LO: preset_sel <= PRESET_LOW;
                PRESET_HI, GAIN_HI: preset_sel <= PRESET_HIGH;
                default:            preset_sel <= PRESET_MIDDLE;
            endcase

            // the monitor arms at the first lock after closure
            if (!closed)
                monitor_armed <= 1'b0;
            else if (next == LOCKED)
                monitor_armed <= 1'b1;
        end
    end

endmodule
