// urow272__nor2_1: Y = !(A | B)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
`timescale 1ns/1ps
module urow272__nor2_1 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(A | B);
endmodule
