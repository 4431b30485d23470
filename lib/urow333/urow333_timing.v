// urow333: timing models (specify) from the tt_025C_1v80 Liberty, urowlift characterize
`timescale 1ns/1ps
module urow333__a211oi_1 (A1, A2, B1, C1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A1 -=> Y) = (0.2399, 0.0632);
    (A2 -=> Y) = (0.2651, 0.0643);
    if (~A1 & ~A2 & ~C1) (B1 -=> Y) = (0.1851, 0.0454);
    if (~A1 & A2 & ~C1) (B1 -=> Y) = (0.2197, 0.0456);
    if (A1 & ~A2 & ~C1) (B1 -=> Y) = (0.2483, 0.0460);
    if (~A1 & ~A2 & ~B1) (C1 -=> Y) = (0.1656, 0.0424);
    if (~A1 & A2 & ~B1) (C1 -=> Y) = (0.1924, 0.0425);
    if (A1 & ~A2 & ~B1) (C1 -=> Y) = (0.2211, 0.0430);
  endspecify
endmodule

module urow333__a21o_1 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A1 +=> X) = (0.1180, 0.1454);
    (A2 +=> X) = (0.1189, 0.1607);
    if (~A1 & ~A2) (B1 +=> X) = (0.0922, 0.1062);
    if (~A1 & A2) (B1 +=> X) = (0.0924, 0.1233);
    if (A1 & ~A2) (B1 +=> X) = (0.0963, 0.1402);
  endspecify
endmodule

module urow333__a21o_2 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A1 +=> X) = (0.1223, 0.1793);
    (A2 +=> X) = (0.1233, 0.1970);
    if (~A1 & ~A2) (B1 +=> X) = (0.0956, 0.1317);
    if (~A1 & A2) (B1 +=> X) = (0.0958, 0.1568);
    if (A1 & ~A2) (B1 +=> X) = (0.0996, 0.1766);
  endspecify
endmodule

module urow333__a21oi_1 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A1 -=> Y) = (0.1523, 0.0686);
    (A2 -=> Y) = (0.1656, 0.0698);
    if (~A1 & ~A2) (B1 -=> Y) = (0.1036, 0.0457);
    if (~A1 & A2) (B1 -=> Y) = (0.1310, 0.0459);
    if (A1 & ~A2) (B1 -=> Y) = (0.1466, 0.0464);
  endspecify
endmodule

module urow333__a21oi_2 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A1 -=> Y) = (0.1471, 0.0796);
    (A2 -=> Y) = (0.1571, 0.0803);
    if (~A1 & ~A2) (B1 -=> Y) = (0.0981, 0.0502);
    if (~A1 & A2) (B1 -=> Y) = (0.1236, 0.0505);
    if (A1 & ~A2) (B1 -=> Y) = (0.1366, 0.0509);
  endspecify
endmodule

module urow333__a22oi_1 (A1, A2, B1, B2, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    if (A2 & ~B1 & ~B2) (A1 -=> Y) = (0.1384, 0.0795);
    if (A2 & ~B1 & B2) (A1 -=> Y) = (0.1640, 0.0728);
    if (A2 & B1 & ~B2) (A1 -=> Y) = (0.1796, 0.0739);
    if (A1 & ~B1 & ~B2) (A2 -=> Y) = (0.1494, 0.0811);
    if (A1 & ~B1 & B2) (A2 -=> Y) = (0.1783, 0.0744);
    if (A1 & B1 & ~B2) (A2 -=> Y) = (0.1937, 0.0755);
    if (~A1 & ~A2 & B2) (B1 -=> Y) = (0.1088, 0.0630);
    if (~A1 & A2 & B2) (B1 -=> Y) = (0.1365, 0.0632);
    if (A1 & ~A2 & B2) (B1 -=> Y) = (0.1532, 0.0641);
    if (~A1 & ~A2 & B1) (B2 -=> Y) = (0.1186, 0.0642);
    if (~A1 & A2 & B1) (B2 -=> Y) = (0.1499, 0.0645);
    if (A1 & ~A2 & B1) (B2 -=> Y) = (0.1665, 0.0653);
  endspecify
endmodule

module urow333__a31oi_1 (A1, A2, A3, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A1 -=> Y) = (0.1551, 0.0882);
    (A2 -=> Y) = (0.1691, 0.0932);
    (A3 -=> Y) = (0.1818, 0.0947);
    if (~A1 & ~A2 & ~A3) (B1 -=> Y) = (0.0949, 0.0458);
    if (~A1 & ~A2 & A3) (B1 -=> Y) = (0.1038, 0.0459);
    if (~A1 & A2 & ~A3) (B1 -=> Y) = (0.1038, 0.0459);
    if (~A1 & A2 & A3) (B1 -=> Y) = (0.1312, 0.0461);
    if (A1 & ~A2 & ~A3) (B1 -=> Y) = (0.1151, 0.0464);
    if (A1 & ~A2 & A3) (B1 -=> Y) = (0.1467, 0.0466);
    if (A1 & A2 & ~A3) (B1 -=> Y) = (0.1612, 0.0466);
  endspecify
endmodule

module urow333__and2_1 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A +=> X) = (0.1009, 0.0887);
    (B +=> X) = (0.1029, 0.0987);
  endspecify
endmodule

module urow333__and2_2 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A +=> X) = (0.1121, 0.1050);
    (B +=> X) = (0.1140, 0.1148);
  endspecify
endmodule

module urow333__and2_4 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A +=> X) = (0.1142, 0.0971);
    (B +=> X) = (0.1174, 0.1086);
  endspecify
endmodule

module urow333__and3_1 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A +=> X) = (0.1155, 0.0909);
    (B +=> X) = (0.1210, 0.1007);
    (C +=> X) = (0.1228, 0.1088);
  endspecify
endmodule

module urow333__and3_2 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A +=> X) = (0.1312, 0.1071);
    (B +=> X) = (0.1367, 0.1168);
    (C +=> X) = (0.1385, 0.1248);
  endspecify
endmodule

module urow333__and4_1 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A +=> X) = (0.1356, 0.0966);
    (B +=> X) = (0.1448, 0.1065);
    (C +=> X) = (0.1497, 0.1145);
    (D +=> X) = (0.1524, 0.1213);
  endspecify
endmodule

module urow333__and4_2 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A +=> X) = (0.1553, 0.1125);
    (B +=> X) = (0.1645, 0.1222);
    (C +=> X) = (0.1694, 0.1301);
    (D +=> X) = (0.1721, 0.1371);
  endspecify
endmodule

module urow333__buf_1 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A => X) = (0.0930, 0.0793);
  endspecify
endmodule

module urow333__buf_16 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A => X) = (0.1003, 0.0974);
  endspecify
endmodule

module urow333__buf_2 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A => X) = (0.1067, 0.0976);
  endspecify
endmodule

module urow333__buf_4 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A => X) = (0.1009, 0.0922);
  endspecify
endmodule

module urow333__buf_8 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A => X) = (0.0901, 0.0799);
  endspecify
endmodule

module urow333__clkbuf_1 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A => X) = (0.0889, 0.0890);
  endspecify
endmodule

module urow333__clkbuf_16 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A => X) = (0.0931, 0.1210);
  endspecify
endmodule

module urow333__clkbuf_2 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A => X) = (0.1008, 0.1062);
  endspecify
endmodule

module urow333__clkbuf_4 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A => X) = (0.0951, 0.0998);
  endspecify
endmodule

module urow333__clkbuf_8 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A => X) = (0.0986, 0.1329);
  endspecify
endmodule

module urow333__clkinv_1 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A => Y) = (0.0478, 0.0529);
  endspecify
endmodule

module urow333__clkinv_2 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A => Y) = (0.0688, 0.0440);
  endspecify
endmodule

module urow333__clkinv_4 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A => Y) = (0.0553, 0.0388);
  endspecify
endmodule

module urow333__clkinv_8 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A => Y) = (0.0553, 0.0389);
  endspecify
endmodule

module urow333__conb_1 (HI, LO `ifdef USE_POWER_PINS , VGND, VNB, VPB, VPWR `endif);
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

module urow333__decap_12 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule

module urow333__decap_4 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule

module urow333__decap_8 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule

module urow333__dfrbp_1 (CLK, D, RESET_B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q, Q_N);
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
    (posedge CLK => (Q +: D)) = (0.1617, 0.1590);
    (posedge CLK => (Q_N -: D)) = (0.1590, 0.1617);
    (negedge RESET_B => (Q +: 1'b0)) = (0.1543, 0.1543);
    $setuphold(posedge CLK, posedge D, 0.0872, 0.0000, notifier);
    $setuphold(posedge CLK, negedge D, 0.1022, 0.0000, notifier);
    $width(posedge CLK, 0.1740, 0, notifier);
    $width(negedge CLK, 0.1903, 0, notifier);
    $recrem(posedge CLK, posedge RESET_B, 0.0514, 0.0000, notifier);
    $width(negedge RESET_B, 0.1781, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_pos_D < 0.0872) violation; if ($realtime - t_neg_D < 0.1022) violation; if ($realtime - t_neg_CLK < 0.1903) violation; if ($realtime - t_pos_RESET_B < 0.0514) violation; t_pos_CLK = $realtime; end
  always @(posedge D) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_neg_D = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1740) violation; t_neg_CLK = $realtime; end
  always @(posedge RESET_B) begin if ($realtime - t_pos_CLK < 0.0000) violation; if ($realtime - t_neg_RESET_B < 0.1781) violation; t_pos_RESET_B = $realtime; end
  always @(negedge RESET_B) begin t_neg_RESET_B = $realtime; end
`endif
endmodule

