// ==============================================================================
// gibis_cosim.sv  Decimator wrapper for ngspice d_cosim
// ==============================================================================
// vlnggen sorts the ports of the top module, so every signal travels in one
// input vector and one output vector. The d_cosim shim gives the first node of
// a bracket on the instance line the most significant bit, and it only works
// for descending ranges ([N:0]). The instance line therefore reads
//
//   [dclk rst_n bit]                                inputs[2]  .. inputs[0]
//   [intrst valid code13 .. code0 count14 .. count0] outputs[30] .. outputs[0]
//
// with code on outputs[28:15] and count on outputs[14:0].
module gibis_cosim (
    input  logic [2:0]  inputs,
    output logic [30:0] outputs
);

    logic        intrst;
    logic        valid;
    logic [13:0] code;
    logic [14:0] count;

    gibis_decimator decimator (
        .dclk     (inputs[2]),
        .rst_n    (inputs[1]),
        .decision (inputs[0]),
        .intrst   (intrst),
        .valid    (valid),
        .code     (code),
        .count    (count)
    );

    assign outputs = {intrst, valid, code, count};

endmodule
