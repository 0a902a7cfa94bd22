// ==============================================================================
// decimator_reset_tb.sv  Unknown outputs of the decimator after reset
// ==============================================================================
`timescale 1ns / 10ps

module decimator_reset_tb;

    localparam real PERIOD = 151.5;

    // Two copies start with every register unknown. The clocked copy has rst_n
    // low from time zero with no falling edge, as the converter's benches hold
    // it, and clears on the first dclk edge. The asynchronous copy sees rst_n
    // fall before any edge.
    logic        dclk;
    logic        decision;
    logic        clocked_rst_n = 1'b0;
    logic        async_rst_n   = 1'b1;
    logic        clocked_intrst, async_intrst;
    logic        clocked_valid,  async_valid;
    logic        clocked_swap,   async_swap;
    logic [15:0] clocked_code,   async_code;
    logic [19:0] clocked_count,  async_count;

    // default mode pins, as the converter's benches tie them
    gibis_decimator clocked (
        .dclk     (dclk),
        .rst_n    (clocked_rst_n),
        .pd       (1'b0),
        .osr      (2'b01),
        .chop     (1'b0),
        .decision (decision),
        .intrst   (clocked_intrst),
        .valid    (clocked_valid),
        .swap     (clocked_swap),
        .code     (clocked_code),
        .count    (clocked_count)
    );

    gibis_decimator asynchronous (
        .dclk     (dclk),
        .rst_n    (async_rst_n),
        .pd       (1'b0),
        .osr      (2'b01),
        .chop     (1'b0),
        .decision (decision),
        .intrst   (async_intrst),
        .valid    (async_valid),
        .swap     (async_swap),
        .code     (async_code),
        .count    (async_count)
    );

    int unknowns = 0;
    int samples  = 0;

    // ------------------------------------------------------------------------
    // Unknown bits
    // ------------------------------------------------------------------------
    function automatic int unknown_bits(input logic [38:0] value);
        int total = 0;
        for (int i = 0; i < 39; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                total++;
        return total;
    endfunction

    // Before its first dclk edge the clocked copy is held to intrst, valid and
    // swap only, which the analog uses from power-up.
    task automatic sample(input string copy, input int cycle, input logic whole,
                          input logic intrst, input logic valid, input logic swap,
                          input logic [15:0] code, input logic [19:0] count);
        logic [38:0] value;
        int          found;

        value = whole ? {intrst, valid, swap, code, count} : {intrst, valid, swap, 36'd0};
        found = unknown_bits(value);
        samples++;
        if (found != 0) begin
            unknowns += found;
            $display("unknown %s cycle %0d at %0t: intrst %b valid %b swap %b code %b count %b",
                     copy, cycle, $time, intrst, valid, swap, code, count);
        end
    endtask

    task automatic sample_both(input int cycle);
        sample("clocked", cycle, cycle > 0, clocked_intrst, clocked_valid, clocked_swap,
               clocked_code, clocked_count);
        sample("asynchronous", cycle, 1'b1, async_intrst, async_valid, async_swap,
               async_code, async_count);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    initial #(0.10 * PERIOD) async_rst_n = 1'b0;

    // The comparator's bit is unknown until rst_n is released, then random
    // from a fixed seed.
    initial begin
        int hold;
        int run;
        int seed;

        if (!$value$plusargs("hold=%d", hold) || !$value$plusargs("run=%d", run)
                || !$value$plusargs("seed=%d", seed) || hold < 1 || run < 1)
            $fatal(1, "needs +hold=N +run=N +seed=N");

        dclk     = 1'b0;
        decision = 1'bx;

        for (int cycle = 0; cycle < hold + run; cycle++) begin
            #(0.20 * PERIOD);
            sample_both(cycle);

            #(0.05 * PERIOD) dclk = 1'b0;
            #(0.05 * PERIOD);
            if (cycle >= hold)
                decision = $random(seed) & 1;

            #(0.20 * PERIOD);
            if (cycle == hold) begin
                clocked_rst_n = 1'b1;
                async_rst_n   = 1'b1;
            end

            #(0.40 * PERIOD);
            sample_both(cycle);

            #(0.10 * PERIOD) dclk = 1'b1;
        end

        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
