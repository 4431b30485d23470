// urow272__dfstp_1: D flip-flop, rising edge, active-low asynchronous set, Q.  Port order follows the schematic (char/flop/gen.py).
`timescale 1ns/1ps
module urow272__dfstp_1 (CLK, D, SET_B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
  input CLK, D, SET_B;
  output Q;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  reg Q;
  always @(posedge CLK or negedge SET_B)
    if (!SET_B) Q <= 1'b1; else Q <= D;
endmodule
