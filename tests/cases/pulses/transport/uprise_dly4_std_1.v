// Test view: transport delay to the faster edge, the slower one waits the rest
`timescale 1ns / 100fs

module uprise_dly4_std_1 (A, VGND, VPWR, X);
    input  A;
    inout  VGND;
    inout  VPWR;
    output X;

    reg    early;

    always begin
        early <= #0.1721 A;
        @(A);
    end

    buf #(0.0000, 0.0042) (X, early);
endmodule
