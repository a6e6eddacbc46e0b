// ---------------------------------------------------------------------------
// loft_tb.sv: loft_logic with its outputs packed for the loop model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// One read of pins gives every control and status output, so the model
// reads the logic once per event.
module loft_tb (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic [3:0]  bus_addr,
    input  logic [31:0] bus_wdata,
    input  logic        bus_write,
    input  logic        bus_read,
    output logic [31:0] bus_rdata,
    output logic [35:0] pins
);

    logic [3:0] p, band;
    logic [5:0] cp_code;
    logic [1:0] preset_sel;
    logic       preset_en, bias_en, cp_en, pfd_en, out_en, locked, ref_lost, cal_fail;

    loft_logic dut (
        .ref_clk    (ref_clk),
        .div_clk    (div_clk),
        .rst_n      (rst_n),
        .bus_addr   (bus_addr),
        .bus_wdata  (bus_wdata),
        .bus_write  (bus_write),
        .bus_read   (bus_read),
        .bus_rdata  (bus_rdata),
        .p          (p),
        .band       (band),
        .cp_code    (cp_code),
        .preset_sel (preset_sel),
        .preset_en  (preset_en),
        .bias_en    (bias_en),
        .cp_en      (cp_en),
        .pfd_en     (pfd_en),
        .out_en     (out_en),
        .locked     (locked),
        .ref_lost   (ref_lost),
        .cal_fail   (cal_fail)
    );

    // bits 35:24 are the STATUS read data, state and flags
    assign pins = {bus_rdata[11:0], cal_fail, ref_lost, locked, out_en, pfd_en, cp_en, bias_en,
                   preset_en, preset_sel, cp_code, band, p};

endmodule
