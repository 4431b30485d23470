`timescale 1ns/1ps
// urow272: functional models, collected by urowlift characterize

// urow272__buf_2: functional model.  Port order follows the schematic.
module urow272__buf_2 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = A;
endmodule

// urow272__buf_8: functional model.  Port order follows the schematic.
module urow272__buf_8 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = A;
endmodule

// urow272__clkbuf_4: functional model.  Port order follows the schematic.
module urow272__clkbuf_4 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = A;
endmodule

// urow272__conb_1: functional model.  Port order follows the schematic.
module urow272__conb_1 (HI, LO `ifdef USE_POWER_PINS , VGND, VNB, VPB, VPWR `endif);
  output HI, LO;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule

// urow272__decap_8: functional model.  Port order follows the schematic.
module urow272__decap_8 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
  // no logic: decap_8 only supplies the row (wells, rails, fill or capacitance)
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule

// urow272__dlclkp_1: clock gate.  EN follows GATE while CLK is low and holds while CLK is
// high; GCLK = CLK & EN.  Port order follows the schematic.
module urow272__dlclkp_1 (CLK, GATE, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif GCLK);
  input CLK, GATE;
  output GCLK;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  reg en;
  always @* if (!CLK) en = GATE;
  assign GCLK = CLK & en;
endmodule

// urow272__dlclkp_4: clock gate.  EN follows GATE while CLK is low and holds while CLK is
// high; GCLK = CLK & EN.  Port order follows the schematic.
module urow272__dlclkp_4 (CLK, GATE, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif GCLK);
  input CLK, GATE;
  output GCLK;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  reg en;
  always @* if (!CLK) en = GATE;
  assign GCLK = CLK & en;
endmodule

// urow272__dlrtp_1: D latch, transparent while GATE is high; RESET_B low forces Q low.
// Port order follows the schematic.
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

// urow272__dlxbp_1: D latch, transparent while GATE is high; Q_N = !Q.  Port order follows
// the schematic.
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

// urow272__dlxtn_1: D latch, transparent while GATE_N is low.  Port order follows the schematic.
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

// urow272__dlxtp_1: D latch, transparent while GATE is high.  Port order follows the schematic.
module urow272__dlxtp_1 (D, GATE, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
  input D, GATE;
  output Q;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  reg Q;
  always @* if (GATE) Q = D;
endmodule

// urow272__domor8_cd_1: functional model of a domino OR8.  Port order follows the schematic.
// CLK low: precharge, X = 0.  CLK high: evaluate, X = A0|..|A7.
// Domino timing rule: the inputs must be stable (or only rise) before CLK
// rises and while CLK is high; once X has risen it stays high until CLK
// falls (the dynamic node does not recover), which the model keeps.
module urow272__domor8_cd_1 (A0, A1, A2, A3, A4, A5, A6, A7, CLK,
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

// urow272__domor8_cdf_1: functional model of a domino OR8.  Port order follows the schematic.
// CLK low: precharge, X = 0.  CLK high: evaluate, X = A0|..|A7.
// Domino timing rule: the inputs must be stable (or only rise) before CLK
// rises and while CLK is high; once X has risen it stays high until CLK
// falls (the dynamic node does not recover), which the model keeps.
module urow272__domor8_cdf_1 (A0, A1, A2, A3, A4, A5, A6, A7, CLK,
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

// urow272__domor8_cdf_2: functional model of a domino OR8.  Port order follows the schematic.
// CLK low: precharge, X = 0.  CLK high: evaluate, X = A0|..|A7.
// Domino timing rule: the inputs must be stable (or only rise) before CLK
// rises and while CLK is high; once X has risen it stays high until CLK
// falls (the dynamic node does not recover), which the model keeps.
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

// urow272__domor8_dfd_1: functional model of a domino OR8.  Port order follows the schematic.
// CLK low: precharge, X = 0.  CLK high: evaluate, X = A0|..|A7.
// Domino timing rule: the inputs must be stable (or only rise) before CLK
// rises and while CLK is high; once X has risen it stays high until CLK
// falls (the dynamic node does not recover), which the model keeps.
module urow272__domor8_dfd_1 (A0, A1, A2, A3, A4, A5, A6, A7, CLK,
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

// urow272__domor8_k3_1: functional model of a domino OR8.  Port order follows the schematic.
// CLK low: precharge, X = 0.  CLK high: evaluate, X = A0|..|A7.
// Domino timing rule: the inputs must be stable (or only rise) before CLK
// rises and while CLK is high; once X has risen it stays high until CLK
// falls (the dynamic node does not recover), which the model keeps.
module urow272__domor8_k3_1 (A0, A1, A2, A3, A4, A5, A6, A7, CLK,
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

// urow272__domor8_sk2_1: functional model of a domino OR8.  Port order follows the schematic.
// CLK low: precharge, X = 0.  CLK high: evaluate, X = A0|..|A7.
// Domino timing rule: the inputs must be stable (or only rise) before CLK
// rises and while CLK is high; once X has risen it stays high until CLK
// falls (the dynamic node does not recover), which the model keeps.
module urow272__domor8_sk2_1 (A0, A1, A2, A3, A4, A5, A6, A7, CLK,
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

// urow272__fill_1: functional model.  Port order follows the schematic.
module urow272__fill_1 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
  // no logic: fill_1 only supplies the row (wells, rails, fill or capacitance)
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule

// urow272__fill_2: functional model.  Port order follows the schematic.
module urow272__fill_2 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
  // no logic: fill_2 only supplies the row (wells, rails, fill or capacitance)
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule

// urow272__inv_1: functional model.  Port order follows the schematic.
module urow272__inv_1 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~A;
endmodule

// urow272__inv_4: functional model.  Port order follows the schematic.
module urow272__inv_4 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~A;
endmodule

// urow272__sdlclkp_1: scan clock gate.  EN follows GATE | SCE while CLK is low and holds
// while CLK is high; GCLK = CLK & EN.  Port order follows the schematic.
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

// urow272__tap_1: functional model.  Port order follows the schematic.
module urow272__tap_1 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
  // no logic: tap_1 only supplies the row (wells, rails, fill or capacitance)
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule
