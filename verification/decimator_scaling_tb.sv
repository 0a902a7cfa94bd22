// ==============================================================================
// decimator_scaling_tb.sv  Code of every reachable count against division
// ==============================================================================
`timescale 1ns / 10ps

module decimator_scaling_tb;

    logic [19:0] count;
    logic [1:0]  osr;
    logic        chop;
    logic [15:0] code;

    gibis_scaler dut (
        .count (count),
        .osr   (osr),
        .chop  (chop),
        .code  (code)
    );

    int checks   = 0;
    int failures = 0;

    // Every count that each mode can hold: 0 to M (M - 1) / 2 for one
    // conversion and twice that for a pair. The reference rounds half up
    // with integer division.
    initial begin
        longint cycles;
        longint scale;
        longint top;
        longint quotient;
        longint wanted;

        for (int ratio = 0; ratio < 4; ratio++) begin
            for (int pair = 0; pair < 2; pair++) begin
                cycles = 128 << ratio;
                scale  = (pair != 0) ? 80 : 160;
                top    = ((pair != 0) ? 2 : 1) * cycles * (cycles - 1) / 2;
                osr    = ratio[1:0];
                chop   = pair[0];
                for (longint value = 0; value <= top; value++) begin
                    count = value[19:0];
                    #1;
                    quotient = (2 * scale * value + cycles - 1) / (2 * (cycles - 1));
                    wanted   = quotient - 8 * cycles;
                    if (wanted < 0)
                        wanted = 0;
                    if (wanted > 64 * cycles - 1)
                        wanted = 64 * cycles - 1;
                    checks++;
                    if (code !== wanted[15:0]) begin
                        failures++;
                        if (failures <= 20)
                            $display("mismatch osr %0d chop %0d count %0d: code %0d (%0d)",
                                     ratio, pair, value, code, wanted);
                    end
                end
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
