// Bench photodiode: photocurrent plus dark current that scales with area and doubles every 10 C.
`timescale 1ns/1ps

module photodiode_model #(
    parameter real IPK = 0.8e-6,            // nominal peak photocurrent, A
    parameter real K = 1.0,                 // current share of the position
    parameter real AREA = 1.0,              // area share (1 = largest diode)
    parameter real TEMP = 27.0              // C
) (
    input  real light,                      // 0 to the share of nominal light
    output real current                     // A, drawn out of the TIA input
);

    localparam real DARK = 50.0e-12 * AREA * 2.0 ** ((TEMP - 27.0) / 10.0);

    assign current = IPK * K * light + DARK;

endmodule
