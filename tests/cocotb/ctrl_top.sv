`timescale 1ns/1ps
module ctrl_top (
  input  logic clk,
  input  logic pd,
  input  logic cmp,
  input  logic sup,
  output logic shot_a,
  output logic shot_b,
  output logic ready,
  output logic byp,
  output logic gear
);

  // the rail stops the controller's clock in pd
  wire ckc = clk && !pd;
  ctrl dut (.clk(ckc), .pd, .cmp, .sup, .shot_a, .shot_b, .ready, .byp, .gear);

endmodule