module urow333__dfrtp_1 (CLK, D, RESET_B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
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
    (posedge CLK => (Q +: D)) = (0.1517, 0.1511);
    (negedge RESET_B => (Q +: 1'b0)) = (0.1483, 0.1483);
    $setuphold(posedge CLK, posedge D, 0.0883, 0.0000, notifier);
    $setuphold(posedge CLK, negedge D, 0.1032, 0.0000, notifier);
    $width(posedge CLK, 0.1691, 0, notifier);
    $width(negedge CLK, 0.1912, 0, notifier);
    $recrem(posedge CLK, posedge RESET_B, 0.0531, 0.0000, notifier);
    $width(negedge RESET_B, 0.1744, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_pos_D < 0.0883) violation; if ($realtime - t_neg_D < 0.1032) violation; if ($realtime - t_neg_CLK < 0.1912) violation; if ($realtime - t_pos_RESET_B < 0.0531) violation; t_pos_CLK = $realtime; end
  always @(posedge D) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_neg_D = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1691) violation; t_neg_CLK = $realtime; end
  always @(posedge RESET_B) begin if ($realtime - t_pos_CLK < 0.0000) violation; if ($realtime - t_neg_RESET_B < 0.1744) violation; t_pos_RESET_B = $realtime; end
  always @(negedge RESET_B) begin t_neg_RESET_B = $realtime; end
`endif
endmodule

module urow333__dfrtp_2 (CLK, D, RESET_B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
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
    (posedge CLK => (Q +: D)) = (0.1807, 0.1826);
    (negedge RESET_B => (Q +: 1'b0)) = (0.1771, 0.1771);
    $setuphold(posedge CLK, posedge D, 0.0866, 0.0000, notifier);
    $setuphold(posedge CLK, negedge D, 0.1016, 0.0000, notifier);
    $width(posedge CLK, 0.1969, 0, notifier);
    $width(negedge CLK, 0.1893, 0, notifier);
    $recrem(posedge CLK, posedge RESET_B, 0.0516, 0.0000, notifier);
    $width(negedge RESET_B, 0.2002, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_pos_D < 0.0866) violation; if ($realtime - t_neg_D < 0.1016) violation; if ($realtime - t_neg_CLK < 0.1893) violation; if ($realtime - t_pos_RESET_B < 0.0516) violation; t_pos_CLK = $realtime; end
  always @(posedge D) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_neg_D = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1969) violation; t_neg_CLK = $realtime; end
  always @(posedge RESET_B) begin if ($realtime - t_pos_CLK < 0.0000) violation; if ($realtime - t_neg_RESET_B < 0.2002) violation; t_pos_RESET_B = $realtime; end
  always @(negedge RESET_B) begin t_neg_RESET_B = $realtime; end
`endif
endmodule

module urow333__dfstp_1 (CLK, D, SET_B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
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
    (posedge CLK => (Q +: D)) = (0.2053, 0.1885);
    (negedge SET_B => (Q +: 1'b1)) = (0.1980, 0.1980);
    $setuphold(posedge CLK, posedge D, 0.1172, 0.0000, notifier);
    $setuphold(posedge CLK, negedge D, 0.1625, 0.0000, notifier);
    $width(posedge CLK, 0.1683, 0, notifier);
    $width(negedge CLK, 0.2052, 0, notifier);
    $recrem(posedge CLK, posedge SET_B, 0.0450, 0.0000, notifier);
    $width(negedge SET_B, 0.1682, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_pos_D < 0.1172) violation; if ($realtime - t_neg_D < 0.1625) violation; if ($realtime - t_neg_CLK < 0.2052) violation; if ($realtime - t_pos_SET_B < 0.0450) violation; t_pos_CLK = $realtime; end
  always @(posedge D) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_neg_D = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1683) violation; t_neg_CLK = $realtime; end
  always @(posedge SET_B) begin if ($realtime - t_pos_CLK < 0.0000) violation; if ($realtime - t_neg_SET_B < 0.1682) violation; t_pos_SET_B = $realtime; end
  always @(negedge SET_B) begin t_neg_SET_B = $realtime; end
`endif
endmodule

module urow333__dfxbp_1 (CLK, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q, Q_N);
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
    (posedge CLK => (Q +: D)) = (0.1313, 0.1518);
    (posedge CLK => (Q_N -: D)) = (0.1518, 0.1313);
    $setuphold(posedge CLK, posedge D, 0.0731, 0.0002, notifier);
    $setuphold(posedge CLK, negedge D, 0.0756, 0.0050, notifier);
    $width(posedge CLK, 0.1695, 0, notifier);
    $width(negedge CLK, 0.1658, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_pos_D < 0.0731) violation; if ($realtime - t_neg_D < 0.0756) violation; if ($realtime - t_neg_CLK < 0.1658) violation; t_pos_CLK = $realtime; end
  always @(posedge D) begin if ($realtime - t_pos_CLK < 0.0002) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_pos_CLK < 0.0050) violation; t_neg_D = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1695) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow333__dfxtp_1 (CLK, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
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
    (posedge CLK => (Q +: D)) = (0.1230, 0.1450);
    $setuphold(posedge CLK, posedge D, 0.0741, 0.0007, notifier);
    $setuphold(posedge CLK, negedge D, 0.0762, 0.0057, notifier);
    $width(posedge CLK, 0.1651, 0, notifier);
    $width(negedge CLK, 0.1664, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_pos_D < 0.0741) violation; if ($realtime - t_neg_D < 0.0762) violation; if ($realtime - t_neg_CLK < 0.1664) violation; t_pos_CLK = $realtime; end
  always @(posedge D) begin if ($realtime - t_pos_CLK < 0.0007) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_pos_CLK < 0.0057) violation; t_neg_D = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1651) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow333__dfxtp_2 (CLK, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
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
    (posedge CLK => (Q +: D)) = (0.1430, 0.1753);
    $setuphold(posedge CLK, posedge D, 0.0753, 0.0063, notifier);
    $setuphold(posedge CLK, negedge D, 0.0765, 0.0075, notifier);
    $width(posedge CLK, 0.1914, 0, notifier);
    $width(negedge CLK, 0.1662, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_pos_D < 0.0753) violation; if ($realtime - t_neg_D < 0.0765) violation; if ($realtime - t_neg_CLK < 0.1662) violation; t_pos_CLK = $realtime; end
  always @(posedge D) begin if ($realtime - t_pos_CLK < 0.0063) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_pos_CLK < 0.0075) violation; t_neg_D = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1914) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow333__dfxtp_4 (CLK, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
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
    (posedge CLK => (Q +: D)) = (0.1877, 0.2403);
    $setuphold(posedge CLK, posedge D, 0.0751, 0.0174, notifier);
    $setuphold(posedge CLK, negedge D, 0.0798, 0.0080, notifier);
    $width(posedge CLK, 0.2493, 0, notifier);
    $width(negedge CLK, 0.1676, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_pos_D < 0.0751) violation; if ($realtime - t_neg_D < 0.0798) violation; if ($realtime - t_neg_CLK < 0.1676) violation; t_pos_CLK = $realtime; end
  always @(posedge D) begin if ($realtime - t_pos_CLK < 0.0174) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_pos_CLK < 0.0080) violation; t_neg_D = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.2493) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow333__dlclkp_1 (CLK, GATE, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif GCLK);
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
    (CLK => GCLK) = (0.0884, 0.0825);
    $setuphold(posedge CLK, posedge GATE, 0.1489, 0.0000, notifier);
    $setuphold(posedge CLK, negedge GATE, 0.1876, 0.0000, notifier);
    $width(negedge CLK, 0.2460, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_pos_GATE = -1.0e9;
  realtime t_neg_GATE = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_pos_GATE < 0.1489) violation; if ($realtime - t_neg_GATE < 0.1876) violation; if ($realtime - t_neg_CLK < 0.2460) violation; t_pos_CLK = $realtime; end
  always @(posedge GATE) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_pos_GATE = $realtime; end
  always @(negedge GATE) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_neg_GATE = $realtime; end
  always @(negedge CLK) begin t_neg_CLK = $realtime; end
`endif
endmodule

module urow333__dlclkp_4 (CLK, GATE, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif GCLK);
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
    (CLK => GCLK) = (0.0873, 0.0815);
    $setuphold(posedge CLK, posedge GATE, 0.1860, 0.0000, notifier);
    $setuphold(posedge CLK, negedge GATE, 0.2320, 0.0000, notifier);
    $width(negedge CLK, 0.2808, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_pos_GATE = -1.0e9;
  realtime t_neg_GATE = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_pos_GATE < 0.1860) violation; if ($realtime - t_neg_GATE < 0.2320) violation; if ($realtime - t_neg_CLK < 0.2808) violation; t_pos_CLK = $realtime; end
  always @(posedge GATE) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_pos_GATE = $realtime; end
  always @(negedge GATE) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_neg_GATE = $realtime; end
  always @(negedge CLK) begin t_neg_CLK = $realtime; end
`endif
endmodule

module urow333__dlrtp_1 (D, GATE, RESET_B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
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
    (D => Q) = (0.1773, 0.2100);
    (posedge GATE => (Q +: D)) = (0.1700, 0.2139);
    (negedge RESET_B => (Q +: 1'b0)) = (0.1609, 0.1065);
    $setuphold(negedge GATE, posedge D, 0.1307, 0.0000, notifier);
    $setuphold(negedge GATE, negedge D, 0.1605, 0.0000, notifier);
    $width(posedge GATE, 0.2248, 0, notifier);
    $recrem(negedge GATE, posedge RESET_B, 0.0880, 0.0000, notifier);
    $width(negedge RESET_B, 0.1942, 0, notifier);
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
  always @(negedge GATE) begin if ($realtime - t_pos_D < 0.1307) violation; if ($realtime - t_neg_D < 0.1605) violation; if ($realtime - t_pos_GATE < 0.2248) violation; if ($realtime - t_pos_RESET_B < 0.0880) violation; t_neg_GATE = $realtime; end
  always @(posedge D) begin if ($realtime - t_neg_GATE < 0.0000) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_neg_GATE < 0.0000) violation; t_neg_D = $realtime; end
  always @(posedge GATE) begin t_pos_GATE = $realtime; end
  always @(posedge RESET_B) begin if ($realtime - t_neg_GATE < 0.0000) violation; if ($realtime - t_neg_RESET_B < 0.1942) violation; t_pos_RESET_B = $realtime; end
  always @(negedge RESET_B) begin t_neg_RESET_B = $realtime; end
`endif
endmodule

module urow333__dlxbp_1 (D, GATE, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q, Q_N);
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
    (D => Q) = (0.1370, 0.2137);
    (D => Q_N) = (0.2137, 0.1370);
    (posedge GATE => (Q +: D)) = (0.1292, 0.2176);
    $setuphold(negedge GATE, posedge D, 0.1146, 0.0000, notifier);
    $setuphold(negedge GATE, negedge D, 0.1638, 0.0000, notifier);
    $width(posedge GATE, 0.2283, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_neg_GATE = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_pos_GATE = -1.0e9;
  always @(negedge GATE) begin if ($realtime - t_pos_D < 0.1146) violation; if ($realtime - t_neg_D < 0.1638) violation; if ($realtime - t_pos_GATE < 0.2283) violation; t_neg_GATE = $realtime; end
  always @(posedge D) begin if ($realtime - t_neg_GATE < 0.0000) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_neg_GATE < 0.0000) violation; t_neg_D = $realtime; end
  always @(posedge GATE) begin t_pos_GATE = $realtime; end
`endif
endmodule

module urow333__dlxtn_1 (D, GATE_N, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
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
    (D => Q) = (0.1352, 0.2109);
    (negedge GATE_N => (Q +: D)) = (0.1808, 0.1769);
    $setuphold(posedge GATE_N, posedge D, 0.0833, 0.0000, notifier);
    $setuphold(posedge GATE_N, negedge D, 0.2203, 0.0000, notifier);
    $width(negedge GATE_N, 0.2156, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_GATE_N = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_neg_GATE_N = -1.0e9;
  always @(posedge GATE_N) begin if ($realtime - t_pos_D < 0.0833) violation; if ($realtime - t_neg_D < 0.2203) violation; if ($realtime - t_neg_GATE_N < 0.2156) violation; t_pos_GATE_N = $realtime; end
  always @(posedge D) begin if ($realtime - t_pos_GATE_N < 0.0000) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_pos_GATE_N < 0.0000) violation; t_neg_D = $realtime; end
  always @(negedge GATE_N) begin t_neg_GATE_N = $realtime; end
`endif
endmodule

module urow333__dlxtp_1 (D, GATE, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Q);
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
    (D => Q) = (0.1289, 0.2070);
    (posedge GATE => (Q +: D)) = (0.1211, 0.2109);
    $setuphold(negedge GATE, posedge D, 0.1108, 0.0000, notifier);
    $setuphold(negedge GATE, negedge D, 0.1581, 0.0000, notifier);
    $width(posedge GATE, 0.2234, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_neg_GATE = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_pos_GATE = -1.0e9;
  always @(negedge GATE) begin if ($realtime - t_pos_D < 0.1108) violation; if ($realtime - t_neg_D < 0.1581) violation; if ($realtime - t_pos_GATE < 0.2234) violation; t_neg_GATE = $realtime; end
  always @(posedge D) begin if ($realtime - t_neg_GATE < 0.0000) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_neg_GATE < 0.0000) violation; t_neg_D = $realtime; end
  always @(posedge GATE) begin t_pos_GATE = $realtime; end
`endif
endmodule

module urow333__dlygate4_1 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A => X) = (0.5257, 0.4974);
  endspecify
endmodule

module urow333__doma2222o_2 (A1, A2, B1, B2, C1, C2, D1, D2, CLK, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (CLK => X) = (0.0597, 0.3654);
    (A1 => X) = (0.0747, 0.0747);
    (A2 => X) = (0.0776, 0.0776);
    (B1 => X) = (0.0747, 0.0747);
    (B2 => X) = (0.0777, 0.0777);
    (C1 => X) = (0.0747, 0.0747);
    (C2 => X) = (0.0777, 0.0777);
    (D1 => X) = (0.0747, 0.0747);
    (D2 => X) = (0.0777, 0.0777);
    $setup(negedge A1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A1, 0.0637, notifier);
    $setup(negedge A2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A2, 0.0637, notifier);
    $setup(negedge B1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge B1, 0.0637, notifier);
    $setup(negedge B2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge B2, 0.0637, notifier);
    $setup(negedge C1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge C1, 0.0637, notifier);
    $setup(negedge C2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge C2, 0.0637, notifier);
    $setup(negedge D1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge D1, 0.0637, notifier);
    $setup(negedge D2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge D2, 0.0637, notifier);
    $width(posedge CLK, 0.0952, 0, notifier);
    $width(negedge CLK, 0.4763, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_B1 < 0.0000) violation; if ($realtime - t_neg_B2 < 0.0000) violation; if ($realtime - t_neg_C1 < 0.0000) violation; if ($realtime - t_neg_C2 < 0.0000) violation; if ($realtime - t_neg_D1 < 0.0000) violation; if ($realtime - t_neg_D2 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.4763) violation; t_pos_CLK = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.0637) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.0637) violation; t_neg_A2 = $realtime; end
  always @(negedge B1) begin if ($realtime - t_pos_CLK < 0.0637) violation; t_neg_B1 = $realtime; end
  always @(negedge B2) begin if ($realtime - t_pos_CLK < 0.0637) violation; t_neg_B2 = $realtime; end
  always @(negedge C1) begin if ($realtime - t_pos_CLK < 0.0637) violation; t_neg_C1 = $realtime; end
  always @(negedge C2) begin if ($realtime - t_pos_CLK < 0.0637) violation; t_neg_C2 = $realtime; end
  always @(negedge D1) begin if ($realtime - t_pos_CLK < 0.0637) violation; t_neg_D1 = $realtime; end
  always @(negedge D2) begin if ($realtime - t_pos_CLK < 0.0637) violation; t_neg_D2 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.0952) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow333__domor8_cd_1 (A0, A1, A2, A3, A4, A5, A6, A7, CLK, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (CLK => X) = (0.1022, 0.1051);
    (A0 => X) = (0.1570, 0.1570);
    (A1 => X) = (0.1571, 0.1571);
    (A2 => X) = (0.1571, 0.1571);
    (A3 => X) = (0.1571, 0.1571);
    (A4 => X) = (0.1571, 0.1571);
    (A5 => X) = (0.1571, 0.1571);
    (A6 => X) = (0.1571, 0.1571);
    (A7 => X) = (0.1572, 0.1572);
    $setup(negedge A0, posedge CLK, 0.1261, notifier);
    $hold(posedge CLK, negedge A0, 0.0858, notifier);
    $setup(negedge A1, posedge CLK, 0.1261, notifier);
    $hold(posedge CLK, negedge A1, 0.0858, notifier);
    $setup(negedge A2, posedge CLK, 0.1261, notifier);
    $hold(posedge CLK, negedge A2, 0.0858, notifier);
    $setup(negedge A3, posedge CLK, 0.1261, notifier);
    $hold(posedge CLK, negedge A3, 0.0858, notifier);
    $setup(negedge A4, posedge CLK, 0.1261, notifier);
    $hold(posedge CLK, negedge A4, 0.0858, notifier);
    $setup(negedge A5, posedge CLK, 0.1261, notifier);
    $hold(posedge CLK, negedge A5, 0.0858, notifier);
    $setup(negedge A6, posedge CLK, 0.1261, notifier);
    $hold(posedge CLK, negedge A6, 0.0858, notifier);
    $setup(negedge A7, posedge CLK, 0.1261, notifier);
    $hold(posedge CLK, negedge A7, 0.0858, notifier);
    $width(posedge CLK, 0.1566, 0, notifier);
    $width(negedge CLK, 0.1882, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.1261) violation; if ($realtime - t_neg_A1 < 0.1261) violation; if ($realtime - t_neg_A2 < 0.1261) violation; if ($realtime - t_neg_A3 < 0.1261) violation; if ($realtime - t_neg_A4 < 0.1261) violation; if ($realtime - t_neg_A5 < 0.1261) violation; if ($realtime - t_neg_A6 < 0.1261) violation; if ($realtime - t_neg_A7 < 0.1261) violation; if ($realtime - t_neg_CLK < 0.1882) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.0858) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.0858) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.0858) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.0858) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.0858) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.0858) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.0858) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.0858) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1566) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow333__domor8_cdf_1 (A0, A1, A2, A3, A4, A5, A6, A7, CLK, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (CLK => X) = (0.1556, 0.2059);
    (A0 => X) = (0.1519, 0.1519);
    (A1 => X) = (0.1519, 0.1519);
    (A2 => X) = (0.1519, 0.1519);
    (A3 => X) = (0.1519, 0.1519);
    (A4 => X) = (0.1519, 0.1519);
    (A5 => X) = (0.1519, 0.1519);
    (A6 => X) = (0.1519, 0.1519);
    (A7 => X) = (0.1519, 0.1519);
    $setup(negedge A0, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A0, 0.1199, notifier);
    $setup(negedge A1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A1, 0.1199, notifier);
    $setup(negedge A2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A2, 0.1199, notifier);
    $setup(negedge A3, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A3, 0.1199, notifier);
    $setup(negedge A4, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A4, 0.1199, notifier);
    $setup(negedge A5, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A5, 0.1199, notifier);
    $setup(negedge A6, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A6, 0.1199, notifier);
    $setup(negedge A7, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A7, 0.1199, notifier);
    $width(posedge CLK, 0.2010, 0, notifier);
    $width(negedge CLK, 0.2868, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0000) violation; if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_A3 < 0.0000) violation; if ($realtime - t_neg_A4 < 0.0000) violation; if ($realtime - t_neg_A5 < 0.0000) violation; if ($realtime - t_neg_A6 < 0.0000) violation; if ($realtime - t_neg_A7 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.2868) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.1199) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.1199) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.1199) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.1199) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.1199) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.1199) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.1199) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.1199) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.2010) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow333__domor8_cdf_2 (A0, A1, A2, A3, A4, A5, A6, A7, CLK, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (CLK => X) = (0.0568, 0.4291);
    (A0 => X) = (0.0695, 0.0695);
    (A1 => X) = (0.0695, 0.0695);
    (A2 => X) = (0.0695, 0.0695);
    (A3 => X) = (0.0695, 0.0695);
    (A4 => X) = (0.0695, 0.0695);
    (A5 => X) = (0.0695, 0.0695);
    (A6 => X) = (0.0695, 0.0695);
    (A7 => X) = (0.0695, 0.0695);
    $setup(negedge A0, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A0, 0.0626, notifier);
    $setup(negedge A1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A1, 0.0626, notifier);
    $setup(negedge A2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A2, 0.0626, notifier);
    $setup(negedge A3, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A3, 0.0626, notifier);
    $setup(negedge A4, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A4, 0.0626, notifier);
    $setup(negedge A5, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A5, 0.0626, notifier);
    $setup(negedge A6, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A6, 0.0626, notifier);
    $setup(negedge A7, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A7, 0.0626, notifier);
    $width(posedge CLK, 0.0949, 0, notifier);
    $width(negedge CLK, 0.5419, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0000) violation; if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_A3 < 0.0000) violation; if ($realtime - t_neg_A4 < 0.0000) violation; if ($realtime - t_neg_A5 < 0.0000) violation; if ($realtime - t_neg_A6 < 0.0000) violation; if ($realtime - t_neg_A7 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.5419) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.0626) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.0626) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.0626) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.0626) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.0626) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.0626) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.0626) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.0626) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.0949) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow333__domor8_dfd_1 (A0, A1, A2, A3, A4, A5, A6, A7, CLK, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (CLK => X) = (0.0615, 0.1483);
    (A0 => X) = (0.1427, 0.1427);
    (A1 => X) = (0.1428, 0.1428);
    (A2 => X) = (0.1428, 0.1428);
    (A3 => X) = (0.1428, 0.1428);
    (A4 => X) = (0.1428, 0.1428);
    (A5 => X) = (0.1428, 0.1428);
    (A6 => X) = (0.1428, 0.1428);
    (A7 => X) = (0.1427, 0.1427);
    $setup(negedge A0, posedge CLK, 0.0033, notifier);
    $hold(posedge CLK, negedge A0, 0.0678, notifier);
    $setup(negedge A1, posedge CLK, 0.0033, notifier);
    $hold(posedge CLK, negedge A1, 0.0678, notifier);
    $setup(negedge A2, posedge CLK, 0.0033, notifier);
    $hold(posedge CLK, negedge A2, 0.0678, notifier);
    $setup(negedge A3, posedge CLK, 0.0033, notifier);
    $hold(posedge CLK, negedge A3, 0.0678, notifier);
    $setup(negedge A4, posedge CLK, 0.0033, notifier);
    $hold(posedge CLK, negedge A4, 0.0678, notifier);
    $setup(negedge A5, posedge CLK, 0.0033, notifier);
    $hold(posedge CLK, negedge A5, 0.0678, notifier);
    $setup(negedge A6, posedge CLK, 0.0033, notifier);
    $hold(posedge CLK, negedge A6, 0.0678, notifier);
    $setup(negedge A7, posedge CLK, 0.0033, notifier);
    $hold(posedge CLK, negedge A7, 0.0678, notifier);
    $width(posedge CLK, 0.1543, 0, notifier);
    $width(negedge CLK, 0.2408, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0033) violation; if ($realtime - t_neg_A1 < 0.0033) violation; if ($realtime - t_neg_A2 < 0.0033) violation; if ($realtime - t_neg_A3 < 0.0033) violation; if ($realtime - t_neg_A4 < 0.0033) violation; if ($realtime - t_neg_A5 < 0.0033) violation; if ($realtime - t_neg_A6 < 0.0033) violation; if ($realtime - t_neg_A7 < 0.0033) violation; if ($realtime - t_neg_CLK < 0.2408) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.0678) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.0678) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.0678) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.0678) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.0678) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.0678) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.0678) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.0678) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1543) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow333__domor8_k3_1 (A0, A1, A2, A3, A4, A5, A6, A7, CLK, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (CLK => X) = (0.1074, 0.1958);
    (A0 => X) = (0.1478, 0.1478);
    (A1 => X) = (0.1479, 0.1479);
    (A2 => X) = (0.1479, 0.1479);
    (A3 => X) = (0.1479, 0.1479);
    (A4 => X) = (0.1479, 0.1479);
    (A5 => X) = (0.1479, 0.1479);
    (A6 => X) = (0.1479, 0.1479);
    (A7 => X) = (0.1480, 0.1480);
    $setup(negedge A0, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A0, 0.0834, notifier);
    $setup(negedge A1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A1, 0.0834, notifier);
    $setup(negedge A2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A2, 0.0834, notifier);
    $setup(negedge A3, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A3, 0.0834, notifier);
    $setup(negedge A4, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A4, 0.0834, notifier);
    $setup(negedge A5, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A5, 0.0834, notifier);
    $setup(negedge A6, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A6, 0.0834, notifier);
    $setup(negedge A7, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A7, 0.0834, notifier);
    $width(posedge CLK, 0.1640, 0, notifier);
    $width(negedge CLK, 0.2823, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0000) violation; if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_A3 < 0.0000) violation; if ($realtime - t_neg_A4 < 0.0000) violation; if ($realtime - t_neg_A5 < 0.0000) violation; if ($realtime - t_neg_A6 < 0.0000) violation; if ($realtime - t_neg_A7 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.2823) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.0834) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.0834) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.0834) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.0834) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.0834) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.0834) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.0834) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.0834) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1640) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow333__domor8_sk2_1 (A0, A1, A2, A3, A4, A5, A6, A7, CLK, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (CLK => X) = (0.0584, 0.1446);
    (A0 => X) = (0.1386, 0.1386);
    (A1 => X) = (0.1387, 0.1387);
    (A2 => X) = (0.1387, 0.1387);
    (A3 => X) = (0.1387, 0.1387);
    (A4 => X) = (0.1387, 0.1387);
    (A5 => X) = (0.1387, 0.1387);
    (A6 => X) = (0.1387, 0.1387);
    (A7 => X) = (0.1387, 0.1387);
    $setup(negedge A0, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A0, 0.0676, notifier);
    $setup(negedge A1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A1, 0.0676, notifier);
    $setup(negedge A2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A2, 0.0676, notifier);
    $setup(negedge A3, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A3, 0.0676, notifier);
    $setup(negedge A4, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A4, 0.0676, notifier);
    $setup(negedge A5, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A5, 0.0676, notifier);
    $setup(negedge A6, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A6, 0.0676, notifier);
    $setup(negedge A7, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A7, 0.0676, notifier);
    $width(posedge CLK, 0.1541, 0, notifier);
    $width(negedge CLK, 0.2322, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0000) violation; if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_A3 < 0.0000) violation; if ($realtime - t_neg_A4 < 0.0000) violation; if ($realtime - t_neg_A5 < 0.0000) violation; if ($realtime - t_neg_A6 < 0.0000) violation; if ($realtime - t_neg_A7 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.2322) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.0676) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.0676) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.0676) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.0676) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.0676) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.0676) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.0676) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.0676) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1541) violation; t_neg_CLK = $realtime; end
`endif
endmodule

module urow333__fill_1 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule

module urow333__fill_2 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule

module urow333__fill_4 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule

module urow333__fill_8 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule

module urow333__inv_1 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A => Y) = (0.0486, 0.0405);
  endspecify
endmodule

module urow333__inv_16 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A => Y) = (0.0700, 0.0376);
  endspecify
endmodule

module urow333__inv_2 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A => Y) = (0.0696, 0.0375);
  endspecify
endmodule

module urow333__inv_4 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A => Y) = (0.0698, 0.0375);
  endspecify
