// a 2-bit adder whose carry input comes from a wire assigned 1'b1; the netlist check must refuse the wire one
module constant_wire (A, B, P);
  input [1:0] A;
  input [1:0] B;
  output [2:0] P;

  wire carry;
  wire one;

  assign one = 1'b1;
  ilde_fa_1 add0 (.A(A[0]), .B(B[0]), .CIN(one), .SUM(P[0]), .COUT(carry));
  ilde_fa_1 add1 (.A(A[1]), .B(B[1]), .CIN(carry), .SUM(P[1]), .COUT(P[2]));
endmodule
