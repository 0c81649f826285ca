// ilde_block with bit 2 in a cell of no library (nokit_fa_1); the netlist check must refuse it
module ilde_block (A, B, P);
  input [3:0] A;
  input [3:0] B;
  output [4:0] P;

  wire [2:0] carry;

  ilde_ha_1 add0 (.A(A[0]), .B(B[0]), .SUM(P[0]), .COUT(carry[0]));
  ilde_fa_1 add1 (.A(A[1]), .B(B[1]), .CIN(carry[0]), .SUM(P[1]), .COUT(carry[1]));
  nokit_fa_1 add2 (.A(A[2]), .B(B[2]), .CIN(carry[1]), .SUM(P[2]), .COUT(carry[2]));
  ilde_fa_1 add3 (.A(A[3]), .B(B[3]), .CIN(carry[2]), .SUM(P[3]), .COUT(P[4]));
endmodule
