// ==============================================================================
// gibis_sequencer.sv  Conversion cycle counter and integrator reset
// ==============================================================================
module gibis_sequencer (
    input  logic dclk,
    input  logic rst_n,
    output logic last_decision,
    output logic intrst,
    output logic valid
);

    logic [7:0] cycle;
    logic       reset_pending;
    logic       result_ready;

    assign last_decision = (cycle == 8'd255);

    always_ff @(posedge dclk or negedge rst_n) begin
        if (!rst_n) begin
            cycle         <= 8'd0;
            reset_pending <= 1'b1;
            result_ready  <= 1'b0;
        end else begin
            cycle         <= cycle + 8'd1;
            reset_pending <= last_decision;
            if (last_decision)
                result_ready <= 1'b1;
        end
    end

    // rst_n also drives the outputs directly. Verilator starts every register at
    // zero and sees no falling edge when rst_n is already low at time zero, so
    // the registers alone would hold intrst low until the first dclk edge.
    assign intrst = reset_pending | ~rst_n;
    assign valid  = result_ready & rst_n;

endmodule
