// ==============================================================================
// gibis_sequencer.sv  Conversion cycle counter, modes and integrator reset
// ==============================================================================
module gibis_sequencer (
    input  logic       dclk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [1:0] osr,
    input  logic       chop,
    output logic       holding,
    output logic       last_decision,
    output logic       pair_first,
    output logic       pair_second,
    output logic [1:0] mode_osr,
    output logic       intrst,
    output logic       valid,
    output logic       swap
);

    localparam logic [6:0] WAKE_CYCLES = 7'd66;

    logic       clear_n;
    logic [6:0] wake;
    logic [9:0] cycle;
    logic [9:0] last_cycle;
    logic       reset_pending;
    logic       result_ready;
    logic       swap_state;
    logic       mode_held;
    logic       mode_chop;

    assign clear_n = rst_n & ~pd;

    // ------------------------------------------------------------------------
    // Wake-up hold
    // ------------------------------------------------------------------------
    // pd clears wake, and the first 66 dclk edges after pd falls only count
    // it up, so that a whole phi1 resets both integrators before the first
    // counted conversion. A dclk edge with rst_n low ends the hold, because
    // rst_n then holds intrst high by itself. The all-zero state is a hold,
    // so Verilator, which starts at zero and sees no edge on a pd that is
    // already high at time zero, still holds after pd falls.
    always_ff @(posedge dclk or posedge pd) begin
        if (pd)
            wake <= 7'd0;
        else if (!rst_n)
            wake <= WAKE_CYCLES;
        else if (holding)
            wake <= wake + 7'd1;
    end

    assign holding = (wake < WAKE_CYCLES);

    // ------------------------------------------------------------------------
    // Cycle counter and mode latch
    // ------------------------------------------------------------------------
    // osr and chop are taken at the edge that ends a conversion, or at the
    // first counted edge after a reset, and hold for the whole conversion.
    assign last_cycle    = 10'((11'd128 << mode_osr) - 11'd1);
    assign last_decision = ~holding & (cycle == last_cycle);
    assign pair_first    = mode_chop & ~swap_state;
    assign pair_second   = mode_chop & swap_state;

    always_ff @(posedge dclk or negedge clear_n) begin
        if (!clear_n) begin
            cycle         <= 10'd0;
            reset_pending <= 1'b1;
            result_ready  <= 1'b0;
            swap_state    <= 1'b0;
            mode_held     <= 1'b0;
            mode_osr      <= 2'b01;
            mode_chop     <= 1'b0;
        end else if (holding) begin
            cycle         <= 10'd0;
            reset_pending <= 1'b1;
            result_ready  <= 1'b0;
            swap_state    <= 1'b0;
            mode_held     <= 1'b0;
            mode_osr      <= 2'b01;
            mode_chop     <= 1'b0;
        end else begin
            cycle         <= last_decision ? 10'd0 : cycle + 10'd1;
            reset_pending <= last_decision;
            mode_held     <= 1'b1;
            if (last_decision || !mode_held) begin
                mode_osr  <= osr;
                mode_chop <= chop;
            end

            // A pair goes on to its second conversion only if the pins still
            // ask for the same mode, otherwise it restarts at its first.
            if (last_decision) begin
                result_ready <= ~pair_first;
                swap_state   <= pair_first & chop & (osr == mode_osr);
            end
        end
    end

    // The outputs are also gated by the reset inputs, because Verilator starts
    // every register at zero and sees no edge on a reset that is already
    // asserted at time zero.
    assign intrst = reset_pending | holding | ~clear_n;
    assign valid  = result_ready & clear_n;
    assign swap   = swap_state & clear_n;

endmodule
