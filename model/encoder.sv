// Light on the three tracks of the reflective encoder at a given shaft position.
`timescale 1ns/1ps

module encoder_optics #(
    parameter real LIGHT = 1.0              // share of the nominal peak light
) (
    input  real position,                   // shaft position in code elements
    output real m1,
    output real m2,
    output real inc
);

    // M-CODE
    // x^9 + x^5 + 1 from state 1, so b[n] = b[n-9] ^ b[n-5]; elements 24 to 39 read
    // 1001110010101011, as in the function bench.
    localparam int LENGTH = 511;
    bit code [0:LENGTH-1];

    bit [8:0] state;

    initial begin
        state = 9'd1;
        for (int n = 0; n < LENGTH; n++) begin
            code[n] = state[0];
            state = {state[0] ^ state[4], state[8:1]};
        end
    end

    function automatic real rcos(input real x);
        if (x <= 0.0) return 0.0;
        if (x >= 1.0) return 1.0;
        return 0.5 - 0.5 * $cos(3.14159265358979 * x);
    endfunction

    function automatic int element(input real where);
        int n;
        n = $rtoi($floor(where)) % LENGTH;
        return n < 0 ? n + LENGTH : n;
    endfunction

    // Each edge is a raised cosine a quarter element long, centred on the boundary.
    function automatic real code_light(input real where);
        real boundary, offset;
        boundary = $floor(where + 0.5);
        offset = where - boundary;
        if (offset > -0.125 && offset < 0.125)
            return code[element(boundary - 1.0)]
                + (real'(code[element(boundary)]) - real'(code[element(boundary - 1.0)]))
                * rcos(4.0 * offset + 0.5);
        return code[element(where)];
    endfunction

    // INC rises at the centre of each M1 element and falls at the centre of each M2 element.
    function automatic real clock_light(input real where);
        real phase;
        phase = (where - 0.375) - $floor(where - 0.375);
        return rcos(4.0 * phase) - rcos(4.0 * phase - 2.0);
    endfunction

    assign m1 = LIGHT * code_light(position);
    assign m2 = LIGHT * code_light(position - 0.5);
    assign inc = LIGHT * clock_light(position);

endmodule
