// ---------------------------------------------------------------------------
// tb_device.svh: loft_logic with its ring and bus host
// ---------------------------------------------------------------------------
logic        ref_clk = 1'b0;
logic        rst_n   = 1'b1;
logic        div_clk;
logic [3:0]  bus_addr, p, band;
logic [31:0] bus_wdata, bus_rdata;
logic        bus_write, bus_read;
logic [5:0]  cp_code;
logic [1:0]  preset_sel;
logic        preset_en, bias_en, cp_en, pfd_en, out_en, locked, ref_lost, cal_fail;

loft_logic dut  (.*);
tb_ring    ring (.*);
tb_host    host (.state(dut.state), .*);
