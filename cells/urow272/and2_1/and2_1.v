// urow272__and2_1: X = A & B
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
`timescale 1ns/1ps
module urow272__and2_1 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A, B;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire nx;
  assign nx = ~(A & B);
  assign X = ~nx;
endmodule
