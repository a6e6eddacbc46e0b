// ---------------------------------------------------------------------------
// loft_registers.sv: control and status register block
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module loft_registers (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [3:0]  bus_addr,
    input  logic [31:0] bus_wdata,
    input  logic        bus_write,
    input  logic        bus_read,
    output logic [31:0] bus_rdata,

    output logic        enable,
    output logic        start,
    output logic        output_enable,
    output logic        stop_on_loss,
    output logic        auto_relock,
    output logic [4:0]  n_int,
    output logic [19:0] x,
    output logic        band_override,
    output logic [3:0]  band_value,
    output logic        code_override,
    output logic [5:0]  code_value,

    input  logic        locked,
    input  logic        lock_loss,
    input  logic        ref_event,
    input  logic        cal_fail,
    input  logic        monitor_fail,
    input  logic [3:0]  state,
    input  logic [3:0]  band,
    input  logic [5:0]  cp_code,
    input  logic [11:0] count_lo,
    input  logic [11:0] count_hi,
    input  logic [15:0] monitor_count
);

    localparam logic [3:0] ADDRESS_CTRL    = 4'h0;
    localparam logic [3:0] ADDRESS_FREQ    = 4'h1;
    localparam logic [3:0] ADDRESS_STATUS  = 4'h2;
    localparam logic [3:0] ADDRESS_CAL     = 4'h3;
    localparam logic [3:0] ADDRESS_MONITOR = 4'h4;

    localparam logic [4:0] N_INT_MIN   = 5'd19;
    localparam logic [4:0] N_INT_MAX   = 5'd25;
    localparam logic [4:0] N_INT_RESET = 5'd24;

    // ======================================================================
    // Writes
    // ======================================================================
    logic        write_ctrl, write_freq, write_status, write_cal;
    logic        loss_sticky, ref_sticky, monitor_sticky;
    logic [4:0]  n_int_written;

    assign write_ctrl    = bus_write && bus_addr == ADDRESS_CTRL;
    assign write_freq    = bus_write && bus_addr == ADDRESS_FREQ;
    assign write_status  = bus_write && bus_addr == ADDRESS_STATUS;
    assign write_cal     = bus_write && bus_addr == ADDRESS_CAL;
    assign n_int_written = bus_wdata[24:20];

    // N_int outside 19 to 25 is clamped, because the modulator adds up to
    // +4 and the divider stops at 31.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable         <= 1'b0;
            start          <= 1'b0;
            output_enable  <= 1'b0;
            stop_on_loss   <= 1'b0;
            auto_relock    <= 1'b0;
            n_int          <= N_INT_RESET;
            x              <= '0;
            band_override  <= 1'b0;
            band_value     <= '0;
            code_override  <= 1'b0;
            code_value     <= '0;
            loss_sticky    <= 1'b0;
            ref_sticky     <= 1'b0;
            monitor_sticky <= 1'b0;
        end else begin
            start <= write_ctrl && bus_wdata[1];
            if (write_ctrl) begin
                enable        <= bus_wdata[0];
                output_enable <= bus_wdata[2];
                stop_on_loss  <= bus_wdata[3];
                auto_relock   <= bus_wdata[4];
            end
            if (write_freq) begin
                x <= bus_wdata[19:0];
                if (n_int_written < N_INT_MIN)
                    n_int <= N_INT_MIN;
                else if (n_int_written > N_INT_MAX)
                    n_int <= N_INT_MAX;
                else
                    n_int <= n_int_written;
            end
            if (write_cal) begin
                band_value    <= bus_wdata[3:0];
                code_value    <= bus_wdata[9:4];
                band_override <= bus_wdata[30];
                code_override <= bus_wdata[31];
            end

            // sticky status, a new event wins over a clear
            if (lock_loss)
                loss_sticky <= 1'b1;
            else if (write_status && bus_wdata[1])
                loss_sticky <= 1'b0;
            if (ref_event)
                ref_sticky <= 1'b1;
            else if (write_status && bus_wdata[2])
                ref_sticky <= 1'b0;
            if (monitor_fail)
                monitor_sticky <= 1'b1;
            else if (write_status && bus_wdata[4])
                monitor_sticky <= 1'b0;
        end
    end

    // ======================================================================
    // Reads
    // ======================================================================
    logic [11:0] spread;
    logic [9:0]  gain_count;

    assign spread     = count_hi - count_lo;
    assign gain_count = count_hi < count_lo ? 10'd0 : spread > 12'd1023 ? 10'd1023 : spread[9:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bus_rdata <= '0;
        end else if (bus_read) begin
            case (bus_addr)
                ADDRESS_CTRL:    bus_rdata <= {27'b0, auto_relock, stop_on_loss, output_enable, 1'b0, enable};
                ADDRESS_FREQ:    bus_rdata <= {7'b0, n_int, x};
                ADDRESS_STATUS:  bus_rdata <= {20'b0, state, 3'b0, monitor_sticky, cal_fail,
                                               ref_sticky, loss_sticky, locked};
                ADDRESS_CAL:     bus_rdata <= {code_override, band_override, 4'b0, gain_count,
                                               6'b0, cp_code, band};
                ADDRESS_MONITOR: bus_rdata <= {16'b0, monitor_count};
                default:         bus_rdata <= '0;
            endcase
        end
    end

endmodule
