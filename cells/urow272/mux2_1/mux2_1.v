// urow272__mux2_1: functional model.  Port order follows the schematic.
`timescale 1ns/1ps
module urow272__mux2_1 (A0, A1, S, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A0, A1, S;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = S ? A1 : A0;
endmodule