endmodule

module urow333__inv_8 (A, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A => Y) = (0.0699, 0.0375);
  endspecify
endmodule

module urow333__mux2_1 (A0, A1, S, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    if (~A1 & ~S) (A0 +=> X) = (0.1368, 0.1496);
    if (A1 & ~S) (A0 +=> X) = (0.1377, 0.1873);
    if (~A0 & S) (A1 +=> X) = (0.1175, 0.1209);
    if (A0 & S) (A1 +=> X) = (0.1241, 0.1584);
    if (~A0 & A1) (S +=> X) = (0.1185, 0.1432);
    if (A0 & ~A1) (S -=> X) = (0.1837, 0.2066);
  endspecify
endmodule

module urow333__mux2_2 (A0, A1, S, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    if (~A1 & ~S) (A0 +=> X) = (0.1694, 0.1696);
    if (A1 & ~S) (A0 +=> X) = (0.1705, 0.2129);
    if (~A0 & S) (A1 +=> X) = (0.1497, 0.1405);
    if (A0 & S) (A1 +=> X) = (0.1563, 0.1841);
    if (~A0 & A1) (S +=> X) = (0.1507, 0.1684);
    if (A0 & ~A1) (S -=> X) = (0.2161, 0.2318);
  endspecify
endmodule

module urow333__mux2_4 (A0, A1, S, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    if (~A1 & ~S) (A0 +=> X) = (0.2313, 0.2214);
    if (A1 & ~S) (A0 +=> X) = (0.2324, 0.2583);
    if (~A0 & S) (A1 +=> X) = (0.2118, 0.1927);
    if (A0 & S) (A1 +=> X) = (0.2185, 0.2294);
    if (~A0 & A1) (S +=> X) = (0.2129, 0.2144);
    if (A0 & ~A1) (S -=> X) = (0.2782, 0.2777);
  endspecify
endmodule

module urow333__mux2i_1 (A0, A1, S, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    if (~A1 & ~S) (A0 -=> Y) = (0.1542, 0.0885);
    if (A1 & ~S) (A0 -=> Y) = (0.2030, 0.0830);
    if (~A0 & S) (A1 -=> Y) = (0.1239, 0.0714);
    if (A0 & S) (A1 -=> Y) = (0.1736, 0.0726);
    if (~A0 & A1) (S -=> Y) = (0.1577, 0.0727);
    if (A0 & ~A1) (S +=> Y) = (0.2206, 0.1343);
  endspecify
endmodule

module urow333__nand2_1 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A -=> Y) = (0.0773, 0.0604);
    (B -=> Y) = (0.0835, 0.0615);
  endspecify
endmodule

module urow333__nand2_2 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A -=> Y) = (0.0746, 0.0513);
    (B -=> Y) = (0.0843, 0.0543);
  endspecify
endmodule

module urow333__nand2_4 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A -=> Y) = (0.0739, 0.0509);
    (B -=> Y) = (0.0827, 0.0532);
  endspecify
endmodule

module urow333__nand2b_1 (A_N, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A_N +=> Y) = (0.0993, 0.0995);
    (B -=> Y) = (0.0798, 0.0549);
  endspecify
endmodule

module urow333__nand3_1 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A -=> Y) = (0.0796, 0.0669);
    (B -=> Y) = (0.0874, 0.0718);
    (C -=> Y) = (0.0941, 0.0732);
  endspecify
