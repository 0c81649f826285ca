// ilde_block with bit 0 written as Verilog gates, which are no library cells; the netlist check must refuse them
module ilde_block (A, B, P);
  input [3:0] A;
  input [3:0] B;
  output [4:0] P;

  wire [2:0] carry;

  assign P[0] = A[0] ^ B[0];
  and carry0 (carry[0], A[0], B[0]);
  ilde_fa_1 add1 (.A(A[1]), .B(B[1]), .CIN(carry[0]), .SUM(P[1]), .COUT(carry[1]));
  ilde_fa_1 add2 (.A(A[2]), .B(B[2]), .CIN(carry[1]), .SUM(P[2]), .COUT(carry[2]));
  ilde_fa_1 add3 (.A(A[3]), .B(B[3]), .CIN(carry[2]), .SUM(P[3]), .COUT(P[4]));
endmodule
