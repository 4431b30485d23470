// urow272__a21oi_1: Y = !((A1 & A2) | B1)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
`timescale 1ns/1ps
module urow272__a21oi_1 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A1, A2, B1;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~((A1 & A2) | B1);
endmodule