endmodule

module urow333__nand3_2 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A -=> Y) = (0.0792, 0.0836);
    (B -=> Y) = (0.0850, 0.0885);
    (C -=> Y) = (0.0896, 0.0893);
  endspecify
endmodule

module urow333__nand4_1 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A -=> Y) = (0.0840, 0.0838);
    (B -=> Y) = (0.0919, 0.0920);
    (C -=> Y) = (0.0989, 0.0970);
    (D -=> Y) = (0.1049, 0.0993);
  endspecify
endmodule

module urow333__nand4_2 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A -=> Y) = (0.0826, 0.0960);
    (B -=> Y) = (0.0888, 0.1039);
    (C -=> Y) = (0.0950, 0.1094);
    (D -=> Y) = (0.0994, 0.1109);
  endspecify
endmodule

module urow333__nor2_1 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A -=> Y) = (0.1472, 0.0446);
    (B -=> Y) = (0.1348, 0.0417);
  endspecify
endmodule

module urow333__nor2_2 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A -=> Y) = (0.1384, 0.0578);
    (B -=> Y) = (0.1232, 0.0526);
  endspecify
endmodule

module urow333__nor2_4 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A -=> Y) = (0.1387, 0.0427);
    (B -=> Y) = (0.1240, 0.0396);
  endspecify
