// ----------------------------------------------------------------------
// cicar_ddr.sv           Glitch-free two-edge output register
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

// q takes rise_value at each rising edge of clk and fall_value at each
// falling edge. Exactly one of the two flops changes at a time, so the
// XOR output is free of glitches.
module cicar_ddr #(
  parameter logic INIT = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic rise_value,
  input  logic fall_value,
  output logic q
);

  logic pos, neg;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) pos <= INIT;
    else        pos <= rise_value ^ neg;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) neg <= 1'b0;
    else        neg <= fall_value ^ pos;

  assign q = pos ^ neg;

endmodule
