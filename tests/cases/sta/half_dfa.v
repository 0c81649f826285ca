module ilde_block (A,
    B,
    P,
    CLK,
    DA,
    DA_N,
    DB,
    DB_N,
    DC,
    DC_N,
    DS,
    DS_N,
    DCO,
    DCO_N,
    VGND,
    VPWR);
 input [0:0] A;
 input [0:0] B;
 output [1:0] P;
 input CLK;
 input DA;
 input DA_N;
 input DB;
 input DB_N;
 input DC;
 input DC_N;
 output DS;
 output DS_N;
 output DCO;
 output DCO_N;
 inout VGND;
 inout VPWR;

 ilde_ha_1 add0 (.A(A[0]),
    .B(B[0]),
    .COUT(P[1]),
    .SUM(P[0]));
 ilde_dfa_1 dadd (.A(DA),
    .A_N(DA_N),
    .B(DB),
    .B_N(DB_N),
    .CIN(DC),
    .CIN_N(DC_N),
    .CLK(CLK),
    .COUT(DCO),
    .COUT_N(DCO_N),
    .SUM(DS),
    .SUM_N(DS_N));
endmodule
