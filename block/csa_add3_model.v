module csa_add3_model (X, Y, Z, R);
  input [3:0] X;
  input [3:0] Y;
  input [3:0] Z;
  output [5:0] R;

  assign R = X + Y + Z;
endmodule
