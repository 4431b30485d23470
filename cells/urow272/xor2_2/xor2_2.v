// urow272__xor2_2: functional model.  Port order follows the schematic.
`timescale 1ns/1ps
module urow272__xor2_2 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A, B;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = A ^ B;
endmodule
