`timescale 1ns / 1ps

module tb_ilde_block;
  // the adder's 8 inputs, every combination once
  localparam integer VECTORS = 256;
  // the dynamic adder's 3 operands, every combination once, with 4 checks
  // each and a last one of precharge
  localparam integer DYNAMIC_VECTORS = 8;
  localparam integer DYNAMIC_CHECKS = 4 * DYNAMIC_VECTORS + 1;
  localparam integer SETTLE = 10;

  reg [3:0] a, b;
  wire [4:0] p, expected;
  integer vector, applied, mismatches;

  reg clk;
  reg da, da_n, db, db_n, dc, dc_n;
  wire ds, ds_n, dco, dco_n;
  wire [3:0] rails;
  integer dynamic_applied, checks, dynamic_mismatches;

  ilde_block dut (.A(a), .B(b), .P(p), .CLK(clk),
                  .DA(da), .DA_N(da_n), .DB(db), .DB_N(db_n), .DC(dc), .DC_N(dc_n),
                  .DS(ds), .DS_N(ds_n), .DCO(dco), .DCO_N(dco_n));

  // expected outputs
  ilde_block_model reference (.A(a), .B(b), .P(expected), .CLK(clk),
                              .DA(da), .DA_N(da_n), .DB(db), .DB_N(db_n), .DC(dc), .DC_N(dc_n),
                              .DS(rails[3]), .DS_N(rails[2]), .DCO(rails[1]), .DCO_N(rails[0]));

  // outputs as {DS, DS_N, DCO, DCO_N}; !== so that an x or z output counts as a mismatch
  task check_rails(input string phase);
    begin
      checks = checks + 1;
      if (^rails === 1'bx) $fatal(1, "the model gives %b in %0s", rails, phase);
      if ({ds, ds_n, dco, dco_n} !== rails) begin
        dynamic_mismatches = dynamic_mismatches + 1;
        if (dynamic_mismatches <= 10)
          $display("mismatch: %0s A=%b B=%b CIN=%b DS,DS_N,DCO,DCO_N=%b, expected %b",
                   phase, vector[2], vector[1], vector[0], {ds, ds_n, dco, dco_n}, rails);
      end
    end
  endtask

  initial begin
    // the dynamic adder stays in precharge while the adder runs
    clk = 0;
    {da, da_n, db, db_n, dc, dc_n} = 6'b0;

    // ripple-carry adder
    applied = 0;
    mismatches = 0;
    for (vector = 0; vector < VECTORS; vector = vector + 1) begin
      {a, b} = vector[7:0];
      #SETTLE;
      applied = applied + 1;
      if (^expected === 1'bx) $fatal(1, "the model gives P=%b", expected);
      // !== so that an x or z output counts as a mismatch
      if (p !== expected) begin
        mismatches = mismatches + 1;
        if (mismatches <= 10)
          $display("mismatch: A=%0d B=%0d P=%b, expected %b", a, b, p, expected);
      end
    end

    // dynamic full adder
    // Rails move only while CLK is low or fall while it is high, because a
    // rail that rises during evaluation would discharge a node that must hold.
    dynamic_applied = 0;
    checks = 0;
    dynamic_mismatches = 0;
    for (vector = 0; vector < DYNAMIC_VECTORS; vector = vector + 1) begin
      clk = 0;
      {da, da_n, db, db_n, dc, dc_n} = 6'b0;
      #SETTLE;
      check_rails("precharge");

      {da, db, dc} = vector[2:0];
      {da_n, db_n, dc_n} = ~vector[2:0];
      #SETTLE;
      check_rails("set-up");

      clk = 1;
      #SETTLE;
      check_rails("evaluate");

      {da, da_n, db, db_n, dc, dc_n} = 6'b0;
      #SETTLE;
      check_rails("hold");
      dynamic_applied = dynamic_applied + 1;
    end
    clk = 0;
    {da, da_n, db, db_n, dc, dc_n} = 6'b0;
    #SETTLE;
    check_rails("precharge");

    $display("vectors: %0d of %0d, mismatches: %0d", applied, VECTORS, mismatches);
    $display("dynamic vectors: %0d of %0d, checks: %0d of %0d, mismatches: %0d",
             dynamic_applied, DYNAMIC_VECTORS, checks, DYNAMIC_CHECKS, dynamic_mismatches);
    if (applied != VECTORS) $fatal(1, "the testbench applied %0d vectors, not %0d", applied, VECTORS);
    if (mismatches != 0) $fatal(1, "%0d mismatches", mismatches);
    if (dynamic_applied != DYNAMIC_VECTORS || checks != DYNAMIC_CHECKS)
      $fatal(1, "the testbench applied %0d dynamic vectors with %0d checks, not %0d with %0d",
             dynamic_applied, checks, DYNAMIC_VECTORS, DYNAMIC_CHECKS);
    if (dynamic_mismatches != 0) $fatal(1, "%0d mismatches of the dynamic adder", dynamic_mismatches);
    $display("PASS");
    $finish;
  end
endmodule
