// urow272__nor2b_1: Y = !(A | !B_N)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
`timescale 1ns/1ps
module urow272__nor2b_1 (A, B_N, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A, B_N;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire bi;
  assign bi = ~B_N;
  assign Y = ~(bi | A);
endmodule
