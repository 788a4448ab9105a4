// Reset test of the track selection: every output must be known once reset is asserted.
`timescale 1ns/1ps

module tb_reset;

    logic clk = 1'b0;
    logic rst_n;
    logic out_m1, out_m2, out_inc;
    logic [8:0] window;
    logic valid, disagree;
    logic [15:0] half_period;

    int unknown = 0;
    int checked = 0;

    always #25 clk = ~clk;

    track_select dut (
        .clk(clk), .rst_n(rst_n), .out_m1(out_m1), .out_m2(out_m2), .out_inc(out_inc),
        .window(window), .valid(valid), .disagree(disagree), .half_period(half_period)
    );

    // $isunknown is taken on each named output, never on a concatenation, which Icarus
    // can misjudge.
    task automatic count_unknown(input string moment);
        checked++;
        if ($isunknown(window)) begin unknown++; $display("unknown window %s", moment); end
        if ($isunknown(valid)) begin unknown++; $display("unknown valid %s", moment); end
        if ($isunknown(disagree)) begin unknown++; $display("unknown disagree %s", moment); end
        if ($isunknown(half_period)) begin unknown++; $display("unknown half_period %s", moment); end
    endtask

    initial begin
        // Inputs and reset start unknown, as at power-up. The outputs must then read as
        // unknown, or the test could not see a missing reset.
        rst_n = 1'bx;
        out_m1 = 1'bx;
        out_m2 = 1'bx;
        out_inc = 1'bx;
        #10;
        if (!$isunknown(window) || !$isunknown(valid) || !$isunknown(half_period))
            $fatal(1, "outputs are known before reset, so the test cannot detect unknowns");

        // asserted between clock edges, inputs still unknown
        #3 rst_n = 1'b0;
        #1 count_unknown("at reset assertion, before any clock");
        #200 count_unknown("after four clocks in reset");

        // released, inputs known and static
        out_m1 = 1'b0;
        out_m2 = 1'b1;
        out_inc = 1'b0;
        #112 rst_n = 1'b1;
        #1 count_unknown("at reset release");
        #500 count_unknown("ten clocks after release");

        // inputs toggling as a shaft would drive them
        repeat (8) begin
            #1000 out_inc = ~out_inc;
            #500 out_m1 = ~out_m1;
            #500 out_m2 = ~out_m2;
        end
        count_unknown("with the inputs toggling");

        // asserted again in the middle of a clock
        #12 rst_n = 1'b0;
        #1 count_unknown("at a second reset assertion");

        $display("reset checks = %0d", checked);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
