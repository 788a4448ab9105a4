// Reads the centred M-code track on every incremental edge into a checked 9-bit window.
module track_select (
    input  logic       clk,                 // 20 MHz
    input  logic       rst_n,               // asserted low asynchronously, released on a clock
    input  logic       out_m1,
    input  logic       out_m2,
    input  logic       out_inc,
    output logic [8:0] window,              // window[0] is the newest element
    output logic       valid,
    output logic       disagree,            // M1 and M2 reads of the last element differ
    output logic [15:0] half_period         // clocks between the last two INC edges
);

    // RESET RELEASE
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // SYNCHRONISERS
    logic [1:0] sync_m1, sync_m2, sync_inc;
    logic       m1, m2, inc, m1_last, m2_last, inc_last;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            sync_m1 <= 2'b00;
            sync_m2 <= 2'b00;
            sync_inc <= 2'b00;
            m1_last <= 1'b0;
            m2_last <= 1'b0;
            inc_last <= 1'b0;
        end else begin
            sync_m1 <= {sync_m1[0], out_m1};
            sync_m2 <= {sync_m2[0], out_m2};
            sync_inc <= {sync_inc[0], out_inc};
            m1_last <= m1;
            m2_last <= m2;
            inc_last <= inc;
        end

    assign m1 = sync_m1[1];
    assign m2 = sync_m2[1];
    assign inc = sync_inc[1];

    // EDGES
    // No edge is taken until the synchronisers hold three real samples, so the reset
    // value of a stage never reads as an edge.
    logic [2:0] primed;
    logic       m1_edge, m2_edge, inc_edge, inc_rise, inc_fall;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) primed <= 3'b000;
        else          primed <= {primed[1:0], 1'b1};

    assign m1_edge = primed[2] & (m1 ^ m1_last);
    assign m2_edge = primed[2] & (m2 ^ m2_last);
    assign inc_edge = primed[2] & (inc ^ inc_last);
    assign inc_rise = inc_edge & inc;
    assign inc_fall = inc_edge & ~inc;

    // EDGE AGES
    // Each counts clocks since its last edge and saturates, so a stopped shaft reads as a stall.
    logic [15:0] since_inc;
    logic [13:0] since_m1, since_m2;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            since_inc <= '0;
            since_m1 <= '0;
            since_m2 <= '0;
        end else begin
            since_inc <= inc_edge ? 16'd1 : since_inc + {15'd0, ~&since_inc};
            since_m1 <= m1_edge ? 14'd1 : since_m1 + {13'd0, ~&since_m1};
            since_m2 <= m2_edge ? 14'd1 : since_m2 + {13'd0, ~&since_m2};
        end

    // HALF PERIOD
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) half_period <= '0;
        else if (inc_edge) half_period <= since_inc;

    // CLEARING RULES
    // An M edge within a quarter of the last half period of the INC edge at which its own
    // track is read means that track sits at its boundary. In forward motion the nearest
    // legal M edge is a whole half period away, and still half of one after a 2:1 speed-up.
    logic [13:0] guard;
    logic        m1_at_rise, m2_at_fall, speed_jump, stall, clear;

    assign guard = half_period[15:2];

    assign m1_at_rise = (inc_rise && (m1_edge || since_m1 < guard))
                      || (m1_edge && inc && since_inc < {2'b00, guard});
    assign m2_at_fall = (inc_fall && (m2_edge || since_m2 < guard))
                      || (m2_edge && !inc && since_inc < {2'b00, guard});

    assign speed_jump = inc_edge && ({1'b0, since_inc} > {half_period, 1'b0}
                                     || {1'b0, half_period} > {since_inc, 1'b0});

    // Stall after four half periods without an INC edge, or once the age saturates.
    assign stall = &since_inc || {2'b00, since_inc} >= {half_period, 2'b00};

    assign clear = m1_at_rise || m2_at_fall || speed_jump || stall;

    // WINDOW AND RECURRENCE
    // b[n] = b[n-9] ^ b[n-5] for x^9 + x^5 + 1. The all-zero state is not part of the code.
    logic [8:0] shifted;
    logic       follows;
    logic [3:0] filled, trusted;
    logic       m1_read;

    assign shifted = {window[7:0], m1};
    assign follows = (m1 == (window[8] ^ window[4])) && |shifted;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            window <= '0;
            filled <= '0;
            trusted <= '0;
            m1_read <= 1'b0;
            disagree <= 1'b0;
        end else begin
            if (inc_rise) begin
                window <= shifted;
                m1_read <= 1'b1;
                if (filled != 4'd9) filled <= filled + 4'd1;
            end

            if (inc_fall && m1_read) begin
                disagree <= m2 != window[0];
                m1_read <= 1'b0;
            end

            if (clear || (inc_rise && filled == 4'd9 && !follows))
                trusted <= '0;
            else if (inc_rise && filled == 4'd9 && trusted != 4'd9)
                trusted <= trusted + 4'd1;
        end

    assign valid = trusted == 4'd9;

endmodule
