// Real-number model of one channel: transimpedance with a pole pair, then a hysteresis comparator.
`timescale 1ns/1ps

module channel_model #(
    parameter real RT = 1.0e6,              // transimpedance, ohm
    parameter real F0 = 500.0e3,            // natural frequency of the pole pair, Hz
    parameter real ZETA = 0.75,             // damping of the pole pair
    parameter real VREF = 0.9,              // TIA output with no current, V
    parameter real V_RISE = 1.315,          // TIA level at which OUT rises, V
    parameter real V_FALL = 1.285,          // TIA level at which OUT falls, V
    parameter real T_RISE = 100.0e-9,       // delay from V_RISE to OUT high, s
    parameter real T_FALL = 100.0e-9,       // delay from V_FALL to OUT low, s
    parameter real STEP = 5.0e-9            // integration step, s
) (
    input  real  current,                   // diode's whole current into IN, A
    output logic out
);

    localparam real W0 = 2.0 * 3.14159265358979 * F0;

    real tia = VREF;                        // TIA output, V
    real slope = 0.0;                       // its time derivative, V/s
    logic decided = 1'b0;

    // TIA
    // tia'' + 2 zeta w0 tia' + w0^2 tia = w0^2 (VREF + RT current), semi-implicit Euler
    always #(STEP * 1.0e9) begin
        slope = slope + STEP * (W0 * W0 * (VREF + RT * current - tia) - 2.0 * ZETA * W0 * slope);
        tia = tia + STEP * slope;
        if (!decided && tia > V_RISE) decided = 1'b1;
        else if (decided && tia < V_FALL) decided = 1'b0;
    end

    // COMPARATOR DELAYS
    initial out = 1'b0;
    always @(posedge decided) out <= #(T_RISE * 1.0e9) 1'b1;
    always @(negedge decided) out <= #(T_FALL * 1.0e9) 1'b0;

endmodule
