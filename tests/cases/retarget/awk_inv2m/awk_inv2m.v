// urow272__awk_inv2m: functional model (retargeter test case).  Port order follows the schematic.
`timescale 1ns/1ps
module urow272__awk_inv2m (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~A;
endmodule
