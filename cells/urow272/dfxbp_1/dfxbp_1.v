// urow272__dfxbp_1: D flip-flop, rising edge, Q and Q_N.  Port order follows the schematic (char/flop/gen.py).
`timescale 1ns/1ps
module urow272__dfxbp_1 (CLK, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q, Q_N);
  input CLK, D;
  output Q, Q_N;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  reg Q, Q_N;
  always @(posedge CLK) Q <= D;
  always @* Q_N = !Q;
endmodule
