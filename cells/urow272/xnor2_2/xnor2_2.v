// urow272__xnor2_2: functional model.  Port order follows the schematic.
`timescale 1ns/1ps
module urow272__xnor2_2 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(A ^ B);
endmodule