endmodule

module urow333__nor2b_1 (A, B_N, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A -=> Y) = (0.1312, 0.0549);
    (B_N +=> Y) = (0.1557, 0.1006);
  endspecify
endmodule

module urow333__nor3_1 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A -=> Y) = (0.2313, 0.0464);
    (B -=> Y) = (0.2211, 0.0456);
    (C -=> Y) = (0.1939, 0.0425);
  endspecify
endmodule

module urow333__nor3_2 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A -=> Y) = (0.2202, 0.0621);
    (B -=> Y) = (0.2105, 0.0603);
    (C -=> Y) = (0.1842, 0.0553);
  endspecify
endmodule

module urow333__nor4_1 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A -=> Y) = (0.3179, 0.0647);
    (B -=> Y) = (0.3080, 0.0646);
    (C -=> Y) = (0.2838, 0.0621);
    (D -=> Y) = (0.2416, 0.0567);
  endspecify
endmodule

module urow333__nor4_2 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A -=> Y) = (0.3159, 0.0644);
    (B -=> Y) = (0.3063, 0.0643);
    (C -=> Y) = (0.2825, 0.0619);
    (D -=> Y) = (0.2444, 0.0574);
  endspecify
endmodule

module urow333__o211ai_1 (A1, A2, B1, C1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A1 -=> Y) = (0.1914, 0.0849);
    (A2 -=> Y) = (0.1789, 0.0778);
    if (~A1 & A2 & C1) (B1 -=> Y) = (0.0874, 0.0715);
    if (A1 & ~A2 & C1) (B1 -=> Y) = (0.0881, 0.0802);
    if (A1 & A2 & C1) (B1 -=> Y) = (0.0870, 0.0635);
    if (~A1 & A2 & B1) (C1 -=> Y) = (0.0797, 0.0667);
    if (A1 & ~A2 & B1) (C1 -=> Y) = (0.0804, 0.0753);
    if (A1 & A2 & B1) (C1 -=> Y) = (0.0794, 0.0605);
  endspecify
