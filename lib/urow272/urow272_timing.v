// urow272: timing models (specify) from the tt_025C_1v80 Liberty, urowlift characterize
`timescale 1ns/1ps
module urow272__a211oi_1 (A1, A2, B1, C1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A1;
  input A2;
  input B1;
  input C1;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A1 & ~B1 & ~C1) | (~A2 & ~B1 & ~C1);
  specify
    (A1 -=> Y) = (0.2704, 0.0827);
    (A2 -=> Y) = (0.2906, 0.0838);
    if (~A1 & ~A2 & ~C1) (B1 -=> Y) = (0.2099, 0.0562);
    if (~A1 & A2 & ~C1) (B1 -=> Y) = (0.2497, 0.0564);
    if (A1 & ~A2 & ~C1) (B1 -=> Y) = (0.2733, 0.0570);
    if (~A1 & ~A2 & ~B1) (C1 -=> Y) = (0.1900, 0.0525);
    if (~A1 & A2 & ~B1) (C1 -=> Y) = (0.2220, 0.0525);
    if (A1 & ~A2 & ~B1) (C1 -=> Y) = (0.2457, 0.0530);
  endspecify
endmodule

module urow272__a21o_1 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A1;
  input A2;
  input B1;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (A1 & A2) | (B1);
  specify
    (A1 +=> X) = (0.1390, 0.1587);
    (A2 +=> X) = (0.1397, 0.1715);
    if (~A1 & ~A2) (B1 +=> X) = (0.1072, 0.1185);
    if (~A1 & A2) (B1 +=> X) = (0.1075, 0.1371);
    if (A1 & ~A2) (B1 +=> X) = (0.1114, 0.1513);
  endspecify
endmodule

module urow272__a21o_2 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A1;
  input A2;
  input B1;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (A1 & A2) | (B1);
  specify
    (A1 +=> X) = (0.1426, 0.1921);
    (A2 +=> X) = (0.1435, 0.2070);
    if (~A1 & ~A2) (B1 +=> X) = (0.1103, 0.1435);
    if (~A1 & A2) (B1 +=> X) = (0.1105, 0.1701);
    if (A1 & ~A2) (B1 +=> X) = (0.1144, 0.1870);
  endspecify
endmodule

module urow272__a21oi_1 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A1;
  input A2;
  input B1;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A1 & ~B1) | (~A2 & ~B1);
  specify
    (A1 -=> Y) = (0.1729, 0.0909);
    (A2 -=> Y) = (0.1835, 0.0919);
    if (~A1 & ~A2) (B1 -=> Y) = (0.1185, 0.0578);
    if (~A1 & A2) (B1 -=> Y) = (0.1514, 0.0581);
    if (A1 & ~A2) (B1 -=> Y) = (0.1643, 0.0586);
  endspecify
endmodule

module urow272__a21oi_2 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A1;
  input A2;
  input B1;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A1 & ~B1) | (~A2 & ~B1);
  specify
    (A1 -=> Y) = (0.1743, 0.1120);
    (A2 -=> Y) = (0.1806, 0.1114);
    if (~A1 & ~A2) (B1 -=> Y) = (0.1161, 0.0664);
    if (~A1 & A2) (B1 -=> Y) = (0.1478, 0.0667);
    if (A1 & ~A2) (B1 -=> Y) = (0.1581, 0.0673);
  endspecify
endmodule

module urow272__a22oi_1 (A1, A2, B1, B2, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A1;
  input A2;
  input B1;
  input B2;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A1 & ~B1) | (~A1 & ~B2) | (~A2 & ~B1) | (~A2 & ~B2);
  specify
    if (A2 & ~B1 & ~B2) (A1 -=> Y) = (0.1509, 0.1029);
    if (A2 & ~B1 & B2) (A1 -=> Y) = (0.1802, 0.0948);
    if (A2 & B1 & ~B2) (A1 -=> Y) = (0.1930, 0.0960);
    if (A1 & ~B1 & ~B2) (A2 -=> Y) = (0.1591, 0.1039);
    if (A1 & ~B1 & B2) (A2 -=> Y) = (0.1908, 0.0958);
    if (A1 & B1 & ~B2) (A2 -=> Y) = (0.2036, 0.0970);
    if (~A1 & ~A2 & B2) (B1 -=> Y) = (0.1211, 0.0817);
    if (~A1 & A2 & B2) (B1 -=> Y) = (0.1533, 0.0820);
    if (A1 & ~A2 & B2) (B1 -=> Y) = (0.1662, 0.0831);
    if (~A1 & ~A2 & B1) (B2 -=> Y) = (0.1288, 0.0827);
    if (~A1 & A2 & B1) (B2 -=> Y) = (0.1641, 0.0830);
    if (A1 & ~A2 & B1) (B2 -=> Y) = (0.1769, 0.0841);
  endspecify
endmodule

module urow272__a31oi_1 (A1, A2, A3, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A1;
  input A2;
  input A3;
  input B1;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A1 & ~B1) | (~A2 & ~B1) | (~A3 & ~B1);
  specify
    (A1 -=> Y) = (0.1758, 0.1201);
    (A2 -=> Y) = (0.1872, 0.1251);
    (A3 -=> Y) = (0.1975, 0.1266);
    if (~A1 & ~A2 & ~A3) (B1 -=> Y) = (0.1082, 0.0580);
    if (~A1 & ~A2 & A3) (B1 -=> Y) = (0.1190, 0.0581);
    if (~A1 & A2 & ~A3) (B1 -=> Y) = (0.1190, 0.0581);
    if (~A1 & A2 & A3) (B1 -=> Y) = (0.1518, 0.0584);
    if (A1 & ~A2 & ~A3) (B1 -=> Y) = (0.1283, 0.0586);
    if (A1 & ~A2 & A3) (B1 -=> Y) = (0.1647, 0.0589);
    if (A1 & A2 & ~A3) (B1 -=> Y) = (0.1767, 0.0589);
  endspecify
endmodule

module urow272__and2_1 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A;
  input B;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (A & B);
  specify
    (A +=> X) = (0.1178, 0.0999);
    (B +=> X) = (0.1192, 0.1077);
  endspecify
endmodule

module urow272__and2_2 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A;
  input B;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (A & B);
  specify
    (A +=> X) = (0.1305, 0.1158);
    (B +=> X) = (0.1319, 0.1234);
  endspecify
endmodule

module urow272__and2_4 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A;
  input B;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (A & B);
  specify
    (A +=> X) = (0.1327, 0.1084);
    (B +=> X) = (0.1358, 0.1179);
  endspecify
endmodule

module urow272__and3_1 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A;
  input B;
  input C;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (A & B & C);
  specify
    (A +=> X) = (0.1363, 0.1025);
    (B +=> X) = (0.1412, 0.1102);
    (C +=> X) = (0.1430, 0.1169);
  endspecify
endmodule

module urow272__and3_2 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A;
  input B;
  input C;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (A & B & C);
  specify
    (A +=> X) = (0.1542, 0.1183);
    (B +=> X) = (0.1592, 0.1259);
    (C +=> X) = (0.1609, 0.1326);
  endspecify
endmodule

module urow272__and4_1 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A;
  input B;
  input C;
  input D;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (A & B & C & D);
  specify
    (A +=> X) = (0.1617, 0.1086);
    (B +=> X) = (0.1702, 0.1164);
    (C +=> X) = (0.1753, 0.1231);
    (D +=> X) = (0.1779, 0.1289);
  endspecify
endmodule

module urow272__and4_2 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A;
  input B;
  input C;
  input D;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (A & B & C & D);
  specify
    (A +=> X) = (0.1842, 0.1241);
    (B +=> X) = (0.1927, 0.1317);
    (C +=> X) = (0.1978, 0.1384);
    (D +=> X) = (0.2004, 0.1443);
  endspecify
endmodule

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
  specify
    (A => X) = (0.1074, 0.0882);
  endspecify
endmodule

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
  specify
    (A => X) = (0.1153, 0.1065);
  endspecify
endmodule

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
  specify
    (A => X) = (0.1201, 0.1047);
  endspecify
endmodule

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
  specify
    (A => X) = (0.1169, 0.1011);
  endspecify
endmodule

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
  specify
    (A => X) = (0.1038, 0.0887);
  endspecify
endmodule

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
  specify
    (A => X) = (0.1034, 0.1040);
  endspecify
endmodule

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
  specify
    (A => X) = (0.1080, 0.1363);
  endspecify
endmodule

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
  specify
    (A => X) = (0.1144, 0.1187);
  endspecify
endmodule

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
  specify
    (A => X) = (0.1110, 0.1148);
  endspecify
endmodule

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
  specify
    (A => X) = (0.1142, 0.1487);
  endspecify
endmodule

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
  specify
    (A => Y) = (0.0526, 0.0694);
  endspecify
endmodule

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
  specify
    (A => Y) = (0.0788, 0.0564);
  endspecify
endmodule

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
  specify
    (A => Y) = (0.0619, 0.0489);
  endspecify
endmodule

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
  specify
    (A => Y) = (0.0619, 0.0489);
  endspecify
endmodule

module urow272__conb_1 (HI, LO `ifdef USE_POWER_PINS , VGND, VNB, VPB, VPWR `endif);
  output HI;
  output LO;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule

module urow272__decap_12 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule

module urow272__decap_4 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule

module urow272__decap_8 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule

module urow272__dfrbp_1 (CLK, D, RESET_B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q, Q_N);
  input CLK, D, RESET_B;
  output Q, Q_N;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg iq;
  always @(posedge CLK or negedge RESET_B) if (!RESET_B) iq <= 1'b0; else iq <= D;
  always @(notifier) iq <= 1'bx;
  buf (Q, iq);
  not (Q_N, iq);
  specify
    (posedge CLK => (Q +: D)) = (0.1830, 0.1772);
    (posedge CLK => (Q_N -: D)) = (0.1772, 0.1830);
    (negedge RESET_B => (Q +: 1'b0)) = (0.1602, 0.1602);
    $setuphold(posedge CLK, posedge D, 0.0945, 0.0000, notifier);
    $setuphold(posedge CLK, negedge D, 0.0942, 0.0000, notifier);
    $width(posedge CLK, 0.1877, 0, notifier);
    $width(negedge CLK, 0.1839, 0, notifier);
    $recrem(posedge CLK, posedge RESET_B, 0.0578, 0.0000, notifier);
    $width(negedge RESET_B, 0.1770, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  realtime t_pos_RESET_B = -1.0e9;
  realtime t_neg_RESET_B = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_pos_D < 0.0945) violation; if ($realtime - t_neg_D < 0.0942) violation; if ($realtime - t_neg_CLK < 0.1839) violation; if ($realtime - t_pos_RESET_B < 0.0578) violation; t_pos_CLK = $realtime; end
  always @(posedge D) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_neg_D = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1877) violation; t_neg_CLK = $realtime; end
  always @(posedge RESET_B) begin if ($realtime - t_pos_CLK < 0.0000) violation; if ($realtime - t_neg_RESET_B < 0.1770) violation; t_pos_RESET_B = $realtime; end
  always @(negedge RESET_B) begin t_neg_RESET_B = $realtime; end
`endif
endmodule

