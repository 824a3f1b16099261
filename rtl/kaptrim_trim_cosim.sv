// ----------------------------------------------------------------------------
// kaptrim_trim_cosim.sv  kaptrim_trim with vector ports for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ngspice hands the first node of each d_cosim port list to the highest bit of
// the vector, so the instance lists them in the order of the tables below.
//
//   inputs  [2] TRIM_CLK  [1] RST_N  [0] DECIDE
//   outputs [9] SIGN  [8:3] CODE[5:0]  [2] AMP_RESET  [1] DONE  [0] OUT_OF_RANGE

module kaptrim_trim_cosim (
    input  logic [2:0] inputs,
    output logic [9:0] outputs
);

    kaptrim_trim trim (
        .TRIM_CLK     (inputs[2]),
        .RST_N        (inputs[1]),
        .DECIDE       (inputs[0]),
        .SIGN         (outputs[9]),
        .CODE         (outputs[8:3]),
        .AMP_RESET    (outputs[2]),
        .DONE         (outputs[1]),
        .OUT_OF_RANGE (outputs[0])
    );

endmodule
