`timescale 1ns / 1ps

module tb_ilde_block;
  // the adder's 8 inputs, every combination once
  localparam integer VECTORS = 256;
  localparam integer SETTLE = 10;

  reg [3:0] a, b;
  reg [4:0] expected;
  wire [4:0] p;
  integer vector, applied, mismatches;

  ilde_block dut (.A(a), .B(b), .P(p));

  initial begin
    applied = 0;
    mismatches = 0;
    for (vector = 0; vector < VECTORS; vector = vector + 1) begin
      {a, b} = vector[7:0];
      expected = a + b;
      #SETTLE;
      applied = applied + 1;
      // !== so that an x or z output counts as a mismatch
      if (p !== expected) begin
        mismatches = mismatches + 1;
        if (mismatches <= 10)
          $display("mismatch: A=%0d B=%0d P=%b, expected %b", a, b, p, expected);
      end
    end

    $display("vectors: %0d of %0d, mismatches: %0d", applied, VECTORS, mismatches);
    if (applied != VECTORS) $fatal(1, "the testbench applied %0d vectors, not %0d", applied, VECTORS);
    if (mismatches != 0) $fatal(1, "%0d mismatches", mismatches);
    $display("PASS");
    $finish;
  end
endmodule
