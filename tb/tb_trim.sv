// ---------------------------------------------------------------------------
// tb_trim.sv: pump code arithmetic against hand-computed cases
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_trim;

    localparam int CASES = 20;
    localparam int LIMIT = 20;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [24:0] n_word;
    logic [11:0] count_lo, count_hi;
    logic [5:0]  code;
    logic        busy;

    loft_trim dut (.*);

    always #4 clk = ~clk;

    // ======================================================================
    // Cases
    // ======================================================================
    // Columns: N_int, X, count_lo, count_hi, expected code. The code is
    // round(46 N / (count_hi - count_lo)) with halves rounded up, clamped to
    // 1..63; the quotient is given beside each case.
    int table_cases [CASES][5] = '{
        '{24,       0,  500,  546, 24},   // 1104 / 46 = 24 exactly
        '{24,       0,  500,  545, 25},   // 1104 / 45 = 24.533
        '{24,       0,  500,  547, 23},   // 1104 / 47 = 23.489
        '{24,  524288,  500,  546, 25},   // 1127 / 46 = 24.5, half up
        '{24,  524287,  500,  546, 24},   // 24.49999902, one LSB of X below the half
        '{25,       0,  600,  692, 13},   // 1150 / 92 = 12.5, half up
        '{19,  209715,  400,  440, 22},   // N = 19.2: 883.19999 / 40 = 22.080
        '{25,  629146,  600,  648, 25},   // N = 25.6: 1177.60003 / 48 = 24.533
        '{19,       0,    0, 2000,  1},   // 874 / 2000 = 0.437, clamped up to 1
        '{19,       0,    0, 1748,  1},   // 874 / 1748 = 0.5, rounds to 1
        '{25,       0,  600,  618, 63},   // 1150 / 18 = 63.89, clamped to 63
        '{25,       0,  600,  619, 61},   // 1150 / 19 = 60.526
        '{25,       0,  600,  601, 63},   // 1150 / 1, quotient above 127
        '{24,       0,  500,  500, 63},   // no gain, full current
        '{25, 1048575,  600,  619, 63},   // 1195.99996 / 19 = 62.947, rounds to 63
        '{22,       0,  300,  345, 22},   // 1012 / 45 = 22.489
        '{24,       0,  500,  548, 23},   // 1104 / 48 = 23.0
        '{23,       0,  100,  135, 30},   // 1058 / 35 = 30.229
        '{20,  786432, 3000, 3045, 21},   // N = 20.75: 954.5 / 45 = 21.211
        '{25,       0, 4000, 4019, 61}    // counts near the top of 12 bits
    };

    // ======================================================================
    // Run
    // ======================================================================
    int checks = 0, failures = 0, cycles, longest = 0;

    initial begin
        #1 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;

        for (int k = 0; k < CASES; k++) begin
            @(negedge clk);
            n_word   = {5'(table_cases[k][0]), 20'(table_cases[k][1])};
            count_lo = 12'(table_cases[k][2]);
            count_hi = 12'(table_cases[k][3]);
            start    = 1'b1;
            @(negedge clk);
            start  = 1'b0;
            cycles = 0;
            while (busy && cycles < LIMIT) begin
                @(negedge clk);
                cycles++;
            end
            if (cycles > longest)
                longest = cycles;
            checks++;
            if (!busy && code == 6'(table_cases[k][4])) begin
                $display("PASS case %0d: N_int %0d, X %0d, counts %0d to %0d, code %0d",
                         k + 1, table_cases[k][0], table_cases[k][1], table_cases[k][2],
                         table_cases[k][3], code);
            end else begin
                failures++;
                $display("FAIL case %0d: N_int %0d, X %0d, counts %0d to %0d, code %0d, expected %0d",
                         k + 1, table_cases[k][0], table_cases[k][1], table_cases[k][2],
                         table_cases[k][3], code, table_cases[k][4]);
            end
        end

        checks++;
        if (longest <= 16) begin
            $display("PASS trim done within 16 cycles (%0d)", longest);
        end else begin
            failures++;
            $display("FAIL trim took %0d cycles", longest);
        end

        $display("RESULT checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
