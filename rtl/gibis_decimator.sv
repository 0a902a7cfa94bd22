// ==============================================================================
// gibis_decimator.sv  CoI2 decimator with code scaling by 160/255
// ==============================================================================
module gibis_decimator (
    input  logic        dclk,
    input  logic        rst_n,
    input  logic        decision,
    output logic        intrst,
    output logic        valid,
    output logic [13:0] code,
    output logic [14:0] count
);

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    logic last_decision;

    gibis_sequencer sequencer (
        .dclk          (dclk),
        .rst_n         (rst_n),
        .last_decision (last_decision),
        .intrst        (intrst),
        .valid         (valid)
    );

    // ------------------------------------------------------------------------
    // Double sum
    // ------------------------------------------------------------------------
    logic [8:0]  accumulator1;
    logic [14:0] accumulator2;
    logic [8:0]  accumulator1_next;

    assign accumulator1_next = accumulator1 + {8'd0, decision};

    // Decision 255 is sampled on the same edge that loads the result, and it is
    // dropped so that an all-ones stream ends at 32640 and does not wrap.
    always_ff @(posedge dclk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator1 <= 9'd0;
            accumulator2 <= 15'd0;
            count        <= 15'd0;
        end else if (last_decision) begin
            accumulator1 <= 9'd0;
            accumulator2 <= 15'd0;
            count        <= accumulator2;
        end else begin
            accumulator1 <= accumulator1_next;
            accumulator2 <= accumulator2 + {6'd0, accumulator1_next};
        end
    end

    // ------------------------------------------------------------------------
    // Scaling
    // ------------------------------------------------------------------------
    // round(B * 160 / 255) is formed as floor((5 B + 4) * 65793 / 2^19), which
    // is exact for every 15-bit B and needs only shifts and adds. It is taken
    // from count, so the adders switch once per conversion.
    logic [17:0] numerator;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [34:0] product;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [15:0] rounded;

    assign numerator = {1'b0, count, 2'b00} + {3'd0, count} + 18'd4;
    assign product   = {1'b0, numerator, 16'd0} + {9'd0, numerator, 8'd0}
                     + {17'd0, numerator};
    assign rounded   = product[34:19];

    always_comb begin
        if (rounded < 16'd2048)
            code = 14'd0;
        else if (rounded > 16'd18431)
            code = 14'd16383;
        else
            code = 14'(rounded - 16'd2048);
    end

endmodule
