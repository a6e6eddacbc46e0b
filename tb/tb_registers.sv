// ---------------------------------------------------------------------------
// tb_registers.sv: register map, sticky bits and overrides
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_registers;

    // ======================================================================
    // Device and ring
    // ======================================================================
    `include "tb_device.svh"

    always #4 ref_clk = ~ref_clk;

    // ======================================================================
    // Helpers
    // ======================================================================
    bit          reached;
    logic [31:0] value, held;
    int          searches;

    always @(posedge ref_clk)
        if (dut.state == host.SEARCH && dut.sequencer.measured)
            searches++;

    function automatic logic [31:0] freq(input int n_int, input int x);
        return {7'b0, 5'(n_int), 20'(x)};
    endfunction

    task automatic expect_read(input logic [3:0] address, input logic [31:0] expected, input string name);
        host.read(address, value);
        host.check(value === expected, name);
        if (value !== expected)
            $display("  read %h, expected %h", value, expected);
    endtask

    // one-cycle event pulse into the status register
    task automatic pulse(input int which);
        @(negedge ref_clk);
        case (which)
            1: force dut.registers.lock_loss    = 1'b1;
            2: force dut.registers.ref_event    = 1'b1;
            4: force dut.registers.monitor_fail = 1'b1;
        endcase
        @(negedge ref_clk);
        release dut.registers.lock_loss;
        release dut.registers.ref_event;
        release dut.registers.monitor_fail;
    endtask

    initial begin
        #1 rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);

        // reset values
        expect_read(host.CTRL,    32'h0000_0000, "CTRL resets to 0");
        expect_read(host.FREQ,    freq(24, 0),   "FREQ resets to N = 24");
        expect_read(host.STATUS,  32'h0000_0000, "STATUS resets to 0");
        expect_read(host.CAL,     32'h0000_0000, "CAL resets to 0");
        expect_read(host.MONITOR, 32'h0000_0000, "MONITOR resets to 0");
        expect_read(4'h5,         32'h0000_0000, "unmapped address 0x5 reads 0");
        expect_read(4'hf,         32'h0000_0000, "unmapped address 0xf reads 0");

        // read data is registered and held
        host.read(host.FREQ, held);
        repeat (5) @(posedge ref_clk);
        host.check(bus_rdata === held, "read data held without bus_read");

        // control and frequency
        host.write(host.CTRL, 32'h0000_001e);
        expect_read(host.CTRL, 32'h0000_001c, "CTRL bits read back, start reads 0");
        repeat (3) @(posedge ref_clk);
        host.check(dut.state == host.IDLE && !bias_en, "start without enable does nothing");
        host.write(host.FREQ, freq(22, 20'habcde));
        expect_read(host.FREQ, freq(22, 20'habcde), "FREQ reads back");
        host.write(host.FREQ, freq(16, 5));
        expect_read(host.FREQ, freq(19, 5), "N_int 16 clamps to 19");
        host.write(host.FREQ, freq(31, 7));
        expect_read(host.FREQ, freq(25, 7), "N_int 31 clamps to 25");
        host.write(host.FREQ, 32'hffff_ffff);
        expect_read(host.FREQ, freq(25, 20'hfffff), "upper bits of FREQ ignored");

        // sticky bits, each cleared by its own write of 1
        pulse(1);
        pulse(2);
        pulse(4);
        expect_read(host.STATUS, 32'h0000_0016, "three sticky bits set");
        host.write(host.STATUS, 32'h0000_0000);
        expect_read(host.STATUS, 32'h0000_0016, "a write of 0 clears nothing");
        host.write(host.STATUS, 32'h0000_0002);
        expect_read(host.STATUS, 32'h0000_0014, "loss of lock clears alone");
        host.write(host.STATUS, 32'h0000_0004);
        expect_read(host.STATUS, 32'h0000_0010, "reference loss clears alone");
        host.write(host.STATUS, 32'h0000_0010);
        expect_read(host.STATUS, 32'h0000_0000, "monitor failure clears alone");

        // an event in the cycle of the clear wins
        fork
            host.write(host.STATUS, 32'h0000_0002);
            begin
                @(negedge ref_clk);
                force dut.registers.lock_loss = 1'b1;
                @(negedge ref_clk);
                release dut.registers.lock_loss;
            end
        join
        expect_read(host.STATUS, 32'h0000_0002, "loss of lock set in the cycle of its clear stays");
        host.write(host.STATUS, 32'h0000_0002);

        // both overrides
        ring.lock_ratio = 24.0 + 314573 / 1048576.0;
        host.set_ratio(24, 314573);
        host.write(host.CAL, 32'hc000_0145);
        host.check(band == 4'd5 && cp_code == 6'd20, "overrides drive band and code at once");
        searches = 0;
        host.write(host.CTRL, 32'h0000_0007);
        host.await(host.PRESET_LO, 400, reached);
        host.check(reached && searches == 0 && band == 4'd5, "band override skips the search");
        host.await(host.LOCKED, 3000, reached);
        host.read(host.CAL, value);
        host.check(reached && band == 4'd5 && cp_code == 6'd20 && value[3:0] == 4'd5
                   && value[9:4] == 6'd20 && value[31:30] == 2'b11
                   && value[25:16] == 10'(dut.count_hi - dut.count_lo) && value[25:16] > 10'd20,
                   "overrides kept through trim and lock, gain count reported");

        // pump code override alone
        host.write(host.CAL, 32'h8000_0100);
        host.write(host.CTRL, 32'h0000_0007);
        host.await(host.BIAS, 8, reached);
        host.await(host.LOCKED, 3000, reached);
        host.check(reached && band == 4'd7 && cp_code == 6'd16 && searches == 4,
                   "code override alone: band searched, code kept");

        // band override alone
        host.write(host.CAL, 32'h4000_0006);
        host.write(host.CTRL, 32'h0000_0007);
        host.await(host.BIAS, 8, reached);
        host.await(host.LOCKED, 3000, reached);
        host.check(reached && band == 4'd6 && cp_code == dut.trim_code && cp_code != 6'd16,
                   "band override alone: band kept, code trimmed");

        // no override
        host.write(host.CAL, 32'h0000_0000);
        host.write(host.CTRL, 32'h0000_0007);
        host.await(host.BIAS, 8, reached);
        host.await(host.LOCKED, 3000, reached);
        host.read(host.CAL, value);
        host.check(reached && band == 4'd7 && value[31:30] == 2'b00 && value[3:0] == 4'd7
                   && value[9:4] == cp_code, "no override: searched band and trimmed code");
        host.read(host.STATUS, value);
        host.check(value[11:8] == host.LOCKED && value[0], "STATUS state field reads the sequencer");

        host.report();
        $finish;
    end

    initial begin
        #1_000_000;
        host.check(1'b0, "tb_registers ends within its time limit");
        host.report();
        $finish;
    end

endmodule
