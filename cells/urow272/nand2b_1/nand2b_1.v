// urow272__nand2b_1: Y = !(!A_N & B)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
`timescale 1ns/1ps
module urow272__nand2b_1 (A_N, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A_N, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire ai;
  assign ai = ~A_N;
  assign Y = ~(B & ai);
endmodule
