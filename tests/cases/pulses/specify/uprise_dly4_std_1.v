// Test view: the specify form, whose path delay rejects a narrower pulse
`timescale 1ns / 1ps

module uprise_dly4_std_1 (A, VGND, VPWR, X);
    input  A;
    inout  VGND;
    inout  VPWR;
    output X;

    buf (X, A);

    specify
        (A => X) = (0.1721, 0.1763);
    endspecify
endmodule
