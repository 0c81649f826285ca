// routed netlist of ilde_block (OpenROAD write_verilog) with P[1] and P[2] exchanged at the SUM pins of add1 and add2; the gate-level simulation must fail on it
module ilde_block (CLK,
    DA,
    DA_N,
    DB,
    DB_N,
    DC,
    DCO,
    DCO_N,
    DC_N,
    DS,
    DS_N,
    A,
    B,
    P,
    VGND,
    VPWR);
 input CLK;
 input DA;
 input DA_N;
 input DB;
 input DB_N;
 input DC;
 output DCO;
 output DCO_N;
 input DC_N;
 output DS;
 output DS_N;
 input [3:0] A;
 input [3:0] B;
 output [4:0] P;
 inout VGND;
 inout VPWR;

 wire [2:0] carry;

 ilde_ha_1 add0 (.A(A[0]),
    .B(B[0]),
    .COUT(carry[0]),
    .SUM(P[0]));
 ilde_fa_1 add1 (.A(A[1]),
    .B(B[1]),
    .CIN(carry[0]),
    .COUT(carry[1]),
    .SUM(P[2]));
 ilde_fa_1 add2 (.A(A[2]),
    .B(B[2]),
    .CIN(carry[1]),
    .COUT(carry[2]),
    .SUM(P[1]));
 ilde_fa_1 add3 (.A(A[3]),
    .B(B[3]),
    .CIN(carry[2]),
    .COUT(P[4]),
    .SUM(P[3]));
 ilde_dfa_1 dadd (.A(DA),
    .B(DB),
    .CIN(DC),
    .COUT(DCO),
    .SUM(DS),
    .A_N(DA_N),
    .B_N(DB_N),
    .CIN_N(DC_N),
    .CLK(CLK),
    .SUM_N(DS_N),
    .COUT_N(DCO_N));
endmodule
