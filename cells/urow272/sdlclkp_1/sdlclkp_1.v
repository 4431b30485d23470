// urow272__sdlclkp_1: scan clock gate.  EN follows GATE | SCE while CLK is low and holds
// while CLK is high; GCLK = CLK & EN.  Port order follows the schematic.
`timescale 1ns/1ps
module urow272__sdlclkp_1 (CLK, GATE, SCE, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif GCLK);
  input CLK, GATE, SCE;
  output GCLK;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  reg en;
  always @* if (!CLK) en = GATE | SCE;
  assign GCLK = CLK & en;
endmodule
