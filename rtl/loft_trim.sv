// ---------------------------------------------------------------------------
// loft_trim.sv: pump code from the measured ring gain
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module loft_trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [24:0] n_word,
    input  logic [11:0] count_lo,
    input  logic [11:0] count_hi,
    output logic [5:0]  code,
    output logic        busy
);

    localparam int         TRIM_CONSTANT = 46;
    localparam int         CODE_MIN      = 1;
    localparam int         CODE_MAX      = 63;
    localparam int         FRACTION      = 20;
    localparam int         QUOTIENT_BITS = 7;
    localparam logic [5:0] TRIM_BITS     = 6'(TRIM_CONSTANT);

    // ======================================================================
    // Arithmetic
    // ======================================================================
    // code = round(K N / s) with s = count_hi - count_lo and halves rounded
    // up, which is floor(A / s) with A = floor((K N 2^20 + s 2^19) / 2^20).
    // N carries its 20 fraction bits, so ties are decided exactly. The
    // product is built one bit of K a cycle and the quotient one bit a
    // cycle, to keep every step to one short adder.
    typedef enum logic [1:0] {
        IDLE,
        MULTIPLY,
        ROUND,
        DIVIDE
    } phase_t;

    phase_t                   phase;
    logic [2:0]               position;
    logic [11:0]              spread;
    logic [30:0]              product;
    logic [31:0]              rounded;
    logic [11:0]              remainder;
    logic [18:0]              divisor;
    logic [QUOTIENT_BITS-1:0] quotient, quotient_next;
    logic                     overflow, fits;

    assign rounded       = {1'b0, product} + ({20'b0, spread} << (FRACTION - 1));
    assign fits          = {7'b0, remainder} >= divisor;
    assign quotient_next = {quotient[QUOTIENT_BITS-2:0], fits};
    assign busy          = phase != IDLE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            position  <= '0;
            spread    <= '0;
            product   <= '0;
            remainder <= '0;
            divisor   <= '0;
            quotient  <= '0;
            overflow  <= 1'b0;
            code      <= '0;
        end else if (start) begin
            phase    <= MULTIPLY;
            position <= 3'(5);
            spread   <= count_hi - count_lo;
            product  <= '0;
        end else begin
            case (phase)
                IDLE: ;

                // K N, most significant bit of K first
                MULTIPLY: begin
                    product  <= (product << 1) + (TRIM_BITS[position] ? {6'b0, n_word} : 31'b0);
                    position <= position - 1'b1;
                    if (position == '0)
                        phase <= ROUND;
                end

                ROUND: begin
                    remainder <= rounded[31:FRACTION];
                    divisor   <= {7'b0, spread} << QUOTIENT_BITS;
                    quotient  <= '0;
                    overflow  <= spread == '0;
                    position  <= 3'(QUOTIENT_BITS);
                    phase     <= DIVIDE;
                end

                // the first compare, at 2^7, only tests for a code above 127
                DIVIDE: begin
                    if (position == 3'(QUOTIENT_BITS)) begin
                        overflow <= overflow || fits;
                    end else begin
                        quotient <= quotient_next;
                        if (fits)
                            remainder <= remainder - divisor[11:0];
                    end
                    divisor  <= divisor >> 1;
                    position <= position - 1'b1;
                    if (position == '0) begin
                        phase <= IDLE;
                        if (overflow || quotient_next > 7'(CODE_MAX))
                            code <= 6'(CODE_MAX);
                        else if (quotient_next < 7'(CODE_MIN))
                            code <= 6'(CODE_MIN);
                        else
                            code <= 6'(quotient_next);
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