module urow272__dfrtp_1 (CLK, D, RESET_B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
  input CLK, D, RESET_B;
  output Q;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg iq;
  always @(posedge CLK or negedge RESET_B) if (!RESET_B) iq <= 1'b0; else iq <= D;
  always @(notifier) iq <= 1'bx;
  buf (Q, iq);
  specify
    (posedge CLK => (Q +: D)) = (0.1730, 0.1695);
    (negedge RESET_B => (Q +: 1'b0)) = (0.1542, 0.1542);
    $setuphold(posedge CLK, posedge D, 0.0957, 0.0000, notifier);
    $setuphold(posedge CLK, negedge D, 0.0951, 0.0000, notifier);
    $width(posedge CLK, 0.1813, 0, notifier);
    $width(negedge CLK, 0.1847, 0, notifier);
    $recrem(posedge CLK, posedge RESET_B, 0.0595, 0.0000, notifier);
    $width(negedge RESET_B, 0.1732, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  realtime t_pos_RESET_B = -1.0e9;
  realtime t_neg_RESET_B = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_pos_D < 0.0957) violation; if ($realtime - t_neg_D < 0.0951) violation; if ($realtime - t_neg_CLK < 0.1847) violation; if ($realtime - t_pos_RESET_B < 0.0595) violation; t_pos_CLK = $realtime; end
  always @(posedge D) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_neg_D = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1813) violation; t_neg_CLK = $realtime; end
  always @(posedge RESET_B) begin if ($realtime - t_pos_CLK < 0.0000) violation; if ($realtime - t_neg_RESET_B < 0.1732) violation; t_pos_RESET_B = $realtime; end
  always @(negedge RESET_B) begin t_neg_RESET_B = $realtime; end
`endif
endmodule

module urow272__dfrtp_2 (CLK, D, RESET_B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
  input CLK, D, RESET_B;
  output Q;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg iq;
  always @(posedge CLK or negedge RESET_B) if (!RESET_B) iq <= 1'b0; else iq <= D;
  always @(notifier) iq <= 1'bx;
  buf (Q, iq);
  specify
    (posedge CLK => (Q +: D)) = (0.2084, 0.2048);
    (negedge RESET_B => (Q +: 1'b0)) = (0.1842, 0.1842);
    $setuphold(posedge CLK, posedge D, 0.0928, 0.0000, notifier);
    $setuphold(posedge CLK, negedge D, 0.0931, 0.0000, notifier);
    $width(posedge CLK, 0.2115, 0, notifier);
    $width(negedge CLK, 0.1825, 0, notifier);
    $recrem(posedge CLK, posedge RESET_B, 0.0570, 0.0000, notifier);
    $width(negedge RESET_B, 0.1996, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  realtime t_pos_RESET_B = -1.0e9;
  realtime t_neg_RESET_B = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_pos_D < 0.0928) violation; if ($realtime - t_neg_D < 0.0931) violation; if ($realtime - t_neg_CLK < 0.1825) violation; if ($realtime - t_pos_RESET_B < 0.0570) violation; t_pos_CLK = $realtime; end
  always @(posedge D) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_neg_D = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.2115) violation; t_neg_CLK = $realtime; end
  always @(posedge RESET_B) begin if ($realtime - t_pos_CLK < 0.0000) violation; if ($realtime - t_neg_RESET_B < 0.1996) violation; t_pos_RESET_B = $realtime; end
  always @(negedge RESET_B) begin t_neg_RESET_B = $realtime; end
`endif
endmodule

module urow272__dfstp_1 (CLK, D, SET_B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
  input CLK, D, SET_B;
  output Q;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg iq;
  always @(posedge CLK or negedge SET_B) if (!SET_B) iq <= 1'b1; else iq <= D;
  always @(notifier) iq <= 1'bx;
  buf (Q, iq);
  specify
    (posedge CLK => (Q +: D)) = (0.2241, 0.2112);
    (negedge SET_B => (Q +: 1'b1)) = (0.2068, 0.2068);
    $setuphold(posedge CLK, posedge D, 0.1190, 0.0000, notifier);
    $setuphold(posedge CLK, negedge D, 0.1662, 0.0000, notifier);
    $width(posedge CLK, 0.1758, 0, notifier);
    $width(negedge CLK, 0.2115, 0, notifier);
    $recrem(posedge CLK, posedge SET_B, 0.0516, 0.0000, notifier);
    $width(negedge SET_B, 0.1661, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  realtime t_pos_SET_B = -1.0e9;
  realtime t_neg_SET_B = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_pos_D < 0.1190) violation; if ($realtime - t_neg_D < 0.1662) violation; if ($realtime - t_neg_CLK < 0.2115) violation; if ($realtime - t_pos_SET_B < 0.0516) violation; t_pos_CLK = $realtime; end
  always @(posedge D) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_neg_D = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1758) violation; t_neg_CLK = $realtime; end
  always @(posedge SET_B) begin if ($realtime - t_pos_CLK < 0.0000) violation; if ($realtime - t_neg_SET_B < 0.1661) violation; t_pos_SET_B = $realtime; end
  always @(negedge SET_B) begin t_neg_SET_B = $realtime; end
`endif
endmodule

module urow272__dfxbp_1 (CLK, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q, Q_N);
  input CLK, D;
  output Q, Q_N;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg iq;
  always @(posedge CLK) iq <= D;
  always @(notifier) iq <= 1'bx;
  buf (Q, iq);
  not (Q_N, iq);
  specify
    (posedge CLK => (Q +: D)) = (0.1448, 0.1669);
    (posedge CLK => (Q_N -: D)) = (0.1669, 0.1448);
    $setuphold(posedge CLK, posedge D, 0.0751, 0.0000, notifier);
    $setuphold(posedge CLK, negedge D, 0.0723, 0.0053, notifier);
    $width(posedge CLK, 0.1780, 0, notifier);
    $width(negedge CLK, 0.1641, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_pos_D < 0.0751) violation; if ($realtime - t_neg_D < 0.0723) violation; if ($realtime - t_neg_CLK < 0.1641) violation; t_pos_CLK = $realtime; end
  always @(posedge D) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_pos_CLK < 0.0053) violation; t_neg_D = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1780) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow272__dfxtp_1 (CLK, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
  input CLK, D;
  output Q;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg iq;
  always @(posedge CLK) iq <= D;
  always @(notifier) iq <= 1'bx;
  buf (Q, iq);
  specify
    (posedge CLK => (Q +: D)) = (0.1368, 0.1602);
    $setuphold(posedge CLK, posedge D, 0.0759, 0.0000, notifier);
    $setuphold(posedge CLK, negedge D, 0.0729, 0.0059, notifier);
    $width(posedge CLK, 0.1726, 0, notifier);
    $width(negedge CLK, 0.1646, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_pos_D < 0.0759) violation; if ($realtime - t_neg_D < 0.0729) violation; if ($realtime - t_neg_CLK < 0.1646) violation; t_pos_CLK = $realtime; end
  always @(posedge D) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_pos_CLK < 0.0059) violation; t_neg_D = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1726) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow272__dfxtp_2 (CLK, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
  input CLK, D;
  output Q;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg iq;
  always @(posedge CLK) iq <= D;
  always @(notifier) iq <= 1'bx;
  buf (Q, iq);
  specify
    (posedge CLK => (Q +: D)) = (0.1623, 0.1942);
    $setuphold(posedge CLK, posedge D, 0.0762, 0.0023, notifier);
    $setuphold(posedge CLK, negedge D, 0.0731, 0.0072, notifier);
    $width(posedge CLK, 0.2016, 0, notifier);
    $width(negedge CLK, 0.1644, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_pos_D < 0.0762) violation; if ($realtime - t_neg_D < 0.0731) violation; if ($realtime - t_neg_CLK < 0.1644) violation; t_pos_CLK = $realtime; end
  always @(posedge D) begin if ($realtime - t_pos_CLK < 0.0023) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_pos_CLK < 0.0072) violation; t_neg_D = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.2016) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow272__dfxtp_4 (CLK, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
  input CLK, D;
  output Q;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg iq;
  always @(posedge CLK) iq <= D;
  always @(notifier) iq <= 1'bx;
  buf (Q, iq);
  specify
    (posedge CLK => (Q +: D)) = (0.2147, 0.2636);
    $setuphold(posedge CLK, posedge D, 0.0754, 0.0123, notifier);
    $setuphold(posedge CLK, negedge D, 0.0755, 0.0075, notifier);
    $width(posedge CLK, 0.2630, 0, notifier);
    $width(negedge CLK, 0.1648, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_pos_D < 0.0754) violation; if ($realtime - t_neg_D < 0.0755) violation; if ($realtime - t_neg_CLK < 0.1648) violation; t_pos_CLK = $realtime; end
  always @(posedge D) begin if ($realtime - t_pos_CLK < 0.0123) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_pos_CLK < 0.0075) violation; t_neg_D = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.2630) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow272__dlclkp_1 (CLK, GATE, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif GCLK);
  input CLK, GATE;
  output GCLK;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg en;
  always @* if (!CLK) en = GATE;
  always @(notifier) en = 1'bx;
  and (GCLK, CLK, en);
  specify
    (CLK => GCLK) = (0.1014, 0.0900);
    $setuphold(posedge CLK, posedge GATE, 0.1579, 0.0000, notifier);
    $setuphold(posedge CLK, negedge GATE, 0.1847, 0.0000, notifier);
    $width(negedge CLK, 0.2531, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_pos_GATE = -1.0e9;
  realtime t_neg_GATE = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_pos_GATE < 0.1579) violation; if ($realtime - t_neg_GATE < 0.1847) violation; if ($realtime - t_neg_CLK < 0.2531) violation; t_pos_CLK = $realtime; end
  always @(posedge GATE) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_pos_GATE = $realtime; end
  always @(negedge GATE) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_neg_GATE = $realtime; end
  always @(negedge CLK) begin t_neg_CLK = $realtime; end
`endif
endmodule

module urow272__dlclkp_4 (CLK, GATE, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif GCLK);
  input CLK, GATE;
  output GCLK;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg en;
  always @* if (!CLK) en = GATE;
  always @(notifier) en = 1'bx;
  and (GCLK, CLK, en);
  specify
    (CLK => GCLK) = (0.1002, 0.0891);
    $setuphold(posedge CLK, posedge GATE, 0.1959, 0.0000, notifier);
    $setuphold(posedge CLK, negedge GATE, 0.2290, 0.0000, notifier);
    $width(negedge CLK, 0.2884, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_pos_GATE = -1.0e9;
  realtime t_neg_GATE = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_pos_GATE < 0.1959) violation; if ($realtime - t_neg_GATE < 0.2290) violation; if ($realtime - t_neg_CLK < 0.2884) violation; t_pos_CLK = $realtime; end
  always @(posedge GATE) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_pos_GATE = $realtime; end
  always @(negedge GATE) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_neg_GATE = $realtime; end
  always @(negedge CLK) begin t_neg_CLK = $realtime; end
`endif
endmodule

module urow272__dlrtp_1 (D, GATE, RESET_B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
  input D, GATE, RESET_B;
  output Q;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg iq;
  always @* if (!RESET_B) iq = 1'b0; else if (GATE) iq = D;
  always @(notifier) iq = 1'bx;
  buf (Q, iq);
  specify
    (D => Q) = (0.2010, 0.2163);
    (posedge GATE => (Q +: D)) = (0.1924, 0.2263);
    (negedge RESET_B => (Q +: 1'b0)) = (0.1783, 0.1153);
    $setuphold(negedge GATE, posedge D, 0.1530, 0.0000, notifier);
    $setuphold(negedge GATE, negedge D, 0.1603, 0.0000, notifier);
    $width(posedge GATE, 0.2301, 0, notifier);
    $recrem(negedge GATE, posedge RESET_B, 0.1055, 0.0000, notifier);
    $width(negedge RESET_B, 0.1978, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_neg_GATE = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_pos_GATE = -1.0e9;
  realtime t_pos_RESET_B = -1.0e9;
  realtime t_neg_RESET_B = -1.0e9;
  always @(negedge GATE) begin if ($realtime - t_pos_D < 0.1530) violation; if ($realtime - t_neg_D < 0.1603) violation; if ($realtime - t_pos_GATE < 0.2301) violation; if ($realtime - t_pos_RESET_B < 0.1055) violation; t_neg_GATE = $realtime; end
  always @(posedge D) begin if ($realtime - t_neg_GATE < 0.0000) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_neg_GATE < 0.0000) violation; t_neg_D = $realtime; end
  always @(posedge GATE) begin t_pos_GATE = $realtime; end
  always @(posedge RESET_B) begin if ($realtime - t_neg_GATE < 0.0000) violation; if ($realtime - t_neg_RESET_B < 0.1978) violation; t_pos_RESET_B = $realtime; end
  always @(negedge RESET_B) begin t_neg_RESET_B = $realtime; end
`endif
endmodule

module urow272__dlxbp_1 (D, GATE, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q, Q_N);
  input D, GATE;
  output Q, Q_N;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg iq;
  always @* if (GATE) iq = D;
  always @(notifier) iq = 1'bx;
  buf (Q, iq);
  not (Q_N, iq);
  specify
    (D => Q) = (0.1540, 0.2174);
    (D => Q_N) = (0.2174, 0.1540);
    (posedge GATE => (Q +: D)) = (0.1448, 0.2275);
    $setuphold(negedge GATE, posedge D, 0.1309, 0.0000, notifier);
    $setuphold(negedge GATE, negedge D, 0.1614, 0.0000, notifier);
    $width(posedge GATE, 0.2307, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_neg_GATE = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_pos_GATE = -1.0e9;
  always @(negedge GATE) begin if ($realtime - t_pos_D < 0.1309) violation; if ($realtime - t_neg_D < 0.1614) violation; if ($realtime - t_pos_GATE < 0.2307) violation; t_neg_GATE = $realtime; end
  always @(posedge D) begin if ($realtime - t_neg_GATE < 0.0000) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_neg_GATE < 0.0000) violation; t_neg_D = $realtime; end
  always @(posedge GATE) begin t_pos_GATE = $realtime; end
`endif
endmodule

module urow272__dlxtn_1 (D, GATE_N, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
  input D, GATE_N;
  output Q;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg iq;
  always @* if (!GATE_N) iq = D;
  always @(notifier) iq = 1'bx;
  buf (Q, iq);
  specify
    (D => Q) = (0.1538, 0.2161);
    (negedge GATE_N => (Q +: D)) = (0.1987, 0.1860);
    $setuphold(posedge GATE_N, posedge D, 0.0953, 0.0000, notifier);
    $setuphold(posedge GATE_N, negedge D, 0.2196, 0.0000, notifier);
    $width(negedge GATE_N, 0.2180, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_GATE_N = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_neg_GATE_N = -1.0e9;
  always @(posedge GATE_N) begin if ($realtime - t_pos_D < 0.0953) violation; if ($realtime - t_neg_D < 0.2196) violation; if ($realtime - t_neg_GATE_N < 0.2180) violation; t_pos_GATE_N = $realtime; end
  always @(posedge D) begin if ($realtime - t_pos_GATE_N < 0.0000) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_pos_GATE_N < 0.0000) violation; t_neg_D = $realtime; end
  always @(negedge GATE_N) begin t_neg_GATE_N = $realtime; end
`endif
endmodule

module urow272__dlxtp_1 (D, GATE, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
  input D, GATE;
  output Q;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg iq;
  always @* if (GATE) iq = D;
  always @(notifier) iq = 1'bx;
  buf (Q, iq);
  specify
    (D => Q) = (0.1462, 0.2109);
    (posedge GATE => (Q +: D)) = (0.1370, 0.2210);
    $setuphold(negedge GATE, posedge D, 0.1268, 0.0000, notifier);
    $setuphold(negedge GATE, negedge D, 0.1561, 0.0000, notifier);
    $width(posedge GATE, 0.2262, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_neg_GATE = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_pos_GATE = -1.0e9;
  always @(negedge GATE) begin if ($realtime - t_pos_D < 0.1268) violation; if ($realtime - t_neg_D < 0.1561) violation; if ($realtime - t_pos_GATE < 0.2262) violation; t_neg_GATE = $realtime; end
  always @(posedge D) begin if ($realtime - t_neg_GATE < 0.0000) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_neg_GATE < 0.0000) violation; t_neg_D = $realtime; end
  always @(posedge GATE) begin t_pos_GATE = $realtime; end
`endif
endmodule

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
  specify
    (A => X) = (0.5177, 0.4998);
  endspecify
endmodule

module urow272__doma2222o_2 (A1, A2, B1, B2, C1, C2, D1, D2, CLK, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A1, A2, B1, B2, C1, C2, D1, D2, CLK;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg xr;
  always @*
    if (!CLK) xr = 1'b0;
    else if ((A1 & A2) | (B1 & B2) | (C1 & C2) | (D1 & D2)) xr = 1'b1;
  always @(notifier) xr = 1'bx;
  buf (X, xr);
  specify
    (CLK => X) = (0.0699, 0.4022);
    (A1 => X) = (0.0864, 0.0864);
    (A2 => X) = (0.0894, 0.0894);
    (B1 => X) = (0.0864, 0.0864);
    (B2 => X) = (0.0895, 0.0895);
    (C1 => X) = (0.0864, 0.0864);
    (C2 => X) = (0.0895, 0.0895);
    (D1 => X) = (0.0864, 0.0864);
    (D2 => X) = (0.0895, 0.0895);
    $setup(negedge A1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A1, 0.0704, notifier);
    $setup(negedge A2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A2, 0.0704, notifier);
    $setup(negedge B1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge B1, 0.0704, notifier);
    $setup(negedge B2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge B2, 0.0704, notifier);
    $setup(negedge C1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge C1, 0.0704, notifier);
    $setup(negedge C2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge C2, 0.0704, notifier);
    $setup(negedge D1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge D1, 0.0704, notifier);
    $setup(negedge D2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge D2, 0.0704, notifier);
    $width(posedge CLK, 0.1013, 0, notifier);
    $width(negedge CLK, 0.5429, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_neg_A1 = -1.0e9;
  realtime t_neg_A2 = -1.0e9;
  realtime t_neg_B1 = -1.0e9;
  realtime t_neg_B2 = -1.0e9;
  realtime t_neg_C1 = -1.0e9;
  realtime t_neg_C2 = -1.0e9;
  realtime t_neg_D1 = -1.0e9;
  realtime t_neg_D2 = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_B1 < 0.0000) violation; if ($realtime - t_neg_B2 < 0.0000) violation; if ($realtime - t_neg_C1 < 0.0000) violation; if ($realtime - t_neg_C2 < 0.0000) violation; if ($realtime - t_neg_D1 < 0.0000) violation; if ($realtime - t_neg_D2 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.5429) violation; t_pos_CLK = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.0704) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.0704) violation; t_neg_A2 = $realtime; end
  always @(negedge B1) begin if ($realtime - t_pos_CLK < 0.0704) violation; t_neg_B1 = $realtime; end
  always @(negedge B2) begin if ($realtime - t_pos_CLK < 0.0704) violation; t_neg_B2 = $realtime; end
  always @(negedge C1) begin if ($realtime - t_pos_CLK < 0.0704) violation; t_neg_C1 = $realtime; end
  always @(negedge C2) begin if ($realtime - t_pos_CLK < 0.0704) violation; t_neg_C2 = $realtime; end
  always @(negedge D1) begin if ($realtime - t_pos_CLK < 0.0704) violation; t_neg_D1 = $realtime; end
  always @(negedge D2) begin if ($realtime - t_pos_CLK < 0.0704) violation; t_neg_D2 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1013) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow272__domor8_cd_1 (A0, A1, A2, A3, A4, A5, A6, A7, CLK, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A0, A1, A2, A3, A4, A5, A6, A7, CLK;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg xr;
  always @*
    if (!CLK) xr = 1'b0;
    else if (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7) xr = 1'b1;
  always @(notifier) xr = 1'bx;
  buf (X, xr);
  specify
    (CLK => X) = (0.1290, 0.1170);
    (A0 => X) = (0.1794, 0.1794);
    (A1 => X) = (0.1795, 0.1795);
    (A2 => X) = (0.1795, 0.1795);
    (A3 => X) = (0.1795, 0.1795);
    (A4 => X) = (0.1795, 0.1795);
    (A5 => X) = (0.1795, 0.1795);
    (A6 => X) = (0.1795, 0.1795);
    (A7 => X) = (0.1796, 0.1796);
    $setup(negedge A0, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A0, 0.1053, notifier);
    $setup(negedge A1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A1, 0.1053, notifier);
    $setup(negedge A2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A2, 0.1053, notifier);
    $setup(negedge A3, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A3, 0.1053, notifier);
    $setup(negedge A4, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A4, 0.1053, notifier);
    $setup(negedge A5, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A5, 0.1053, notifier);
    $setup(negedge A6, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A6, 0.1053, notifier);
    $setup(negedge A7, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A7, 0.1053, notifier);
    $width(posedge CLK, 0.2784, 0, notifier);
    $width(negedge CLK, 0.2111, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_neg_A0 = -1.0e9;
  realtime t_neg_A1 = -1.0e9;
  realtime t_neg_A2 = -1.0e9;
  realtime t_neg_A3 = -1.0e9;
  realtime t_neg_A4 = -1.0e9;
  realtime t_neg_A5 = -1.0e9;
  realtime t_neg_A6 = -1.0e9;
  realtime t_neg_A7 = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0000) violation; if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_A3 < 0.0000) violation; if ($realtime - t_neg_A4 < 0.0000) violation; if ($realtime - t_neg_A5 < 0.0000) violation; if ($realtime - t_neg_A6 < 0.0000) violation; if ($realtime - t_neg_A7 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.2111) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.1053) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.1053) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.1053) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.1053) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.1053) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.1053) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.1053) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.1053) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.2784) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow272__domor8_cdf_1 (A0, A1, A2, A3, A4, A5, A6, A7, CLK, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A0, A1, A2, A3, A4, A5, A6, A7, CLK;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg xr;
  always @*
    if (!CLK) xr = 1'b0;
    else if (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7) xr = 1'b1;
  always @(notifier) xr = 1'bx;
  buf (X, xr);
  specify
    (CLK => X) = (0.1799, 0.2173);
    (A0 => X) = (0.1760, 0.1760);
    (A1 => X) = (0.1761, 0.1761);
    (A2 => X) = (0.1761, 0.1761);
    (A3 => X) = (0.1761, 0.1761);
    (A4 => X) = (0.1761, 0.1761);
    (A5 => X) = (0.1761, 0.1761);
    (A6 => X) = (0.1761, 0.1761);
    (A7 => X) = (0.1761, 0.1761);
    $setup(negedge A0, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A0, 0.1389, notifier);
    $setup(negedge A1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A1, 0.1389, notifier);
    $setup(negedge A2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A2, 0.1389, notifier);
    $setup(negedge A3, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A3, 0.1389, notifier);
    $setup(negedge A4, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A4, 0.1389, notifier);
    $setup(negedge A5, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A5, 0.1389, notifier);
    $setup(negedge A6, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A6, 0.1389, notifier);
    $setup(negedge A7, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A7, 0.1389, notifier);
    $width(posedge CLK, 0.2400, 0, notifier);
    $width(negedge CLK, 0.3095, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_neg_A0 = -1.0e9;
  realtime t_neg_A1 = -1.0e9;
  realtime t_neg_A2 = -1.0e9;
  realtime t_neg_A3 = -1.0e9;
  realtime t_neg_A4 = -1.0e9;
  realtime t_neg_A5 = -1.0e9;
  realtime t_neg_A6 = -1.0e9;
  realtime t_neg_A7 = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0000) violation; if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_A3 < 0.0000) violation; if ($realtime - t_neg_A4 < 0.0000) violation; if ($realtime - t_neg_A5 < 0.0000) violation; if ($realtime - t_neg_A6 < 0.0000) violation; if ($realtime - t_neg_A7 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.3095) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.1389) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.1389) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.1389) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.1389) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.1389) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.1389) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.1389) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.1389) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.2400) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow272__domor8_cdf_2 (A0, A1, A2, A3, A4, A5, A6, A7, CLK, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A0, A1, A2, A3, A4, A5, A6, A7, CLK;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg xr;
  always @*
    if (!CLK) xr = 1'b0;
    else if (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7) xr = 1'b1;
  always @(notifier) xr = 1'bx;
  buf (X, xr);
  specify
    (CLK => X) = (0.0655, 0.4594);
    (A0 => X) = (0.0788, 0.0788);
    (A1 => X) = (0.0788, 0.0788);
    (A2 => X) = (0.0788, 0.0788);
    (A3 => X) = (0.0788, 0.0788);
    (A4 => X) = (0.0788, 0.0788);
    (A5 => X) = (0.0788, 0.0788);
    (A6 => X) = (0.0788, 0.0788);
    (A7 => X) = (0.0788, 0.0788);
    $setup(negedge A0, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A0, 0.0679, notifier);
    $setup(negedge A1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A1, 0.0679, notifier);
    $setup(negedge A2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A2, 0.0679, notifier);
    $setup(negedge A3, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A3, 0.0679, notifier);
    $setup(negedge A4, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A4, 0.0679, notifier);
    $setup(negedge A5, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A5, 0.0679, notifier);
    $setup(negedge A6, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A6, 0.0679, notifier);
    $setup(negedge A7, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A7, 0.0679, notifier);
    $width(posedge CLK, 0.0997, 0, notifier);
    $width(negedge CLK, 0.6003, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_neg_A0 = -1.0e9;
  realtime t_neg_A1 = -1.0e9;
  realtime t_neg_A2 = -1.0e9;
  realtime t_neg_A3 = -1.0e9;
  realtime t_neg_A4 = -1.0e9;
  realtime t_neg_A5 = -1.0e9;
  realtime t_neg_A6 = -1.0e9;
  realtime t_neg_A7 = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0000) violation; if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_A3 < 0.0000) violation; if ($realtime - t_neg_A4 < 0.0000) violation; if ($realtime - t_neg_A5 < 0.0000) violation; if ($realtime - t_neg_A6 < 0.0000) violation; if ($realtime - t_neg_A7 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.6003) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.0679) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.0679) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.0679) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.0679) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.0679) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.0679) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.0679) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.0679) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.0997) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow272__domor8_dfd_1 (A0, A1, A2, A3, A4, A5, A6, A7, CLK, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A0, A1, A2, A3, A4, A5, A6, A7, CLK;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg xr;
  always @*
    if (!CLK) xr = 1'b0;
    else if (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7) xr = 1'b1;
  always @(notifier) xr = 1'bx;
  buf (X, xr);
  specify
    (CLK => X) = (0.0844, 0.1681);
    (A0 => X) = (0.1671, 0.1671);
    (A1 => X) = (0.1672, 0.1672);
    (A2 => X) = (0.1672, 0.1672);
    (A3 => X) = (0.1672, 0.1672);
    (A4 => X) = (0.1672, 0.1672);
    (A5 => X) = (0.1672, 0.1672);
    (A6 => X) = (0.1672, 0.1672);
    (A7 => X) = (0.1672, 0.1672);
    $setup(negedge A0, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A0, 0.0850, notifier);
    $setup(negedge A1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A1, 0.0850, notifier);
    $setup(negedge A2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A2, 0.0850, notifier);
    $setup(negedge A3, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A3, 0.0850, notifier);
    $setup(negedge A4, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A4, 0.0850, notifier);
    $setup(negedge A5, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A5, 0.0850, notifier);
    $setup(negedge A6, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A6, 0.0850, notifier);
    $setup(negedge A7, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A7, 0.0850, notifier);
    $width(posedge CLK, 0.2195, 0, notifier);
    $width(negedge CLK, 0.2754, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_neg_A0 = -1.0e9;
  realtime t_neg_A1 = -1.0e9;
  realtime t_neg_A2 = -1.0e9;
  realtime t_neg_A3 = -1.0e9;
  realtime t_neg_A4 = -1.0e9;
  realtime t_neg_A5 = -1.0e9;
  realtime t_neg_A6 = -1.0e9;
  realtime t_neg_A7 = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0000) violation; if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_A3 < 0.0000) violation; if ($realtime - t_neg_A4 < 0.0000) violation; if ($realtime - t_neg_A5 < 0.0000) violation; if ($realtime - t_neg_A6 < 0.0000) violation; if ($realtime - t_neg_A7 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.2754) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.0850) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.0850) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.0850) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.0850) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.0850) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.0850) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.0850) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.0850) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.2195) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow272__domor8_k3_1 (A0, A1, A2, A3, A4, A5, A6, A7, CLK, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A0, A1, A2, A3, A4, A5, A6, A7, CLK;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg xr;
  always @*
    if (!CLK) xr = 1'b0;
    else if (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7) xr = 1'b1;
  always @(notifier) xr = 1'bx;
  buf (X, xr);
  specify
    (CLK => X) = (0.1397, 0.2134);
    (A0 => X) = (0.1707, 0.1707);
    (A1 => X) = (0.1709, 0.1709);
    (A2 => X) = (0.1709, 0.1709);
    (A3 => X) = (0.1709, 0.1709);
    (A4 => X) = (0.1709, 0.1709);
    (A5 => X) = (0.1709, 0.1709);
    (A6 => X) = (0.1709, 0.1709);
    (A7 => X) = (0.1710, 0.1710);
    $setup(negedge A0, posedge CLK, 0.2637, notifier);
    $hold(posedge CLK, negedge A0, 0.1041, notifier);
    $setup(negedge A1, posedge CLK, 0.2637, notifier);
    $hold(posedge CLK, negedge A1, 0.1041, notifier);
    $setup(negedge A2, posedge CLK, 0.2637, notifier);
    $hold(posedge CLK, negedge A2, 0.1041, notifier);
    $setup(negedge A3, posedge CLK, 0.2637, notifier);
    $hold(posedge CLK, negedge A3, 0.1041, notifier);
    $setup(negedge A4, posedge CLK, 0.2637, notifier);
    $hold(posedge CLK, negedge A4, 0.1041, notifier);
    $setup(negedge A5, posedge CLK, 0.2637, notifier);
    $hold(posedge CLK, negedge A5, 0.1041, notifier);
    $setup(negedge A6, posedge CLK, 0.2637, notifier);
    $hold(posedge CLK, negedge A6, 0.1041, notifier);
    $setup(negedge A7, posedge CLK, 0.2637, notifier);
    $hold(posedge CLK, negedge A7, 0.1041, notifier);
    $width(posedge CLK, 0.2049, 0, notifier);
    $width(negedge CLK, 0.3148, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_neg_A0 = -1.0e9;
  realtime t_neg_A1 = -1.0e9;
  realtime t_neg_A2 = -1.0e9;
  realtime t_neg_A3 = -1.0e9;
  realtime t_neg_A4 = -1.0e9;
  realtime t_neg_A5 = -1.0e9;
  realtime t_neg_A6 = -1.0e9;
  realtime t_neg_A7 = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.2637) violation; if ($realtime - t_neg_A1 < 0.2637) violation; if ($realtime - t_neg_A2 < 0.2637) violation; if ($realtime - t_neg_A3 < 0.2637) violation; if ($realtime - t_neg_A4 < 0.2637) violation; if ($realtime - t_neg_A5 < 0.2637) violation; if ($realtime - t_neg_A6 < 0.2637) violation; if ($realtime - t_neg_A7 < 0.2637) violation; if ($realtime - t_neg_CLK < 0.3148) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.1041) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.1041) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.1041) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.1041) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.1041) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.1041) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.1041) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.1041) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.2049) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow272__domor8_sk2_1 (A0, A1, A2, A3, A4, A5, A6, A7, CLK, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A0, A1, A2, A3, A4, A5, A6, A7, CLK;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg xr;
  always @*
    if (!CLK) xr = 1'b0;
    else if (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7) xr = 1'b1;
  always @(notifier) xr = 1'bx;
  buf (X, xr);
  specify
    (CLK => X) = (0.0831, 0.1674);
    (A0 => X) = (0.1664, 0.1664);
    (A1 => X) = (0.1666, 0.1666);
    (A2 => X) = (0.1666, 0.1666);
    (A3 => X) = (0.1666, 0.1666);
    (A4 => X) = (0.1666, 0.1666);
    (A5 => X) = (0.1666, 0.1666);
    (A6 => X) = (0.1666, 0.1666);
    (A7 => X) = (0.1666, 0.1666);
    $setup(negedge A0, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A0, 0.0857, notifier);
    $setup(negedge A1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A1, 0.0857, notifier);
    $setup(negedge A2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A2, 0.0857, notifier);
    $setup(negedge A3, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A3, 0.0857, notifier);
    $setup(negedge A4, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A4, 0.0857, notifier);
    $setup(negedge A5, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A5, 0.0857, notifier);
    $setup(negedge A6, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A6, 0.0857, notifier);
    $setup(negedge A7, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A7, 0.0857, notifier);
    $width(posedge CLK, 0.2182, 0, notifier);
    $width(negedge CLK, 0.2725, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_neg_A0 = -1.0e9;
  realtime t_neg_A1 = -1.0e9;
  realtime t_neg_A2 = -1.0e9;
  realtime t_neg_A3 = -1.0e9;
  realtime t_neg_A4 = -1.0e9;
  realtime t_neg_A5 = -1.0e9;
  realtime t_neg_A6 = -1.0e9;
  realtime t_neg_A7 = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0000) violation; if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_A3 < 0.0000) violation; if ($realtime - t_neg_A4 < 0.0000) violation; if ($realtime - t_neg_A5 < 0.0000) violation; if ($realtime - t_neg_A6 < 0.0000) violation; if ($realtime - t_neg_A7 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.2725) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.0857) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.0857) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.0857) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.0857) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.0857) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.0857) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.0857) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.0857) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.2182) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow272__fill_1 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule

module urow272__fill_2 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule

module urow272__fill_4 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule

module urow272__fill_8 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule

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
  specify
    (A => Y) = (0.0533, 0.0505);
  endspecify
endmodule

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
  specify
    (A => Y) = (0.0799, 0.0475);
  endspecify
endmodule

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
  specify
    (A => Y) = (0.0792, 0.0473);
  endspecify
endmodule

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
  specify
    (A => Y) = (0.0792, 0.0473);
  endspecify
endmodule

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
  specify
    (A => Y) = (0.0796, 0.0474);
  endspecify
endmodule

module urow272__mux2_1 (A0, A1, S, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A0;
  input A1;
  input S;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (A0 & ~S) | (A1 & S);
  specify
    if (~A1 & ~S) (A0 +=> X) = (0.1632, 0.1609);
    if (A1 & ~S) (A0 +=> X) = (0.1621, 0.1938);
    if (~A0 & S) (A1 +=> X) = (0.1373, 0.1306);
    if (A0 & S) (A1 +=> X) = (0.1442, 0.1655);
    if (~A0 & A1) (S +=> X) = (0.1373, 0.1492);
    if (A0 & ~A1) (S -=> X) = (0.2082, 0.2204);
  endspecify
endmodule

module urow272__mux2_2 (A0, A1, S, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A0;
  input A1;
  input S;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (A0 & ~S) | (A1 & S);
  specify
    if (~A1 & ~S) (A0 +=> X) = (0.2011, 0.1797);
    if (A1 & ~S) (A0 +=> X) = (0.2002, 0.2184);
    if (~A0 & S) (A1 +=> X) = (0.1746, 0.1494);
    if (A0 & S) (A1 +=> X) = (0.1817, 0.1903);
    if (~A0 & A1) (S +=> X) = (0.1747, 0.1734);
    if (A0 & ~A1) (S -=> X) = (0.2457, 0.2449);
  endspecify
endmodule

module urow272__mux2_4 (A0, A1, S, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A0;
  input A1;
  input S;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (A0 & ~S) | (A1 & S);
  specify
    if (~A1 & ~S) (A0 +=> X) = (0.2570, 0.2320);
    if (A1 & ~S) (A0 +=> X) = (0.2560, 0.2634);
    if (~A0 & S) (A1 +=> X) = (0.2310, 0.2026);
    if (A0 & S) (A1 +=> X) = (0.2379, 0.2351);
    if (~A0 & A1) (S +=> X) = (0.2311, 0.2192);
    if (A0 & ~A1) (S -=> X) = (0.3020, 0.2902);
  endspecify
endmodule

module urow272__mux2i_1 (A0, A1, S, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A0;
  input A1;
  input S;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A0 & ~S) | (~A1 & S);
  specify
    if (~A1 & ~S) (A0 -=> Y) = (0.1723, 0.1206);
    if (A1 & ~S) (A0 -=> Y) = (0.2221, 0.1137);
    if (~A0 & S) (A1 -=> Y) = (0.1406, 0.0972);
    if (A0 & S) (A1 -=> Y) = (0.1932, 0.0988);
    if (~A0 & A1) (S -=> Y) = (0.1764, 0.0978);
    if (A0 & ~A1) (S +=> Y) = (0.2466, 0.1638);
  endspecify
endmodule

module urow272__nand2_1 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A;
  input B;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A) | (~B);
  specify
    (A -=> Y) = (0.0871, 0.0801);
    (B -=> Y) = (0.0920, 0.0810);
  endspecify
endmodule

module urow272__nand2_2 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A;
  input B;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A) | (~B);
  specify
    (A -=> Y) = (0.0829, 0.0657);
    (B -=> Y) = (0.0906, 0.0686);
  endspecify
endmodule

module urow272__nand2_4 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A;
  input B;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A) | (~B);
  specify
    (A -=> Y) = (0.0829, 0.0657);
    (B -=> Y) = (0.0901, 0.0682);
  endspecify
endmodule

module urow272__nand2b_1 (A_N, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A_N;
  input B;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~B) | (A_N);
  specify
    (A_N +=> Y) = (0.1092, 0.1133);
    (B -=> Y) = (0.0879, 0.0700);
  endspecify
endmodule

module urow272__nand3_1 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A;
  input B;
  input C;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A) | (~B) | (~C);
  specify
    (A -=> Y) = (0.0895, 0.0899);
    (B -=> Y) = (0.0956, 0.0946);
    (C -=> Y) = (0.1010, 0.0959);
  endspecify
endmodule

module urow272__nand3_2 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A;
  input B;
  input C;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A) | (~B) | (~C);
  specify
    (A -=> Y) = (0.0892, 0.1158);
    (B -=> Y) = (0.0940, 0.1209);
    (C -=> Y) = (0.0975, 0.1213);
  endspecify
endmodule

module urow272__nand4_1 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A;
  input B;
  input C;
  input D;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A) | (~B) | (~C) | (~D);
  specify
    (A -=> Y) = (0.0939, 0.1148);
    (B -=> Y) = (0.1002, 0.1230);
    (C -=> Y) = (0.1059, 0.1280);
    (D -=> Y) = (0.1109, 0.1303);
  endspecify
endmodule

module urow272__nand4_2 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A;
  input B;
  input C;
  input D;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A) | (~B) | (~C) | (~D);
  specify
    (A -=> Y) = (0.0924, 0.1338);
    (B -=> Y) = (0.0975, 0.1416);
    (C -=> Y) = (0.1027, 0.1477);
    (D -=> Y) = (0.1061, 0.1488);
  endspecify
endmodule

module urow272__nor2_1 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A;
  input B;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A & ~B);
  specify
    (A -=> Y) = (0.1672, 0.0553);
    (B -=> Y) = (0.1546, 0.0518);
  endspecify
endmodule

module urow272__nor2_2 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A;
  input B;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A & ~B);
  specify
    (A -=> Y) = (0.1551, 0.0741);
    (B -=> Y) = (0.1392, 0.0669);
  endspecify
endmodule

module urow272__nor2_4 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A;
  input B;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A & ~B);
  specify
    (A -=> Y) = (0.1587, 0.0532);
    (B -=> Y) = (0.1437, 0.0494);
  endspecify
endmodule

module urow272__nor2b_1 (A, B_N, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A;
  input B_N;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A & B_N);
  specify
    (A -=> Y) = (0.1489, 0.0705);
    (B_N +=> Y) = (0.1766, 0.1167);
  endspecify
endmodule

module urow272__nor3_1 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A;
  input B;
  input C;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A & ~B & ~C);
  specify
    (A -=> Y) = (0.2614, 0.0578);
    (B -=> Y) = (0.2510, 0.0565);
    (C -=> Y) = (0.2234, 0.0526);
  endspecify
endmodule

module urow272__nor3_2 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A;
  input B;
  input C;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A & ~B & ~C);
  specify
    (A -=> Y) = (0.2525, 0.0819);
    (B -=> Y) = (0.2427, 0.0788);
    (C -=> Y) = (0.2158, 0.0720);
  endspecify
endmodule

module urow272__nor4_1 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A;
  input B;
  input C;
  input D;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A & ~B & ~C & ~D);
  specify
    (A -=> Y) = (0.3608, 0.0857);
    (B -=> Y) = (0.3508, 0.0848);
    (C -=> Y) = (0.3260, 0.0807);
    (D -=> Y) = (0.2833, 0.0737);
  endspecify
endmodule

module urow272__nor4_2 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A;
  input B;
  input C;
  input D;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A & ~B & ~C & ~D);
  specify
    (A -=> Y) = (0.3598, 0.0854);
    (B -=> Y) = (0.3498, 0.0845);
    (C -=> Y) = (0.3253, 0.0806);
    (D -=> Y) = (0.2893, 0.0750);
  endspecify
endmodule

module urow272__o211ai_1 (A1, A2, B1, C1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A1;
  input A2;
  input B1;
  input C1;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A1 & ~A2) | (~B1) | (~C1);
  specify
    (A1 -=> Y) = (0.2057, 0.1104);
    (A2 -=> Y) = (0.1931, 0.1013);
    if (~A1 & A2 & C1) (B1 -=> Y) = (0.0956, 0.0942);
    if (A1 & ~A2 & C1) (B1 -=> Y) = (0.0962, 0.1055);
    if (A1 & A2 & C1) (B1 -=> Y) = (0.0952, 0.0828);
    if (~A1 & A2 & B1) (C1 -=> Y) = (0.0893, 0.0895);
    if (A1 & ~A2 & B1) (C1 -=> Y) = (0.0900, 0.1008);
    if (A1 & A2 & B1) (C1 -=> Y) = (0.0891, 0.0800);
  endspecify
endmodule

module urow272__o21a_1 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A1;
  input A2;
  input B1;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (A1 & B1) | (A2 & B1);
  specify
    (A1 +=> X) = (0.1409, 0.1737);
    (A2 +=> X) = (0.1316, 0.1611);
    if (~A1 & A2) (B1 +=> X) = (0.1252, 0.0996);
    if (A1 & ~A2) (B1 +=> X) = (0.1361, 0.1055);
    if (A1 & A2) (B1 +=> X) = (0.1158, 0.0993);
  endspecify
endmodule

module urow272__o21a_2 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A1;
  input A2;
  input B1;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (A1 & B1) | (A2 & B1);
  specify
    (A1 +=> X) = (0.1443, 0.2091);
    (A2 +=> X) = (0.1368, 0.1965);
    if (~A1 & A2) (B1 +=> X) = (0.1308, 0.1164);
    if (A1 & ~A2) (B1 +=> X) = (0.1399, 0.1214);
    if (A1 & A2) (B1 +=> X) = (0.1199, 0.1161);
  endspecify
endmodule

module urow272__o21ai_1 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A1;
  input A2;
  input B1;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A1 & ~A2) | (~B1);
  specify
    (A1 -=> Y) = (0.1904, 0.0818);
    (A2 -=> Y) = (0.1776, 0.0755);
    if (~A1 & A2) (B1 -=> Y) = (0.0883, 0.0698);
    if (A1 & ~A2) (B1 -=> Y) = (0.0890, 0.0777);
    if (A1 & A2) (B1 -=> Y) = (0.0880, 0.0604);
  endspecify
endmodule

module urow272__o21ai_2 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A1;
  input A2;
  input B1;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A1 & ~A2) | (~B1);
  specify
    (A1 -=> Y) = (0.1868, 0.1038);
    (A2 -=> Y) = (0.1746, 0.0953);
    if (~A1 & A2) (B1 -=> Y) = (0.0868, 0.0865);
    if (A1 & ~A2) (B1 -=> Y) = (0.0875, 0.0973);
    if (A1 & A2) (B1 -=> Y) = (0.0866, 0.0736);
  endspecify
endmodule

module urow272__o22ai_1 (A1, A2, B1, B2, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A1;
  input A2;
  input B1;
  input B2;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A1 & ~A2) | (~B1 & ~B2);
  specify
    if (~A2 & ~B1 & B2) (A1 -=> Y) = (0.1787, 0.0797);
    if (~A2 & B1 & ~B2) (A1 -=> Y) = (0.1802, 0.0878);
    if (~A2 & B1 & B2) (A1 -=> Y) = (0.1780, 0.0679);
    if (~A1 & ~B1 & B2) (A2 -=> Y) = (0.1582, 0.0714);
    if (~A1 & B1 & ~B2) (A2 -=> Y) = (0.1597, 0.0792);
    if (~A1 & B1 & B2) (A2 -=> Y) = (0.1574, 0.0617);
    if (~A1 & A2 & ~B2) (B1 -=> Y) = (0.1970, 0.0835);
    if (A1 & ~A2 & ~B2) (B1 -=> Y) = (0.1978, 0.0933);
    if (A1 & A2 & ~B2) (B1 -=> Y) = (0.2045, 0.0712);
    if (~A1 & A2 & ~B1) (B2 -=> Y) = (0.1842, 0.0771);
    if (A1 & ~A2 & ~B1) (B2 -=> Y) = (0.1850, 0.0868);
    if (A1 & A2 & ~B1) (B2 -=> Y) = (0.1917, 0.0666);
  endspecify
endmodule

module urow272__o31ai_1 (A1, A2, A3, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A1;
  input A2;
  input A3;
  input B1;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A1 & ~A2 & ~A3) | (~B1);
  specify
    (A1 -=> Y) = (0.2991, 0.0874);
    (A2 -=> Y) = (0.2882, 0.0840);
    (A3 -=> Y) = (0.2603, 0.0771);
    if (~A1 & ~A2 & A3) (B1 -=> Y) = (0.0886, 0.0700);
    if (~A1 & A2 & ~A3) (B1 -=> Y) = (0.0893, 0.0778);
    if (~A1 & A2 & A3) (B1 -=> Y) = (0.0883, 0.0606);
    if (A1 & ~A2 & ~A3) (B1 -=> Y) = (0.0892, 0.0823);
    if (A1 & ~A2 & A3) (B1 -=> Y) = (0.0883, 0.0606);
    if (A1 & A2 & ~A3) (B1 -=> Y) = (0.0889, 0.0666);
    if (A1 & A2 & A3) (B1 -=> Y) = (0.0881, 0.0576);
  endspecify
endmodule

module urow272__or2_1 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A;
  input B;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (A) | (B);
  specify
    (A +=> X) = (0.1081, 0.1535);
    (B +=> X) = (0.1029, 0.1401);
  endspecify
endmodule

module urow272__or2_2 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A;
  input B;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (A) | (B);
  specify
    (A +=> X) = (0.1150, 0.1839);
    (B +=> X) = (0.1101, 0.1705);
  endspecify
endmodule

module urow272__or2_4 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A;
  input B;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (A) | (B);
  specify
    (A +=> X) = (0.1239, 0.1673);
    (B +=> X) = (0.1180, 0.1507);
  endspecify
endmodule

module urow272__or3_1 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A;
  input B;
  input C;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (A) | (B) | (C);
  specify
    (A +=> X) = (0.1128, 0.2208);
    (B +=> X) = (0.1099, 0.2094);
    (C +=> X) = (0.1048, 0.1811);
  endspecify
endmodule

module urow272__or3_2 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A;
  input B;
  input C;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (A) | (B) | (C);
  specify
    (A +=> X) = (0.1198, 0.2647);
    (B +=> X) = (0.1169, 0.2533);
    (C +=> X) = (0.1118, 0.2250);
  endspecify
endmodule

module urow272__or4_1 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A;
  input B;
  input C;
  input D;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (A) | (B) | (C) | (D);
  specify
    (A +=> X) = (0.1371, 0.2857);
    (B +=> X) = (0.1347, 0.2749);
    (C +=> X) = (0.1291, 0.2500);
    (D +=> X) = (0.1206, 0.2060);
  endspecify
endmodule

module urow272__or4_2 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A;
  input B;
  input C;
  input D;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (A) | (B) | (C) | (D);
  specify
    (A +=> X) = (0.1503, 0.3432);
    (B +=> X) = (0.1474, 0.3322);
    (C +=> X) = (0.1415, 0.3073);
    (D +=> X) = (0.1330, 0.2635);
  endspecify
endmodule

module urow272__sdlclkp_1 (CLK, GATE, SCE, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif GCLK);
  input CLK, GATE, SCE;
  output GCLK;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
`ifdef __ICARUS__
  reg notifier = 1'b0;
`else
  reg notifier;
`endif
  reg en;
  always @* if (!CLK) en = GATE | SCE;
  always @(notifier) en = 1'bx;
  and (GCLK, CLK, en);
  specify
    (CLK => GCLK) = (0.1013, 0.0901);
    $setuphold(posedge CLK, posedge GATE, 0.1796, 0.0000, notifier);
    $setuphold(posedge CLK, negedge GATE, 0.1950, 0.0000, notifier);
    $setuphold(posedge CLK, posedge SCE, 0.1800, 0.0000, notifier);
    $setuphold(posedge CLK, negedge SCE, 0.1961, 0.0000, notifier);
    $width(negedge CLK, 0.2639, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_pos_GATE = -1.0e9;
  realtime t_neg_GATE = -1.0e9;
  realtime t_pos_SCE = -1.0e9;
  realtime t_neg_SCE = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_pos_GATE < 0.1796) violation; if ($realtime - t_neg_GATE < 0.1950) violation; if ($realtime - t_pos_SCE < 0.1800) violation; if ($realtime - t_neg_SCE < 0.1961) violation; if ($realtime - t_neg_CLK < 0.2639) violation; t_pos_CLK = $realtime; end
  always @(posedge GATE) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_pos_GATE = $realtime; end
  always @(negedge GATE) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_neg_GATE = $realtime; end
  always @(posedge SCE) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_pos_SCE = $realtime; end
  always @(negedge SCE) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_neg_SCE = $realtime; end
  always @(negedge CLK) begin t_neg_CLK = $realtime; end
`endif
endmodule

module urow272__tap_1 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule

module urow272__xnor2_1 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A;
  input B;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A & ~B) | (A & B);
  specify
    if (~B) (A -=> Y) = (0.1766, 0.0994);
    if (B) (A +=> Y) = (0.2496, 0.1657);
    if (~A) (B -=> Y) = (0.1938, 0.1068);
    if (A) (B +=> Y) = (0.2140, 0.1469);
  endspecify
endmodule

module urow272__xnor2_2 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
  input A;
  input B;
  output Y;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign Y = (~A & ~B) | (A & B);
  specify
    if (~B) (A -=> Y) = (0.2535, 0.2302);
    if (B) (A +=> Y) = (0.1939, 0.1680);
    if (~A) (B -=> Y) = (0.2643, 0.2326);
    if (A) (B +=> Y) = (0.1946, 0.1533);
  endspecify
endmodule

module urow272__xor2_1 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A;
  input B;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (~A & B) | (A & ~B);
  specify
    if (~B) (A +=> X) = (0.2483, 0.1667);
    if (B) (A -=> X) = (0.1769, 0.0978);
    if (~A) (B +=> X) = (0.2469, 0.1685);
    if (A) (B -=> X) = (0.1556, 0.0962);
  endspecify
endmodule

module urow272__xor2_2 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
  input A;
  input B;
  output X;
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
  assign X = (~A & B) | (A & ~B);
  specify
    if (~B) (A +=> X) = (0.2152, 0.1626);
    if (B) (A -=> X) = (0.2721, 0.2269);
    if (~A) (B +=> X) = (0.2271, 0.1766);
    if (A) (B -=> X) = (0.2653, 0.2038);
  endspecify
endmodule
