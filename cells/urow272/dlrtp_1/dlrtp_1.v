// urow272__dlrtp_1: D latch, transparent while GATE is high; RESET_B low forces Q low.
// Port order follows the schematic.
`timescale 1ns/1ps
module urow272__dlrtp_1 (D, GATE, RESET_B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
  input D, GATE, RESET_B;
  output Q;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  reg Q;
  always @* if (!RESET_B) Q = 1'b0; else if (GATE) Q = D;
endmodule
