// a 2-bit adder whose top sum bit is tied low; the netlist check must refuse P[2]
module constant_output (A, B, P);
  input [1:0] A;
  input [1:0] B;
  output [2:0] P;

  wire carry;

  ilde_ha_1 add0 (.A(A[0]), .B(B[0]), .SUM(P[0]), .COUT(carry));
  ilde_ha_1 add1 (.A(A[1]), .B(B[1]), .SUM(P[1]), .COUT());
  assign P[2] = 1'b0;
endmodule
