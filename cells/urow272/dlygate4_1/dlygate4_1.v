// urow272__dlygate4_1: functional model.  Port order follows the schematic.
`timescale 1ns/1ps
module urow272__dlygate4_1 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = A;
endmodule