endmodule

module urow333__o21a_1 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A1 +=> X) = (0.1200, 0.1632);
    (A2 +=> X) = (0.1129, 0.1508);
    if (~A1 & A2) (B1 +=> X) = (0.1065, 0.0883);
    if (A1 & ~A2) (B1 +=> X) = (0.1151, 0.0927);
    if (A1 & A2) (B1 +=> X) = (0.0990, 0.0881);
  endspecify
endmodule

module urow333__o21a_2 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A1 +=> X) = (0.1241, 0.1996);
    (A2 +=> X) = (0.1184, 0.1873);
    if (~A1 & A2) (B1 +=> X) = (0.1123, 0.1054);
    if (A1 & ~A2) (B1 +=> X) = (0.1195, 0.1090);
    if (A1 & A2) (B1 +=> X) = (0.1033, 0.1051);
  endspecify
endmodule

module urow333__o21ai_1 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A1 -=> Y) = (0.1733, 0.0637);
    (A2 -=> Y) = (0.1606, 0.0589);
    if (~A1 & A2) (B1 -=> Y) = (0.0784, 0.0536);
    if (A1 & ~A2) (B1 -=> Y) = (0.0790, 0.0596);
    if (A1 & A2) (B1 -=> Y) = (0.0780, 0.0474);
  endspecify
