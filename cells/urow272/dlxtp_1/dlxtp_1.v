// urow272__dlxtp_1: D latch, transparent while GATE is high.  Port order follows the schematic.
`timescale 1ns/1ps
module urow272__dlxtp_1 (D, GATE, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
  input D, GATE;
  output Q;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  reg Q;
  always @* if (GATE) Q = D;
endmodule
