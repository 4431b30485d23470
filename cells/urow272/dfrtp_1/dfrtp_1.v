// urow272__dfrtp_1: D flip-flop, rising edge, active-low asynchronous reset, Q.  Port order follows the schematic (char/flop/gen.py).
`timescale 1ns/1ps
module urow272__dfrtp_1 (CLK, D, RESET_B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
  input CLK, D, RESET_B;
  output Q;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  reg Q;
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0; else Q <= D;
endmodule
