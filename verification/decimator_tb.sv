// ==============================================================================
// decimator_tb.sv  Self-checking decimator testbench against the model
// ==============================================================================
`timescale 1ns / 10ps

module decimator_tb;

    localparam real PERIOD = 151.5;

    logic        dclk;
    logic        rst_n;
    logic        pd;
    logic [1:0]  osr;
    logic        chop;
    logic        decision;
    logic        intrst;
    logic        valid;
    logic        swap;
    logic [15:0] code;
    logic [19:0] count;

    gibis_decimator dut (
        .dclk     (dclk),
        .rst_n    (rst_n),
        .pd       (pd),
        .osr      (osr),
        .chop     (chop),
        .decision (decision),
        .intrst   (intrst),
        .valid    (valid),
        .swap     (swap),
        .code     (code),
        .count    (count)
    );

    int          failures    = 0;
    int          conversions = 0;
    int          cycles      = 0;
    logic [77:0] last_failure = '0;

    // ------------------------------------------------------------------------
    // Output check
    // ------------------------------------------------------------------------
    // Every failing check is counted, but a mismatch is printed only when it
    // differs from the one before, because a wrong count holds for a whole
    // conversion.
    task automatic check(input string instant, input int line,
                         input int want_intrst, input int want_valid, input int want_swap,
                         input int want_count, input int want_code);
        logic [38:0] seen;
        logic [38:0] wanted;

        seen   = {intrst, valid, swap, code, count};
        wanted = {want_intrst[0], want_valid[0], want_swap[0], want_code[15:0],
                  want_count[19:0]};
        if (seen === wanted) begin
            last_failure = '0;
        end else begin
            failures++;
            if ({seen, wanted} !== last_failure)
                $display("mismatch line %0d %s: intrst %b (%0d) valid %b (%0d) swap %b (%0d) count %0d (%0d) code %0d (%0d)",
                         line, instant, intrst, want_intrst, valid, want_valid,
                         swap, want_swap, count, want_count, code, want_code);
            last_failure = {seen, wanted};
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Each vector line is one cycle between dclk edges, in the timing of the
    // analog: check after the edge, dclk falls, the new decision, rst_n, pd
    // and the mode pins change, check before the edge, dclk rises.
    initial begin
        string path;
        string text;
        int    file;
        int    line;
        int    fields;
        int    reset;
        int    power;
        int    ratio;
        int    pair;
        int    bit_value;
        int    after_intrst, after_valid, after_swap, after_count, after_code;
        int    before_intrst, before_valid, before_swap, before_count, before_code;
        int    result;

        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        dclk     = 1'b0;
        rst_n    = 1'b0;
        pd       = 1'b0;
        osr      = 2'b01;
        chop     = 1'b0;
        decision = 1'b0;

        // One edge in reset before the first vector, because a rst_n that is
        // low from time zero without a falling edge leaves count unknown until
        // a dclk edge. The reset test covers that interval.
        #(PERIOD) dclk = 1'b1;

        line = 0;
        while ($fgets(text, file) != 0) begin
            line++;
            if (text.len() == 0 || text[0] == "#" || text[0] == "\n")
                continue;
            fields = $sscanf(text, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d",
                             reset, power, ratio, pair, bit_value,
                             after_intrst, after_valid, after_swap, after_count, after_code,
                             before_intrst, before_valid, before_swap, before_count,
                             before_code, result);
            if (fields != 16 || reset < 0 || reset > 2 || power < 0 || power > 2
                    || ratio < 0 || ratio > 3 || pair < 0 || pair > 1
                    || bit_value < 0 || bit_value > 1)
                $fatal(1, "unreadable vector line %0d: %s", line, text);
            cycles++;

            #(0.20 * PERIOD);
            check("after the edge", line, after_intrst, after_valid, after_swap,
                  after_count, after_code);
            if (result != 0)
                conversions++;

            #(0.05 * PERIOD) dclk = 1'b0;
            #(0.05 * PERIOD) decision = bit_value[0];

            #(0.20 * PERIOD);
            osr  = ratio[1:0];
            chop = pair[0];
            if (reset == 2 || power == 2) begin
                if (reset == 2)
                    rst_n = 1'b0;
                if (power == 2)
                    pd = 1'b1;
                #(0.20 * PERIOD);
                rst_n = 1'b1;
                pd    = 1'b0;
                #(0.20 * PERIOD);
            end else begin
                rst_n = (reset == 0);
                pd    = (power == 1);
                #(0.40 * PERIOD);
            end
            check("before the edge", line, before_intrst, before_valid, before_swap,
                  before_count, before_code);

            #(0.10 * PERIOD) dclk = 1'b1;
        end
        $fclose(file);

        $display("cycles = %0d", cycles);
        $display("conversions = %0d", conversions);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
