// Self-checking testbench of the track selection on three channel models driven by a moving shaft.
`timescale 1ns/1ps

module tb_track_select;

    // Area and current shares of the diode positions come from the area table and must be given.
    // M1 is delayed and M2 advanced against INC, to stand for channels of unequal delay.
    parameter int  FAST = 1;
    parameter real SKEW_M1 = 800.0;                          // ns, M1 later than INC
    parameter real SKEW_M2 = -800.0;                         // ns, M2 later than INC
    parameter real AREA_M1 = -1.0;
    parameter real K_M1 = -1.0;
    parameter real AREA_M2 = -1.0;
    parameter real K_M2 = -1.0;
    parameter real AREA_INC = -1.0;
    parameter real K_INC = -1.0;

    localparam real RATE = FAST ? 100.0e3 : 25.0e3;         // top element rate, 1/s
    localparam real IPK = FAST ? 3.2e-6 : 0.8e-6;
    localparam real RT_FAST = 250.0e3;
    localparam real ELEMENT = 1.0e9 / RATE;                  // ns
    localparam real STEP = ELEMENT / 500.0;                  // ns, shaft update
    localparam real CLOCK = 50.0;                            // ns
    localparam real HALF = ELEMENT / 2.0 / CLOCK;            // clocks at the top rate
    localparam real LATENCY = 0.3 * ELEMENT;                 // ns, channel, skew and synchroniser
    localparam int  LENGTH = 511;
    localparam int  FIRST_READS = 18;                        // nine to fill, nine to check

    // CODE
    bit code [0:LENGTH-1];

    function automatic int wrap(input int n);
        return ((n % LENGTH) + LENGTH) % LENGTH;
    endfunction

    function automatic bit code_at(input int n);
        return code[wrap(n)];
    endfunction

    function automatic logic [8:0] truth(input int n);
        logic [8:0] bits;
        for (int i = 0; i < 9; i++) bits[i] = code_at(n - i);
        return bits;
    endfunction

    function automatic int floor_int(input real x);
        return $rtoi($floor(x));
    endfunction

    // SHAFT AND OPTICS
    real position = 0.75;
    real velocity = 0.0;                                     // elements per second
    int  dark_m1_first = -1, dark_m1_last = -1;              // elements whose light is forced dark
    int  dark_m2_first = -1, dark_m2_last = -1;

    function automatic bit dark_m1(input int element);
        return element >= dark_m1_first && element <= dark_m1_last;
    endfunction

    function automatic bit dark_m2(input int element);
        return element >= dark_m2_first && element <= dark_m2_last;
    endfunction

    real light_m1, light_m2, light_inc, lit_m1, lit_m2;
    real current_m1, current_m2, current_inc;
    logic out_m1, out_m2, out_inc;

    encoder_optics optics (.position(position), .m1(light_m1), .m2(light_m2), .inc(light_inc));

    assign lit_m1 = dark_m1(floor_int(position)) ? 0.0 : light_m1;
    assign lit_m2 = dark_m2(floor_int(position - 0.5)) ? 0.0 : light_m2;

    // M1 at the nearest diode position, M2 at the farthest
    photodiode_model #(.IPK(IPK), .K(K_M1), .AREA(AREA_M1)) diode_m1 (.light(lit_m1), .current(current_m1));
    photodiode_model #(.IPK(IPK), .K(K_M2), .AREA(AREA_M2)) diode_m2 (.light(lit_m2), .current(current_m2));
    photodiode_model #(.IPK(IPK), .K(K_INC), .AREA(AREA_INC)) diode_inc (.light(light_inc), .current(current_inc));

    // The model's defaults are those of the standard range. The fast range takes its
    // nominal transimpedance and keeps the other defaults.
    if (FAST) begin : fast_range
        channel_model #(.RT(RT_FAST)) channel_m1 (.current(current_m1), .out(out_m1));
        channel_model #(.RT(RT_FAST)) channel_m2 (.current(current_m2), .out(out_m2));
        channel_model #(.RT(RT_FAST)) channel_inc (.current(current_inc), .out(out_inc));
    end else begin : standard_range
        channel_model channel_m1 (.current(current_m1), .out(out_m1));
        channel_model channel_m2 (.current(current_m2), .out(out_m2));
        channel_model channel_inc (.current(current_inc), .out(out_inc));
    end

    // CHANNEL SKEW
    // Transport delays, so that no dither pulse is swallowed.
    localparam real EARLIEST = SKEW_M1 < SKEW_M2 ? SKEW_M1 : SKEW_M2;
    localparam real BASE = EARLIEST < 0.0 ? -EARLIEST : 0.0;     // ns, delay of INC
    logic late_m1 = 1'b0, late_m2 = 1'b0, late_inc = 1'b0;

    always @(out_m1) late_m1 <= #(BASE + SKEW_M1) out_m1;
    always @(out_m2) late_m2 <= #(BASE + SKEW_M2) out_m2;
    always @(out_inc) late_inc <= #(BASE) out_inc;

    // LOGIC
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [8:0] window;
    logic valid, disagree;
    logic [15:0] half_period;

    always #(CLOCK / 2.0) clk = ~clk;

    track_select dut (
        .clk(clk), .rst_n(rst_n), .out_m1(late_m1), .out_m2(late_m2), .out_inc(late_inc),
        .window(window), .valid(valid), .disagree(disagree), .half_period(half_period)
    );

    // CHECK ACCOUNTING
    int failures = 0;
    int checks = 0;
    string case_name = "";
    int case_failures, case_checks;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 40)
                $display("FAIL %s at %0.3f us, position %0.3f: %s (valid %b window %b disagree %b half %0d)",
                         case_name, $realtime / 1000.0, position, what, valid, window, disagree, half_period);
        end
    endtask

    task automatic case_begin(input string name);
        case_name = name;
        case_failures = failures;
        case_checks = checks;
    endtask

    task automatic case_end;
        if (checks == case_checks) begin
            failures++;
            $display("FAIL %s: the case made no check", case_name);
        end
        $display("case %s: %0d checks, %0d failed", case_name, checks - case_checks, failures - case_failures);
    endtask

    // EXPECTATIONS
    // clean_reads counts M1 reads since the shaft and the light last behaved, motion_reads
    // since the shaft last moved other than forward. A case that knows the logic must
    // clear valid calls expect_cleared once the shaft has made the fault.
    int  clean_reads = 0;
    int  motion_reads = 0;
    int  minimum_reads = 0;
    bit  clean = 1'b0;
    bit  motion_clean = 1'b0;
    int  ahead = 0;                                          // elements the window may lead by
    bit  hold_valid = 1'b0;
    bit  hold_invalid = 1'b0;
    real expected_half = 0.0;
    real cleared_at = -1.0;
    int  cleared_rises = 0;

    task automatic disturb(input bit motion);
        clean = 1'b0;
        clean_reads = 0;
        minimum_reads = 0;
        if (motion) begin
            motion_clean = 1'b0;
            motion_reads = 0;
        end
    endtask

    task automatic resume;
        clean = 1'b1;
        motion_clean = 1'b1;
    endtask

    task automatic expect_cleared(input real delay);
        cleared_at = $realtime + delay;
    endtask

    // Valid must read 0 once the fault has reached the logic, and stay 0 over the next
    // eight INC rises, because nine recurrence checks must pass before it is set again.
    always @(posedge clk)
        if (cleared_at >= 0.0 && $realtime >= cleared_at) begin
            check(valid === 1'b0, "valid cleared");
            cleared_at = -1.0;
            cleared_rises = 8;
        end

    always @(posedge late_inc)
        if (cleared_rises > 0) begin
            check(valid === 1'b0, "valid held low");
            cleared_rises--;
        end

    // Samples at the quarter points n + 0.25 and n + 0.75, away from every INC edge.
    task automatic sample(input real where);
        int read, compared;
        logic [8:0] expected;
        read = floor_int(where - 0.5);
        compared = floor_int(where) - 1;
        expected = truth(read + ahead);

        if (valid === 1'b1 || hold_valid)
            check(window === expected, "window against position");
        if (hold_valid)
            check(valid === 1'b1, "valid held inside a run");
        if (hold_invalid)
            check(valid === 1'b0, "valid held low over a dark track");
        if (clean && clean_reads >= FIRST_READS)
            check(valid === 1'b1, "valid after eighteen clean reads");
        if (clean_reads < minimum_reads)
            check(valid === 1'b0, "valid before eighteen reads");
        if (motion_clean && motion_reads >= 2)
            check(disagree === ((code_at(compared) & !dark_m1(compared)) != (code_at(compared) & !dark_m2(compared))),
                  "disagree flag");
        if (expected_half > 0.0 && motion_reads >= 2)
            check(half_period >= 0.9 * expected_half && half_period <= 1.1 * expected_half, "half period");
    endtask

    task automatic observe(input real earlier, input real later);
        int first, last, phase;
        if (later <= earlier) return;
        first = floor_int(4.0 * earlier) + 1;
        last = floor_int(4.0 * later);
        for (int quarter = first; quarter <= last; quarter++) begin
            phase = ((quarter % 4) + 4) % 4;
            if (phase == 2) begin
                if (motion_clean) motion_reads++;
                if (clean) clean_reads++;
            end else if (phase == 1 || phase == 3) begin
                sample(quarter / 4.0);
            end
        end
    endtask

    // MOTION
    task automatic step_to(input real next);
        real earlier;
        earlier = position;
        position = next;
        observe(earlier, next);
        #(STEP);
    endtask

    task automatic run_for(input real nanoseconds);
        repeat ($rtoi(nanoseconds / STEP + 0.5)) step_to(position + velocity * STEP * 1.0e-9);
    endtask

    // speed is a share of the top rate, the direction follows from the target
    task automatic move_to(input real target, input real speed);
        real direction;
        direction = target > position ? 1.0 : -1.0;
        velocity = direction * speed * RATE;
        while ((target - position) * direction > speed * RATE * STEP * 1.0e-9)
            step_to(position + velocity * STEP * 1.0e-9);
        step_to(target);
    endtask

    // velocity linear in time
    task automatic ramp_to(input real speed, input real nanoseconds);
        real start;
        int  steps;
        start = velocity;
        steps = $rtoi(nanoseconds / STEP + 0.5);
        for (int i = 1; i <= steps; i++) begin
            velocity = start + (speed * RATE - start) * i / steps;
            step_to(position + velocity * STEP * 1.0e-9);
        end
    endtask

    task automatic dither(input real amplitude, input real frequency, input int cycles);
        real centre;
        int  steps;
        centre = position;
        steps = $rtoi(cycles * 1.0e9 / frequency / STEP + 0.5);
        for (int i = 1; i <= steps; i++)
            step_to(centre + amplitude * $sin(2.0 * 3.14159265358979 * frequency * i * STEP * 1.0e-9));
        step_to(centre);
    endtask

    // Reset with the shaft at rest, then a move away from rest at the top rate.
    task automatic restart(input real where);
        disturb(1'b1);
        rst_n = 1'b0;
        dark_m1_first = -1;
        dark_m1_last = -1;
        dark_m2_first = -1;
        dark_m2_last = -1;
        ahead = 0;
        hold_valid = 1'b0;
        hold_invalid = 1'b0;
        expected_half = 0.0;
        cleared_at = -1.0;
        cleared_rises = 0;
        velocity = 0.0;
        position = where;
        #(2.0 * ELEMENT + 7.0);
        rst_n = 1'b1;
        resume();
        minimum_reads = FIRST_READS;
    endtask

    // CODE POSITIONS
    function automatic int first_change(input int from);
        int n = from;
        while (code_at(n - 1) == code_at(n)) n++;
        return n;
    endfunction

    function automatic int first_one(input int from);
        int n = from;
        while (!code_at(n)) n++;
        return n;
    endfunction

    function automatic int first_pattern(input int from, input logic [3:0] bits);
        int n = from;
        while ({code_at(n - 2), code_at(n - 1), code_at(n), code_at(n + 1)} != bits) n++;
        return n;
    endfunction

    function automatic int first_run_middle(input int from);
        int n = from;
        while (!(code_at(n - 1) == code_at(n) && code_at(n) == code_at(n + 1))) n++;
        return n;
    endfunction

    function automatic int run_end(input int n);
        while (code_at(n + 1) == code_at(n)) n++;
        return n;
    endfunction

    // CASES
    int  n, last;
    real edge_time;

    initial begin
        logic [8:0] state;
        logic [15:0] reference;

        if (AREA_M1 <= 0.0 || K_M1 <= 0.0 || AREA_M2 <= 0.0 || K_M2 <= 0.0 || AREA_INC <= 0.0 || K_INC <= 0.0)
            $fatal(1, "diode area and current shares must be given as parameters");

        state = 9'd1;
        for (int i = 0; i < LENGTH; i++) begin
            code[i] = state[0];
            state = {state[0] ^ state[4], state[8:1]};
        end
        for (int i = 0; i < 16; i++) reference[15 - i] = code[24 + i];
        if (reference !== 16'b1001110010101011)
            $fatal(1, "bench code table does not read 1001110010101011 at elements 24 to 39");

        $display("range %s, element %0.1f us, half period %0.0f clocks, guard %0.0f clocks",
                 FAST ? "fast" : "standard", ELEMENT / 1000.0, HALF, HALF / 4.0);

        // forward at the top rate
        case_begin("forward");
        restart(0.75);
        expected_half = HALF;
        move_to(70.75, 1.0);
        case_end();

        // Smooth speed changes and a 1.9:1 step pass, a 2.4:1 step clears. The steps fall
        // on INC edges, and the first on an M1 edge, to meet the guard at its narrowest.
        case_begin("acceleration");
        restart(0.75);
        move_to(25.75, 0.4);
        ramp_to(1.0, 40.0 * ELEMENT);
        ramp_to(0.5, 40.0 * ELEMENT);
        n = first_change(floor_int(position) + 3);
        move_to(n, 0.5);
        move_to(n + 3.0, 0.95);
        disturb(1'b0);
        move_to(position + 0.5, 0.4);
        expect_cleared(LATENCY);
        resume();
        move_to($floor(position) + 20.75, 0.4);
        case_end();

        // reversal inside element n: back over its rise reads M2 at a boundary
        case_begin("reversal_m2");
        restart(0.75);
        n = first_change(30);
        move_to(n + 0.75, 1.0);
        disturb(1'b1);
        move_to(n + 0.5, 1.0);
        expect_cleared(LATENCY);
        move_to(n - 2.25, 1.0);
        move_to(n - 1.0, 1.0);
        resume();
        move_to(n + 30.75, 1.0);
        case_end();

        // reversal past the fall of element n: back over it reads M1 at a boundary
        case_begin("reversal_m1");
        restart(0.75);
        n = first_change(31) - 1;
        move_to(n + 1.25, 1.0);
        disturb(1'b1);
        move_to(n + 1.0, 1.0);
        expect_cleared(LATENCY);
        move_to(n - 1.75, 1.0);
        move_to(n - 0.5, 1.0);
        resume();
        move_to(n + 30.75, 1.0);
        case_end();

        // slow dither over a rise where M2 changes: edge and half-period checks
        case_begin("dither_rise");
        restart(0.75);
        n = first_change(30);
        move_to(n + 0.5, 1.0);
        disturb(1'b1);
        expect_cleared(2.5 * ELEMENT + LATENCY);
        dither(0.06, RATE / 5.0, 5);
        resume();
        move_to(n + 30.75, 1.0);
        case_end();

        // dither over a fall where M1 changes, at the top rate's own half period
        case_begin("dither_fall");
        restart(0.75);
        n = first_change(31) - 1;
        move_to(n + 1.0, 1.0);
        disturb(1'b1);
        expect_cleared(ELEMENT / 2.0 + LATENCY);
        dither(0.06, RATE, 20);
        resume();
        move_to(n + 30.75, 1.0);
        case_end();

        // 0 1 1 0 with INC rising in the second 1: back over that rise and over it again
        case_begin("s1_repeat");
        restart(0.75);
        n = first_pattern(30, 4'b0110);
        move_to(n + 0.7, 1.0);
        disturb(1'b1);
        move_to(n + 0.3, 1.0);
        move_to(n + 0.5, 1.0);
        expect_cleared(LATENCY);
        resume();
        move_to(n + 30.75, 1.0);
        case_end();

        // The same move inside a run of equal bits is seen by no check until the window's
        // own position leaves the run, so the window leads by one element until then.
        case_begin("run_ambiguity");
        restart(0.75);
        n = first_run_middle(30);
        last = run_end(n);
        move_to(n + 0.7, 1.0);
        disturb(1'b1);
        move_to(n + 0.3, 1.0);
        ahead = 1;
        hold_valid = 1'b1;
        move_to(last + 0.25, 1.0);
        hold_valid = 1'b0;
        move_to(last + 0.5, 1.0);
        expect_cleared(LATENCY);
        ahead = 0;
        resume();
        move_to(n + 30.75, 1.0);
        case_end();

        // stall inside an element: valid holds for three half periods, falls by five
        case_begin("stall");
        restart(0.75);
        n = 40;
        move_to(n + 0.75, 1.0);
        edge_time = $realtime - ELEMENT / 4.0;
        velocity = 0.0;
        disturb(1'b1);
        #(edge_time + 3.0 * ELEMENT / 2.0 - $realtime);
        check(valid === 1'b1, "valid three half periods into a stall");
        #(2.0 * ELEMENT / 2.0);
        check(valid === 1'b0, "valid five half periods into a stall");
        #(20.0 * ELEMENT);
        check(valid === 1'b0, "valid during a stall");
        resume();
        move_to(n + 30.75, 1.0);
        case_end();

        // reset asserted in mid-element with the shaft moving
        case_begin("reset");
        restart(0.75);
        n = 40;
        move_to(n + 0.1, 1.0);
        #3.0 rst_n = 1'b0;
        #1.0 check(valid === 1'b0 && window === 9'd0 && disagree === 1'b0 && half_period === 16'd0,
                   "outputs at reset assertion");
        disturb(1'b0);
        run_for(ELEMENT / 10.0);
        check(valid === 1'b0 && window === 9'd0, "outputs during reset");
        rst_n = 1'b1;
        resume();
        minimum_reads = FIRST_READS;
        move_to(n + 30.75, 1.0);
        case_end();

        // M2 element dark: the reads disagree, M1 still gives the code
        case_begin("disagree_m2");
        restart(0.75);
        dark_m2_first = first_one(30);
        dark_m2_last = dark_m2_first;
        move_to(dark_m2_first + 30.75, 1.0);
        case_end();

        // M1 element dark: the reads disagree and the wrong bit breaks the recurrence
        case_begin("disagree_m1");
        restart(0.75);
        dark_m1_first = first_one(30);
        dark_m1_last = dark_m1_first;
        move_to(dark_m1_first, 1.0);
        disturb(1'b0);
        move_to(dark_m1_first + 0.5, 1.0);
        expect_cleared(LATENCY);
        move_to(dark_m1_first + 1.0, 1.0);
        resume();
        move_to(dark_m1_first + 30.75, 1.0);
        case_end();

        // M1 dark over 25 elements: a window of zeros is no state of the code
        case_begin("dark_m1");
        restart(0.75);
        dark_m1_first = 30;
        dark_m1_last = 54;
        n = first_one(30);
        move_to(30.0, 1.0);
        disturb(1'b0);
        move_to(n + 0.5, 1.0);
        expect_cleared(LATENCY);
        move_to(n + 1.0, 1.0);
        hold_invalid = 1'b1;
        move_to(55.0, 1.0);
        hold_invalid = 1'b0;
        resume();
        move_to(85.75, 1.0);
        case_end();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
