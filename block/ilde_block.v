module ilde_block (A, B, P, CLK, DA, DA_N, DB, DB_N, DC, DC_N, DS, DS_N, DCO, DCO_N);
  input [3:0] A;
  input [3:0] B;
  output [4:0] P;
  input CLK;
  input DA, DA_N, DB, DB_N, DC, DC_N;
  output DS, DS_N, DCO, DCO_N;

  wire [2:0] carry;

  // ripple-carry adder, P = A + B
  ilde_ha_1 add0 (.A(A[0]), .B(B[0]), .SUM(P[0]), .COUT(carry[0]));
  ilde_fa_1 add1 (.A(A[1]), .B(B[1]), .CIN(carry[0]), .SUM(P[1]), .COUT(carry[1]));
  ilde_fa_1 add2 (.A(A[2]), .B(B[2]), .CIN(carry[1]), .SUM(P[2]), .COUT(carry[2]));
  ilde_fa_1 add3 (.A(A[3]), .B(B[3]), .CIN(carry[2]), .SUM(P[3]), .COUT(P[4]));

  // dual-rail dynamic full adder
  ilde_dfa_1 dadd (.A(DA), .A_N(DA_N), .B(DB), .B_N(DB_N), .CIN(DC), .CIN_N(DC_N), .CLK(CLK),
                   .SUM(DS), .SUM_N(DS_N), .COUT(DCO), .COUT_N(DCO_N));
endmodule