endmodule

module urow333__o21ai_2 (A1, A2, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A1 -=> Y) = (0.1625, 0.0760);
    (A2 -=> Y) = (0.1500, 0.0695);
    if (~A1 & A2) (B1 -=> Y) = (0.0750, 0.0627);
    if (A1 & ~A2) (B1 -=> Y) = (0.0756, 0.0710);
    if (A1 & A2) (B1 -=> Y) = (0.0746, 0.0546);
  endspecify
endmodule

module urow333__o22ai_1 (A1, A2, B1, B2, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    if (~A2 & ~B1 & B2) (A1 -=> Y) = (0.1634, 0.0626);
    if (~A2 & B1 & ~B2) (A1 -=> Y) = (0.1648, 0.0689);
    if (~A2 & B1 & B2) (A1 -=> Y) = (0.1626, 0.0544);
    if (~A1 & ~B1 & B2) (A2 -=> Y) = (0.1421, 0.0561);
    if (~A1 & B1 & ~B2) (A2 -=> Y) = (0.1435, 0.0622);
    if (~A1 & B1 & B2) (A2 -=> Y) = (0.1412, 0.0495);
    if (~A1 & A2 & ~B2) (B1 -=> Y) = (0.1866, 0.0669);
    if (A1 & ~A2 & ~B2) (B1 -=> Y) = (0.1873, 0.0746);
    if (A1 & A2 & ~B2) (B1 -=> Y) = (0.1958, 0.0587);
    if (~A1 & A2 & ~B1) (B2 -=> Y) = (0.1739, 0.0621);
    if (A1 & ~A2 & ~B1) (B2 -=> Y) = (0.1747, 0.0694);
    if (A1 & A2 & ~B1) (B2 -=> Y) = (0.1831, 0.0552);
  endspecify
endmodule

module urow333__o31ai_1 (A1, A2, A3, B1, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    (A1 -=> Y) = (0.2727, 0.0675);
    (A2 -=> Y) = (0.2621, 0.0656);
    (A3 -=> Y) = (0.2347, 0.0603);
    if (~A1 & ~A2 & A3) (B1 -=> Y) = (0.0787, 0.0537);
    if (~A1 & A2 & ~A3) (B1 -=> Y) = (0.0793, 0.0597);
    if (~A1 & A2 & A3) (B1 -=> Y) = (0.0783, 0.0475);
    if (A1 & ~A2 & ~A3) (B1 -=> Y) = (0.0792, 0.0626);
    if (A1 & ~A2 & A3) (B1 -=> Y) = (0.0783, 0.0475);
    if (A1 & A2 & ~A3) (B1 -=> Y) = (0.0789, 0.0522);
    if (A1 & A2 & A3) (B1 -=> Y) = (0.0781, 0.0456);
  endspecify
endmodule

module urow333__or2_1 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A +=> X) = (0.0934, 0.1410);
    (B +=> X) = (0.0887, 0.1269);
  endspecify
endmodule

module urow333__or2_2 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A +=> X) = (0.0996, 0.1717);
    (B +=> X) = (0.0956, 0.1576);
  endspecify
