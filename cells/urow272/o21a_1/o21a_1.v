// urow272__o21a_1: X = (A1 | A2) & B1
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
`timescale 1ns/1ps
module urow272__o21a_1 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A1, A2, B1;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire nx;
  assign nx = ~(B1 & (A1 | A2));
  assign X = ~nx;
endmodule
