// Supply level decoder

module decoder (
    input  logic [3:1] t,
    input  logic       RST_N,
    input  logic       pg,
    output logic [4:1] sel,
    output logic [4:2] above
);

    logic enable;

    assign enable = RST_N & pg;

    // Count ones into a corrected thermometer
    // Each bit is a positive unate function of t, so one comparator edge moves
    // exactly one bit, and monotonically.
    assign above[4] = enable & (t[1] | t[2] | t[3]);
    assign above[3] = enable & (t[1] & t[2] | t[2] & t[3] | t[1] & t[3]);
    assign above[2] = enable & t[1] & t[2] & t[3];

    // Select the band between adjacent thermometer bits
    // A select reads two bits of which at most one moves on a single edge, so it
    // cannot glitch.
    assign sel[4] = enable & ~above[4];
    assign sel[3] = above[4] & ~above[3];
    assign sel[2] = above[3] & ~above[2];
    assign sel[1] = above[2];

endmodule
