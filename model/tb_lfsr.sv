// Three channel models and the track-selection logic read every element of the M-code.
`timescale 1ns/1ps

module tb_lfsr #(
    // CHANNEL MODEL
    parameter real RT = 989.5e3,
    parameter real F0 = 414.0e3,
    parameter real ZETA = 0.837,
    parameter real VREF = 0.90019,
    parameter real V_RISE = 1.31687,
    parameter real V_FALL = 1.28326,
    parameter real T_RISE = 54.2e-9,
    parameter real T_FALL = 55.0e-9,
    parameter real STEP = 10.0e-9,
    // DIODES AND LIGHT
    parameter real IPK = 0.8e-6,
    parameter real LIGHT = 1.0,
    parameter real TEMP = 27.0,
    parameter real A_M1 = 0.716356,         // nearest position
    parameter real K_M1 = 1.0,
    parameter real A_M2 = 1.0,              // farthest position
    parameter real K_M2 = 1.0,
    parameter real A_INC = 0.919182,
    parameter real K_INC = 1.0,
    // MOTION
    parameter real RATE = 25.0e3            // code elements per second
);

    localparam int ELEMENTS = 511;
    localparam real LEAD_IN = 30.0;         // elements before the first one checked
    localparam real CLOCK_NS = 50.0;

    // ENCODER, DIODES AND CHANNELS
    real position = -LEAD_IN;
    real light_m1, light_m2, light_inc, current_m1, current_m2, current_inc;
    logic out_m1, out_m2, out_inc;

    encoder_optics #(.LIGHT(LIGHT)) optics (
        .position(position), .m1(light_m1), .m2(light_m2), .inc(light_inc));

    photodiode_model #(.IPK(IPK), .K(K_M1), .AREA(A_M1), .TEMP(TEMP)) diode_m1 (.light(light_m1), .current(current_m1));
    photodiode_model #(.IPK(IPK), .K(K_M2), .AREA(A_M2), .TEMP(TEMP)) diode_m2 (.light(light_m2), .current(current_m2));
    photodiode_model #(.IPK(IPK), .K(K_INC), .AREA(A_INC), .TEMP(TEMP)) diode_inc (.light(light_inc), .current(current_inc));

    channel_model #(.RT(RT), .F0(F0), .ZETA(ZETA), .VREF(VREF), .V_RISE(V_RISE), .V_FALL(V_FALL),
                    .T_RISE(T_RISE), .T_FALL(T_FALL), .STEP(STEP)) channel_m1 (.current(current_m1), .out(out_m1));
    channel_model #(.RT(RT), .F0(F0), .ZETA(ZETA), .VREF(VREF), .V_RISE(V_RISE), .V_FALL(V_FALL),
                    .T_RISE(T_RISE), .T_FALL(T_FALL), .STEP(STEP)) channel_m2 (.current(current_m2), .out(out_m2));
    channel_model #(.RT(RT), .F0(F0), .ZETA(ZETA), .VREF(VREF), .V_RISE(V_RISE), .V_FALL(V_FALL),
                    .T_RISE(T_RISE), .T_FALL(T_FALL), .STEP(STEP)) channel_inc (.current(current_inc), .out(out_inc));

    // LOGIC
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [8:0] window;
    logic valid, disagree;
    logic [15:0] half_period;

    track_select logic_under_test (
        .clk(clk), .rst_n(rst_n), .out_m1(out_m1), .out_m2(out_m2), .out_inc(out_inc),
        .window(window), .valid(valid), .disagree(disagree), .half_period(half_period));

    always #(CLOCK_NS / 2.0) clk = ~clk;

    initial #(10.0 * CLOCK_NS) rst_n = 1'b1;

    // MOTION
    // Forward at a constant rate. The position moves half a model step away from the
    // models' own steps.
    initial begin
        #(STEP * 0.5e9);
        forever begin
            position = -LEAD_IN + $realtime * 1.0e-9 * RATE;
            #(STEP * 1.0e9);
        end
    end

    // CHECK
    // Element n is read on M1 at n + 0.5 and on M2 at n + 1. A quarter element after the
    // M1 read the window must hold elements n down to n - 8 and be valid, and the M2 read
    // of element n - 1 must have agreed. The expected bits are the encoder's own code.
    logic [8:0] expected;
    int errors = 0;

    initial begin
        for (int n = 0; n < ELEMENTS; n++) begin
            #((n + 0.75 + LEAD_IN) / RATE * 1.0e9 - $realtime);
            for (int k = 0; k < 9; k++)
                expected[k] = optics.code[(n - k + ELEMENTS) % ELEMENTS];
            if (window !== expected || valid !== 1'b1 || disagree !== 1'b0) begin
                errors++;
                if (errors <= 10)
                    $display("element %0d: window %b valid %b disagree %b, expected %b",
                             n, window, valid, disagree, expected);
            end
        end
        $display("elements %0d errors %0d", ELEMENTS, errors);
        $finish;
    end

endmodule
