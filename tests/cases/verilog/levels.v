// Test bench: X of the view DUT after A rests at 0, 1, x, z and 0 again
`timescale 1ns / 100fs

module levels_bench;
    reg     A = 1'b0;
    wire    X;
    supply0 VGND;
    supply1 VPWR;

    `DUT dut (.A(A), .VGND(VGND), .VPWR(VPWR), .X(X));

    initial begin
        #10 $display("A %b X %b", A, X);
        A = 1'b1;
        #10 $display("A %b X %b", A, X);
        A = 1'bx;
        #10 $display("A %b X %b", A, X);
        A = 1'bz;
        #10 $display("A %b X %b", A, X);
        A = 1'b0;
        #10 $display("A %b X %b", A, X);
        $finish;
    end
endmodule
