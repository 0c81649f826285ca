module ilde_block_model (A, B, P, CLK, DA, DA_N, DB, DB_N, DC, DC_N, DS, DS_N, DCO, DCO_N);
  input [3:0] A;
  input [3:0] B;
  output [4:0] P;
  input CLK;
  input DA, DA_N, DB, DB_N, DC, DC_N;
  output reg DS, DS_N, DCO, DCO_N;

  assign P = A + B;

  // A rail is set while CLK is high and its pull-down conducts, and is
  // cleared only while CLK is low, so it holds when the inputs fall.
  always @* begin
    if (!CLK) begin
      {DS, DS_N, DCO, DCO_N} = 4'b0000;
    end else begin
      if (DA & DB_N & DC_N | DA_N & DB & DC_N | DA_N & DB_N & DC | DA & DB & DC) DS = 1'b1;
      if (DA_N & DB & DC | DA & DB_N & DC | DA & DB & DC_N | DA_N & DB_N & DC_N) DS_N = 1'b1;
      if (DA & DB | DA & DC | DB & DC) DCO = 1'b1;
      if (DA_N & DB_N | DA_N & DC_N | DB_N & DC_N) DCO_N = 1'b1;
    end
  end
endmodule
