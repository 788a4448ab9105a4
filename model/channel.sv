// Real-number model of one channel: transimpedance with a pole pair, then a hysteresis comparator.
`timescale 1ns/1ps

// Defaults are the typical corner in the standard range, from model/characterise.py.
module channel_model #(
    parameter real RT = 989.5e3,            // transimpedance, ohm
    parameter real F0 = 414.0e3,            // natural frequency of the pole pair, Hz
    parameter real ZETA = 0.837,            // damping of the pole pair
    parameter real VREF = 0.90019,          // TIA output with no current, V
    parameter real V_RISE = 1.31687,        // TIA level at which OUT rises, V
    parameter real V_FALL = 1.28326,        // TIA level at which OUT falls, V
    parameter real T_RISE = 54.2e-9,        // delay from V_RISE to OUT high, s
    parameter real T_FALL = 55.0e-9,        // delay from V_FALL to OUT low, s
    parameter real STEP = 5.0e-9            // integration step, s
) (
    input  real  current,                   // diode current drawn from IN, A
    output logic out
);

    localparam real W0 = 2.0 * 3.14159265358979 * F0;

    real tia = VREF;                        // TIA output, V
    real slope = 0.0;                       // its time derivative, V/s
    real target, offset, previous, late;
    real p11, p12, p21, p22;                // transition matrix of one step
    logic decided = 1'b0;

    // TRANSITION MATRIX
    // exp(A STEP) for x' = A x with A = [0 1; -W0^2 -2 ZETA W0], summed as a Taylor series.
    // Twenty terms reach double precision while W0 STEP stays below 0.5.
    initial begin
        real a11, a12, a21, a22, t11, t12, t21, t22, n11, n12, n21, n22;
        if (W0 * STEP > 0.5 || ZETA <= 0.0)
            $fatal(1, "channel_model: F0 %g Hz and ZETA %g need a step below %g s", F0, ZETA, 0.5 / W0);
        a11 = 0.0;
        a12 = STEP;
        a21 = -W0 * W0 * STEP;
        a22 = -2.0 * ZETA * W0 * STEP;
        t11 = 1.0; t12 = 0.0; t21 = 0.0; t22 = 1.0;
        p11 = 1.0; p12 = 0.0; p21 = 0.0; p22 = 1.0;
        for (int n = 1; n <= 20; n++) begin
            n11 = (t11 * a11 + t12 * a21) / n;
            n12 = (t11 * a12 + t12 * a22) / n;
            n21 = (t21 * a11 + t22 * a21) / n;
            n22 = (t21 * a12 + t22 * a22) / n;
            t11 = n11; t12 = n12; t21 = n21; t22 = n22;
            p11 += t11; p12 += t12; p21 += t21; p22 += t22;
        end
        out = 1'b0;
    end

    // TIA
    // Exact step of the pole pair for an input held over the step. The bench should change
    // the current half a step away from these instants, so each step sees its mid-step value.
    always #(STEP * 1.0e9) begin
        target = VREF + RT * current;
        offset = tia - target;
        previous = tia;
        tia = target + p11 * offset + p12 * slope;
        slope = p21 * offset + p22 * slope;

        // COMPARATOR
        // The crossing is placed inside the step by linear interpolation, and OUT follows it
        // by the comparator's delay less the part of the step already gone. Verilator warns
        // about any delay it cannot compute at build time.
        /* verilator lint_off ZERODLY */
        if (!decided && tia > V_RISE) begin
            decided = 1'b1;
            late = STEP * (tia - V_RISE) / (tia - previous);
            out <= #((T_RISE > late ? T_RISE - late : 0.0) * 1.0e9) 1'b1;
        end else if (decided && tia < V_FALL) begin
            decided = 1'b0;
            late = STEP * (V_FALL - tia) / (previous - tia);
            out <= #((T_FALL > late ? T_FALL - late : 0.0) * 1.0e9) 1'b0;
        end
        /* verilator lint_on ZERODLY */
    end

endmodule
