// a 2-bit adder whose first full adder has its carry input tied low; the netlist check must refuse add0/CIN
module constant_input (A, B, P);
  input [1:0] A;
  input [1:0] B;
  output [2:0] P;

  wire carry;

  ilde_fa_1 add0 (.A(A[0]), .B(B[0]), .CIN(1'b0), .SUM(P[0]), .COUT(carry));
  ilde_fa_1 add1 (.A(A[1]), .B(B[1]), .CIN(carry), .SUM(P[1]), .COUT(P[2]));
endmodule
