// ---------------------------------------------------------------------------
// loop_settle_tb.sv: settling-run logic on an ideal ring at N f_ref
// ---------------------------------------------------------------------------
`timescale 1ps / 1fs

module loop_settle_tb;

    logic ring    = 1'b0;
    logic ref_clk = 1'b0;
    logic align   = 1'b0;
    wire  div_clk;

    loop_behav #(.LOG("loop_settle_tb.log")) logic_under_test (
        .ring    (ring),
        .ref_clk (ref_clk),
        .align   (align),
        .div_clk (div_clk)
    );

    // 3.0375 GHz, so that the mean ratio of 24.3 keeps div_clk on ref_clk
    always #164.609053 ring = ~ring;

    initial begin
        #2000;
        forever begin
            ref_clk = 1'b1;
            #4000 ref_clk = 1'b0;
            #4000;
        end
    end

    initial begin
        #46000 align = 1'b1;
        #2000000 $finish;
    end

endmodule