endmodule

module urow333__or2_4 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A +=> X) = (0.1060, 0.1544);
    (B +=> X) = (0.1017, 0.1387);
  endspecify
endmodule

module urow333__or3_1 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A +=> X) = (0.0971, 0.2053);
    (B +=> X) = (0.0949, 0.1941);
    (C +=> X) = (0.0905, 0.1651);
  endspecify
endmodule

module urow333__or3_2 (A, B, C, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A +=> X) = (0.1035, 0.2498);
    (B +=> X) = (0.1013, 0.2386);
    (C +=> X) = (0.0971, 0.2095);
  endspecify
endmodule

module urow333__or4_1 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A +=> X) = (0.1156, 0.2674);
    (B +=> X) = (0.1141, 0.2566);
    (C +=> X) = (0.1102, 0.2325);
    (D +=> X) = (0.1033, 0.1875);
  endspecify
endmodule

module urow333__or4_2 (A, B, C, D, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    (A +=> X) = (0.1271, 0.3259);
    (B +=> X) = (0.1252, 0.3150);
    (C +=> X) = (0.1210, 0.2908);
    (D +=> X) = (0.1141, 0.2459);
  endspecify
endmodule

module urow333__sdlclkp_1 (CLK, GATE, SCE, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif GCLK);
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
    (CLK => GCLK) = (0.0884, 0.0825);
    $setuphold(posedge CLK, posedge GATE, 0.1660, 0.0000, notifier);
    $setuphold(posedge CLK, negedge GATE, 0.1955, 0.0000, notifier);
    $setuphold(posedge CLK, posedge SCE, 0.1662, 0.0000, notifier);
    $setuphold(posedge CLK, negedge SCE, 0.1965, 0.0000, notifier);
    $width(negedge CLK, 0.2547, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_pos_GATE < 0.1660) violation; if ($realtime - t_neg_GATE < 0.1955) violation; if ($realtime - t_pos_SCE < 0.1662) violation; if ($realtime - t_neg_SCE < 0.1965) violation; if ($realtime - t_neg_CLK < 0.2547) violation; t_pos_CLK = $realtime; end
  always @(posedge GATE) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_pos_GATE = $realtime; end
  always @(negedge GATE) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_neg_GATE = $realtime; end
  always @(posedge SCE) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_pos_SCE = $realtime; end
  always @(negedge SCE) begin if ($realtime - t_pos_CLK < 0.0000) violation; t_neg_SCE = $realtime; end
  always @(negedge CLK) begin t_neg_CLK = $realtime; end
`endif
endmodule

module urow333__tap_1 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule

module urow333__xnor2_1 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    if (~B) (A -=> Y) = (0.1555, 0.0734);
    if (B) (A +=> Y) = (0.2218, 0.1362);
    if (~A) (B -=> Y) = (0.1667, 0.0769);
    if (A) (B +=> Y) = (0.1862, 0.1209);
  endspecify
endmodule

module urow333__xnor2_2 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif Y);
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
    if (~B) (A -=> Y) = (0.2141, 0.2138);
    if (B) (A +=> Y) = (0.1623, 0.1604);
    if (~A) (B -=> Y) = (0.2281, 0.2170);
    if (A) (B +=> Y) = (0.1614, 0.1397);
  endspecify
endmodule

module urow333__xor2_1 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    if (~B) (A +=> X) = (0.2207, 0.1372);
    if (B) (A -=> X) = (0.1558, 0.0718);
    if (~A) (B +=> X) = (0.2166, 0.1359);
    if (A) (B -=> X) = (0.1301, 0.0697);
  endspecify
endmodule

module urow333__xor2_2 (A, B, `ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR, `endif X);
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
    if (~B) (A +=> X) = (0.1819, 0.1553);
    if (B) (A -=> X) = (0.2309, 0.2105);
    if (~A) (B +=> X) = (0.1886, 0.1623);
    if (A) (B -=> X) = (0.2324, 0.1888);
  endspecify
endmodule
