// ---------------------------------------------------------------------------
// tb_ring.sv: behavioural ring, divider and ideal loop for the logic benches
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_ring (
    input  logic       ref_clk,
    input  logic [3:0] band,
    input  logic [1:0] preset_sel,
    input  logic       preset_en,
    input  logic       bias_en,
    input  logic       cp_en,
    input  logic       pfd_en,
    input  logic [3:0] p,
    output logic       div_clk
);

    // ======================================================================
    // Band plan and tuning
    // ======================================================================
    // By default band b runs at 4.0 - 0.14 b GHz at vmid, and its fine
    // tuning is 7 % of that frequency per volt.
    localparam real VDD33    = 3.3;
    localparam real PULSE_NS = 0.8;
    localparam real REF_GHZ  = 0.125;

    // set by the testbench
    real middle_ghz    [16];
    real gain_per_volt [16];
    real lock_ratio = 24.0;
    real offset     = 0.0;
    real phase_ns   = 0.3;
    bit  dead       = 1'b0;
    bit  drop       = 1'b0;

    real vctrl      = 0.47 * VDD33;
    real frequency  = 4.0;
    bit  closed, aligned;

    function automatic void plan(input real top, input real step, input real gain);
        for (int b = 0; b < 16; b++) begin
            middle_ghz[b]    = top - b * step;
            gain_per_volt[b] = gain;
        end
    endfunction

    initial
        plan(4.0, 0.14, 0.07);

    function automatic real tap(input logic [1:0] select);
        case (select)
            2'd0:    return 0.30 * VDD33;
            2'd2:    return 0.64 * VDD33;
            default: return 0.47 * VDD33;
        endcase
    endfunction

    function automatic real band_ghz(input int code, input real voltage);
        return middle_ghz[code] * (1.0 + gain_per_volt[code] * (voltage - 0.47 * VDD33));
    endfunction

    // ======================================================================
    // Ideal loop
    // ======================================================================
    // With the pump on and the preset off the ring runs at lock_ratio f_ref
    // (times 1 + offset) at once; otherwise it holds its last frequency, as
    // in holdover.
    assign closed = cp_en === 1'b1 && preset_en !== 1'b1;

    always @(*) begin
        if (preset_en === 1'b1) begin
            vctrl     = tap(preset_sel);
            frequency = band_ghz(band, vctrl);
        end else if (closed) begin
            frequency = lock_ratio * REF_GHZ * (1.0 + offset);
        end
    end

    always @(posedge closed)
        aligned = 1'b0;

    // ======================================================================
    // Divider
    // ======================================================================
    // Edge times are kept as real numbers so that rounding to the time step
    // never accumulates. At loop closure the first edge is placed phase_ns
    // after a reference edge.
    real next_edge;

    initial begin
        div_clk   = 1'b0;
        aligned   = 1'b1;
        next_edge = -1.0;
        forever begin
            if (bias_en !== 1'b1 || dead) begin
                #1;
                next_edge = -1.0;
            end else begin
                if (closed && !aligned) begin
                    @(posedge ref_clk);
                    next_edge = $realtime + phase_ns;
                    aligned   = 1'b1;
                end else if (next_edge < $realtime) begin
                    next_edge = $realtime + 16.0 / frequency;
                end
                #(next_edge - $realtime);
                // a dropped edge shifts the phase by one divider period
                if (drop) begin
                    drop = 1'b0;
                end else begin
                    div_clk = 1'b1;
                    #(PULSE_NS);
                    div_clk = 1'b0;
                end
                next_edge = next_edge + (16.0 + p) / frequency;
            end
        end
    end

endmodule
