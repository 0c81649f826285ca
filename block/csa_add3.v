module csa_add3 (X, Y, Z, R);
  input [3:0] X;
  input [3:0] Y;
  input [3:0] Z;
  output [5:0] R;

  wire [3:1] sum;
  wire [3:0] carry;
  wire [3:1] ripple;

  // carry-save row, X + Y + Z = sum + 2 carry
  ilde_fa_1 save0 (.A(X[0]), .B(Y[0]), .CIN(Z[0]), .SUM(R[0]), .COUT(carry[0]));
  ilde_fa_1 save1 (.A(X[1]), .B(Y[1]), .CIN(Z[1]), .SUM(sum[1]), .COUT(carry[1]));
  ilde_fa_1 save2 (.A(X[2]), .B(Y[2]), .CIN(Z[2]), .SUM(sum[2]), .COUT(carry[2]));
  ilde_fa_1 save3 (.A(X[3]), .B(Y[3]), .CIN(Z[3]), .SUM(sum[3]), .COUT(carry[3]));

  // ripple of the sum row and the shifted carry row
  ilde_ha_1 add1 (.A(sum[1]), .B(carry[0]), .SUM(R[1]), .COUT(ripple[1]));
  ilde_fa_1 add2 (.A(sum[2]), .B(carry[1]), .CIN(ripple[1]), .SUM(R[2]), .COUT(ripple[2]));
  ilde_fa_1 add3 (.A(sum[3]), .B(carry[2]), .CIN(ripple[2]), .SUM(R[3]), .COUT(ripple[3]));
  ilde_ha_1 add4 (.A(carry[3]), .B(ripple[3]), .SUM(R[4]), .COUT(R[5]));
endmodule
