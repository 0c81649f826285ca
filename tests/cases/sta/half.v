module ilde_block (A,
    B,
    P,
    VGND,
    VPWR);
 input [0:0] A;
 input [0:0] B;
 output [1:0] P;
 inout VGND;
 inout VPWR;

 ilde_ha_1 add0 (.A(A[0]),
    .B(B[0]),
    .COUT(P[1]),
    .SUM(P[0]));
endmodule
