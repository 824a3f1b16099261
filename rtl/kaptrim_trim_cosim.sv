// ----------------------------------------------------------------------------
// kaptrim_trim_cosim.sv  kaptrim_trim with vector ports for d_cosim
// ----------------------------------------------------------------------------

// Whole nanoseconds: the co-simulation's digital time then advances in 1 ns
// ticks. When the analog solver rejects a step after the logic has seen an
// edge in it and retakes it a few picoseconds earlier, the logic is no more
// than one tick ahead, which ngspice's Icarus shim accepts; with 1 ps ticks
// it reports such a retake as a time reversal (design note 38). The logic's
// own margins are 12 ns or more.
`timescale 1ns / 1ns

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
