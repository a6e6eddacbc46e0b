// ---------------------------------------------------------------------------
// tb_host.sv: register bus driver and check counters for the logic benches
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_host (
    input  logic        ref_clk,
    output logic [3:0]  bus_addr,
    output logic [31:0] bus_wdata,
    output logic        bus_write,
    output logic        bus_read,
    input  logic [31:0] bus_rdata,
    input  logic [3:0]  state
);

    localparam logic [3:0] CTRL    = 4'h0;
    localparam logic [3:0] FREQ    = 4'h1;
    localparam logic [3:0] STATUS  = 4'h2;
    localparam logic [3:0] CAL     = 4'h3;
    localparam logic [3:0] MONITOR = 4'h4;

    initial begin
        bus_addr  = '0;
        bus_wdata = '0;
        bus_write = 1'b0;
        bus_read  = 1'b0;
    end

    // ======================================================================
    // Bus cycles
    // ======================================================================
    task automatic write(input logic [3:0] address, input logic [31:0] data);
        @(negedge ref_clk);
        bus_addr  = address;
        bus_wdata = data;
        bus_write = 1'b1;
        @(negedge ref_clk);
        bus_write = 1'b0;
    endtask

    task automatic read(input logic [3:0] address, output logic [31:0] data);
        @(negedge ref_clk);
        bus_addr = address;
        bus_read = 1'b1;
        @(negedge ref_clk);
        bus_read = 1'b0;
        data     = bus_rdata;
    endtask

    // N = N_int + X / 2^20
    task automatic set_ratio(input int n_int, input int x);
        write(FREQ, {7'b0, 5'(n_int), 20'(x)});
    endtask

    // ======================================================================
    // Sequencer states
    // ======================================================================
    localparam logic [3:0] IDLE      = 4'd0;
    localparam logic [3:0] BIAS      = 4'd1;
    localparam logic [3:0] SEARCH    = 4'd2;
    localparam logic [3:0] NEIGHBOUR = 4'd3;
    localparam logic [3:0] PRESET_LO = 4'd4;
    localparam logic [3:0] GAIN_LO   = 4'd5;
    localparam logic [3:0] PRESET_HI = 4'd6;
    localparam logic [3:0] GAIN_HI   = 4'd7;
    localparam logic [3:0] TRIM      = 4'd8;
    localparam logic [3:0] CLOSE     = 4'd9;
    localparam logic [3:0] LOCK_WAIT = 4'd10;
    localparam logic [3:0] LOCKED    = 4'd11;
    localparam logic [3:0] FAIL      = 4'd12;
    localparam logic [3:0] RESTART   = 4'd13;

    // Waits are bounded so that a state never reached gives a failed check,
    // not a hung run.
    task automatic await(input logic [3:0] target, input int limit, output bit reached);
        int cycles;
        cycles  = 0;
        reached = state == target;
        while (!reached && cycles < limit) begin
            @(posedge ref_clk);
            #0.1;
            cycles++;
            reached = state == target;
        end
    endtask

    // ======================================================================
    // Checks
    // ======================================================================
    int checks   = 0;
    int failures = 0;

    task automatic check(input bit ok, input string name);
        checks++;
        if (ok) begin
            $display("PASS %s", name);
        end else begin
            failures++;
            $display("FAIL %s", name);
        end
    endtask

    task automatic report();
        $display("RESULT checks=%0d failures=%0d", checks, failures);
    endtask

endmodule
