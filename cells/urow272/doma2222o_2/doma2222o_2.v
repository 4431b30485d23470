// urow272__doma2222o_2: functional model of a domino AND-OR 2-2-2-2.  Port order follows the schematic.
// CLK low: precharge, X = 0.  CLK high: evaluate, X = A1.A2 + B1.B2 + C1.C2 + D1.D2.
// Domino timing rule: the inputs must be stable (or only rise) before CLK
// rises and while CLK is high; once X has risen it stays high until CLK
// falls (the dynamic node does not recover), which the model keeps.
`timescale 1ns/1ps
module urow272__doma2222o_2 (A1, A2, B1, B2, C1, C2, D1, D2, CLK,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X);
  input A1, A2, B1, B2, C1, C2, D1, D2, CLK;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  reg x_r;
  always @(*)
    if (!CLK) x_r = 1'b0;
    else if ((A1 & A2) | (B1 & B2) | (C1 & C2) | (D1 & D2)) x_r = 1'b1;
  assign X = x_r;
endmodule
