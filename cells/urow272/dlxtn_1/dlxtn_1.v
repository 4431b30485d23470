// urow272__dlxtn_1: D latch, transparent while GATE_N is low.  Port order follows the schematic.
`timescale 1ns/1ps
module urow272__dlxtn_1 (D, GATE_N, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
  input D, GATE_N;
  output Q;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  reg Q;
  always @* if (!GATE_N) Q = D;
endmodule
