`timescale 1ns/1ps
// urow272: functional models, collected by urowlift characterize

// urow272__a211oi_1: Y = !((A1 & A2) | B1 | C1)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__a211oi_1 (A1, A2, B1, C1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A1, A2, B1, C1;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~((A1 & A2) | B1 | C1);
endmodule

// urow272__a21o_1: X = (A1 & A2) | B1
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__a21o_1 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A1, A2, B1;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire nx;
  assign nx = ~((A1 & A2) | B1);
  assign X = ~nx;
endmodule

// urow272__a21o_2: X = (A1 & A2) | B1
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__a21o_2 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A1, A2, B1;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire nx;
  assign nx = ~((A1 & A2) | B1);
  assign X = ~nx;
endmodule

// urow272__a21oi_1: Y = !((A1 & A2) | B1)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__a21oi_1 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A1, A2, B1;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~((A1 & A2) | B1);
endmodule

// urow272__a21oi_2: Y = !((A1 & A2) | B1)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__a21oi_2 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A1, A2, B1;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~((A1 & A2) | B1);
endmodule

// urow272__a22oi_1: Y = !((A1 & A2) | (B1 & B2))
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__a22oi_1 (A1, A2, B1, B2, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A1, A2, B1, B2;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~((A1 & A2) | (B1 & B2));
endmodule

// urow272__a31oi_1: Y = !((A1 & A2 & A3) | B1)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__a31oi_1 (A1, A2, A3, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A1, A2, A3, B1;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~((A1 & A2 & A3) | B1);
endmodule

// urow272__and2_1: X = A & B
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__and2_1 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A, B;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire nx;
  assign nx = ~(A & B);
  assign X = ~nx;
endmodule

// urow272__and2_2: X = A & B
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__and2_2 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A, B;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire nx;
  assign nx = ~(A & B);
  assign X = ~nx;
endmodule

// urow272__and2_4: X = A & B
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__and2_4 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A, B;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire nx;
  assign nx = ~(A & B);
  assign X = ~nx;
endmodule

// urow272__and3_1: X = A & B & C
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__and3_1 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A, B, C;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire nx;
  assign nx = ~(A & B & C);
  assign X = ~nx;
endmodule

// urow272__and3_2: X = A & B & C
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__and3_2 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A, B, C;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire nx;
  assign nx = ~(A & B & C);
  assign X = ~nx;
endmodule

// urow272__and4_1: X = A & B & C & D
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__and4_1 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A, B, C, D;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire nx;
  assign nx = ~(A & B & C & D);
  assign X = ~nx;
endmodule

// urow272__and4_2: X = A & B & C & D
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__and4_2 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A, B, C, D;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire nx;
  assign nx = ~(A & B & C & D);
  assign X = ~nx;
endmodule

// urow272__buf_1: functional model.  Port order follows the schematic.
module urow272__buf_1 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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

// urow272__buf_16: functional model.  Port order follows the schematic.
module urow272__buf_16 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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

// urow272__buf_4: functional model.  Port order follows the schematic.
module urow272__buf_4 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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

// urow272__clkbuf_1: functional model.  Port order follows the schematic.
module urow272__clkbuf_1 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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

// urow272__clkbuf_16: functional model.  Port order follows the schematic.
module urow272__clkbuf_16 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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

// urow272__clkbuf_2: functional model.  Port order follows the schematic.
module urow272__clkbuf_2 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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

// urow272__clkbuf_8: functional model.  Port order follows the schematic.
module urow272__clkbuf_8 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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

// urow272__clkinv_1: functional model.  Port order follows the schematic.
module urow272__clkinv_1 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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

// urow272__clkinv_2: functional model.  Port order follows the schematic.
module urow272__clkinv_2 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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

// urow272__clkinv_4: functional model.  Port order follows the schematic.
module urow272__clkinv_4 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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

// urow272__clkinv_8: functional model.  Port order follows the schematic.
module urow272__clkinv_8 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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

// urow272__decap_12: functional model.  Port order follows the schematic.
module urow272__decap_12 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
  // no logic: decap_12 only supplies the row (wells, rails, fill or capacitance)
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule

// urow272__decap_4: functional model.  Port order follows the schematic.
module urow272__decap_4 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
  // no logic: decap_4 only supplies the row (wells, rails, fill or capacitance)
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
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

// urow272__dfrbp_1: D flip-flop, rising edge, active-low asynchronous reset, Q and Q_N.  Port order follows the schematic (char/flop/gen.py).
module urow272__dfrbp_1 (CLK, D, RESET_B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q, Q_N);
  input CLK, D, RESET_B;
  output Q, Q_N;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  reg Q, Q_N;
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0; else Q <= D;
  always @* Q_N = !Q;
endmodule

// urow272__dfrtp_1: D flip-flop, rising edge, active-low asynchronous reset, Q.  Port order follows the schematic (char/flop/gen.py).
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

// urow272__dfrtp_2: D flip-flop, rising edge, active-low asynchronous reset, Q, drive 2.  Port order follows the schematic (char/flop/gen.py).
module urow272__dfrtp_2 (CLK, D, RESET_B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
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

// urow272__dfstp_1: D flip-flop, rising edge, active-low asynchronous set, Q.  Port order follows the schematic (char/flop/gen.py).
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

// urow272__dfxbp_1: D flip-flop, rising edge, Q and Q_N.  Port order follows the schematic (char/flop/gen.py).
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

// urow272__dfxtp_1: D flip-flop, rising edge, Q.  Port order follows the schematic (char/flop/gen.py).
module urow272__dfxtp_1 (CLK, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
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

// urow272__dfxtp_2: D flip-flop, rising edge, Q, drive 2.  Port order follows the schematic (char/flop/gen.py).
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

// urow272__dfxtp_4: D flip-flop, rising edge, Q, drive 4.  Port order follows the schematic (char/flop/gen.py).
module urow272__dfxtp_4 (CLK, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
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

// urow272__dlygate4_1: functional model.  Port order follows the schematic.
module urow272__dlygate4_1 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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

// urow272__doma2222o_2: functional model of a domino AND-OR 2-2-2-2.  Port order follows the schematic.
// CLK low: precharge, X = 0.  CLK high: evaluate, X = A1.A2 + B1.B2 + C1.C2 + D1.D2.
// Domino timing rule: the inputs must be stable (or only rise) before CLK
// rises and while CLK is high; once X has risen it stays high until CLK
// falls (the dynamic node does not recover), which the model keeps.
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

// urow272__fill_4: functional model.  Port order follows the schematic.
module urow272__fill_4 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
  // no logic: fill_4 only supplies the row (wells, rails, fill or capacitance)
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule

// urow272__fill_8: functional model.  Port order follows the schematic.
module urow272__fill_8 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
  // no logic: fill_8 only supplies the row (wells, rails, fill or capacitance)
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

// urow272__inv_16: functional model.  Port order follows the schematic.
module urow272__inv_16 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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

// urow272__inv_2: functional model.  Port order follows the schematic.
module urow272__inv_2 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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

// urow272__inv_8: functional model.  Port order follows the schematic.
module urow272__inv_8 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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

// urow272__mux2_1: functional model.  Port order follows the schematic.
module urow272__mux2_1 (A0, A1, S, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A0, A1, S;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = S ? A1 : A0;
endmodule

// urow272__mux2_2: functional model.  Port order follows the schematic.
module urow272__mux2_2 (A0, A1, S, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A0, A1, S;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = S ? A1 : A0;
endmodule

// urow272__mux2_4: functional model.  Port order follows the schematic.
module urow272__mux2_4 (A0, A1, S, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A0, A1, S;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = S ? A1 : A0;
endmodule

// urow272__mux2i_1: functional model.  Port order follows the schematic.
module urow272__mux2i_1 (A0, A1, S, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A0, A1, S;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(S ? A1 : A0);
endmodule

// urow272__nand2_1: Y = !(A & B)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__nand2_1 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(A & B);
endmodule

// urow272__nand2_2: Y = !(A & B)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__nand2_2 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(A & B);
endmodule

// urow272__nand2_4: Y = !(A & B)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__nand2_4 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(A & B);
endmodule

// urow272__nand2b_1: Y = !(!A_N & B)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__nand2b_1 (A_N, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A_N, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire ai;
  assign ai = ~A_N;
  assign Y = ~(B & ai);
endmodule

// urow272__nand3_1: Y = !(A & B & C)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__nand3_1 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A, B, C;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(A & B & C);
endmodule

// urow272__nand3_2: Y = !(A & B & C)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__nand3_2 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A, B, C;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(A & B & C);
endmodule

// urow272__nand4_1: Y = !(A & B & C & D)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__nand4_1 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A, B, C, D;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(A & B & C & D);
endmodule

// urow272__nand4_2: Y = !(A & B & C & D)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__nand4_2 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A, B, C, D;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(A & B & C & D);
endmodule

// urow272__nor2_1: Y = !(A | B)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__nor2_1 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(A | B);
endmodule

// urow272__nor2_2: Y = !(A | B)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__nor2_2 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(A | B);
endmodule

// urow272__nor2_4: Y = !(A | B)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__nor2_4 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(A | B);
endmodule

// urow272__nor2b_1: Y = !(A | !B_N)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__nor2b_1 (A, B_N, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A, B_N;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire bi;
  assign bi = ~B_N;
  assign Y = ~(bi | A);
endmodule

// urow272__nor3_1: Y = !(A | B | C)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__nor3_1 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A, B, C;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(A | B | C);
endmodule

// urow272__nor3_2: Y = !(A | B | C)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__nor3_2 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A, B, C;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(A | B | C);
endmodule

// urow272__nor4_1: Y = !(A | B | C | D)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__nor4_1 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A, B, C, D;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(A | B | C | D);
endmodule

// urow272__nor4_2: Y = !(A | B | C | D)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__nor4_2 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A, B, C, D;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(A | B | C | D);
endmodule

// urow272__o211ai_1: Y = !((A1 | A2) & B1 & C1)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__o211ai_1 (A1, A2, B1, C1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A1, A2, B1, C1;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(C1 & B1 & (A1 | A2));
endmodule

// urow272__o21a_1: X = (A1 | A2) & B1
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__o21a_1 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A1, A2, B1;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire nx;
  assign nx = ~(B1 & (A1 | A2));
  assign X = ~nx;
endmodule

// urow272__o21a_2: X = (A1 | A2) & B1
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__o21a_2 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A1, A2, B1;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire nx;
  assign nx = ~(B1 & (A1 | A2));
  assign X = ~nx;
endmodule

// urow272__o21ai_1: Y = !((A1 | A2) & B1)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__o21ai_1 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A1, A2, B1;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(B1 & (A1 | A2));
endmodule

// urow272__o21ai_2: Y = !((A1 | A2) & B1)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__o21ai_2 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A1, A2, B1;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(B1 & (A1 | A2));
endmodule

// urow272__o22ai_1: Y = !((A1 | A2) & (B1 | B2))
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__o22ai_1 (A1, A2, B1, B2, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A1, A2, B1, B2;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~((A1 | A2) & (B1 | B2));
endmodule

// urow272__o31ai_1: Y = !((A1 | A2 | A3) & B1)
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__o31ai_1 (A1, A2, A3, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A1, A2, A3, B1;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(B1 & (A1 | A2 | A3));
endmodule

// urow272__or2_1: X = A | B
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__or2_1 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A, B;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire nx;
  assign nx = ~(A | B);
  assign X = ~nx;
endmodule

// urow272__or2_2: X = A | B
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__or2_2 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A, B;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire nx;
  assign nx = ~(A | B);
  assign X = ~nx;
endmodule

// urow272__or2_4: X = A | B
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__or2_4 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A, B;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire nx;
  assign nx = ~(A | B);
  assign X = ~nx;
endmodule

// urow272__or3_1: X = A | B | C
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__or3_1 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A, B, C;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire nx;
  assign nx = ~(A | B | C);
  assign X = ~nx;
endmodule

// urow272__or3_2: X = A | B | C
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__or3_2 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A, B, C;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire nx;
  assign nx = ~(A | B | C);
  assign X = ~nx;
endmodule

// urow272__or4_1: X = A | B | C | D
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__or4_1 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A, B, C, D;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire nx;
  assign nx = ~(A | B | C | D);
  assign X = ~nx;
endmodule

// urow272__or4_2: X = A | B | C | D
// Functional model, written by cells/gen_gates.py.  Port order follows the schematic.
module urow272__or4_2 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A, B, C, D;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  wire nx;
  assign nx = ~(A | B | C | D);
  assign X = ~nx;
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

// urow272__xnor2_1: functional model.  Port order follows the schematic.
module urow272__xnor2_1 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(A ^ B);
endmodule

// urow272__xnor2_2: functional model.  Port order follows the schematic.
module urow272__xnor2_2 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A, B;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = ~(A ^ B);
endmodule

// urow272__xor2_1: functional model.  Port order follows the schematic.
module urow272__xor2_1 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A, B;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = A ^ B;
endmodule

// urow272__xor2_2: functional model.  Port order follows the schematic.
module urow272__xor2_2 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A, B;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = A ^ B;
endmodule
