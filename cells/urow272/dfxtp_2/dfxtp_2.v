// urow272__dfxtp_2: D flip-flop, rising edge, Q, drive 2.  Port order follows the schematic (char/flop/gen.py).
`timescale 1ns/1ps
module urow272__dfxtp_2 (CLK, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
  input CLK, D;
  output Q;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  reg Q;
  always @(posedge CLK) Q <= D;
endmodule
