// urow272__dlxbp_1: D latch, transparent while GATE is high; Q_N = !Q.  Port order follows
// the schematic.
`timescale 1ns/1ps
module urow272__dlxbp_1 (D, GATE, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q, Q_N);
  input D, GATE;
  output Q, Q_N;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  reg Q;
  always @* if (GATE) Q = D;
  assign Q_N = ~Q;
endmodule
