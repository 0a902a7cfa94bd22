// ==============================================================================
// gibis_scaler.sv  Code from the count for every mode
// ==============================================================================
module gibis_scaler (
    input  logic [19:0] count,
    input  logic [1:0]  osr,
    input  logic        chop,
    output logic [15:0] code
);

    // ------------------------------------------------------------------------
    // Division by M - 1
    // ------------------------------------------------------------------------
    // The code is round(k x / (M - 1)) - 8 M with k = 160, or 80 for a pair.
    // With M = 2^n the rounded quotient is floor((k x + M/2) R / 2^3n) with
    // R = 1 + 2^n + 2^2n = (2^3n - 1) / (M - 1). This is exact while
    // k x + M/2 stays at or below 2^3n, which holds for every count that
    // each mode can reach. k x + M/2 = 16 (5 s x + M/32) with s = 2, or 1 in
    // a pair, so only the sum below and three shifted copies of it are added.
    logic [23:0] sum;
    logic [44:0] wide;
    logic [21:0] quotient;

    assign sum  = (chop ? {2'd0, count, 2'd0} + {4'd0, count}
                        : {1'd0, count, 3'd0} + {3'd0, count, 1'd0})
                + (24'd4 << osr);
    assign wide = {21'd0, sum};

    always_comb begin
        case (osr)
            2'b00:   quotient = 22'((wide + (wide << 7)  + (wide << 14)) >> 17);
            2'b01:   quotient = 22'((wide + (wide << 8)  + (wide << 16)) >> 20);
            2'b10:   quotient = 22'((wide + (wide << 9)  + (wide << 18)) >> 23);
            default: quotient = 22'((wide + (wide << 10) + (wide << 20)) >> 26);
        endcase
    end

    // ------------------------------------------------------------------------
    // Offset and limits
    // ------------------------------------------------------------------------
    logic [21:0] bottom;
    logic [21:0] top;

    assign bottom = 22'd1024 << osr;
    assign top    = (22'd9216 << osr) - 22'd1;

    always_comb begin
        if (quotient < bottom)
            code = 16'd0;
        else if (quotient > top)
            code = 16'((22'd8192 << osr) - 22'd1);
        else
            code = 16'(quotient - bottom);
    end

endmodule
