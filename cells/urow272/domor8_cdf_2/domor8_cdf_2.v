// urow272__domor8_cdf_2: functional model of a domino OR8.  Port order follows the schematic.
// CLK low: precharge, X = 0.  CLK high: evaluate, X = A0|..|A7.
// Domino timing rule: the inputs must be stable (or only rise) before CLK
// rises and while CLK is high; once X has risen it stays high until CLK
// falls (the dynamic node does not recover), which the model keeps.
`timescale 1ns/1ps
module urow272__domor8_cdf_2 (A0, A1, A2, A3, A4, A5, A6, A7, CLK,
`ifdef USE_POWER_PINS
  VGND, VNB, VPB, VPWR,
`endif
  X);
  input A0, A1, A2, A3, A4, A5, A6, A7, CLK;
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
    else if (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7) x_r = 1'b1;
  assign X = x_r;
endmodule
