// urow333: timing models (specify) from the tt_025C_1v80 Liberty, urowlift characterize
`timescale 1ns/1ps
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
    (A => X) = (0.1039, 0.0957);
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
    (A => X) = (0.0904, 0.0802);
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
    (A => X) = (0.0953, 0.1001);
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

module urow333__decap_8 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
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
    $setuphold(posedge CLK, posedge GATE, 0.1496, 0.0000, notifier);
    $setuphold(posedge CLK, negedge GATE, 0.1877, 0.0000, notifier);
    $width(negedge CLK, 0.2463, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_pos_GATE = -1.0e9;
  realtime t_neg_GATE = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_pos_GATE < 0.1496) violation; if ($realtime - t_neg_GATE < 0.1877) violation; if ($realtime - t_neg_CLK < 0.2463) violation; t_pos_CLK = $realtime; end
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
    (CLK => GCLK) = (0.0872, 0.0814);
    $setuphold(posedge CLK, posedge GATE, 0.1873, 0.0000, notifier);
    $setuphold(posedge CLK, negedge GATE, 0.2322, 0.0000, notifier);
    $width(negedge CLK, 0.2816, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_pos_GATE = -1.0e9;
  realtime t_neg_GATE = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_pos_GATE < 0.1873) violation; if ($realtime - t_neg_GATE < 0.2322) violation; if ($realtime - t_neg_CLK < 0.2816) violation; t_pos_CLK = $realtime; end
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
    (D => Q) = (0.1765, 0.2092);
    (posedge GATE => (Q +: D)) = (0.1691, 0.2125);
    (negedge RESET_B => (Q +: 1'b0)) = (0.1610, 0.1068);
    $setuphold(negedge GATE, posedge D, 0.1301, 0.0000, notifier);
    $setuphold(negedge GATE, negedge D, 0.1604, 0.0000, notifier);
    $width(posedge GATE, 0.2244, 0, notifier);
    $recrem(negedge GATE, posedge RESET_B, 0.0884, 0.0000, notifier);
    $width(negedge RESET_B, 0.1939, 0, notifier);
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
  always @(negedge GATE) begin if ($realtime - t_pos_D < 0.1301) violation; if ($realtime - t_neg_D < 0.1604) violation; if ($realtime - t_pos_GATE < 0.2244) violation; if ($realtime - t_pos_RESET_B < 0.0884) violation; t_neg_GATE = $realtime; end
  always @(posedge D) begin if ($realtime - t_neg_GATE < 0.0000) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_neg_GATE < 0.0000) violation; t_neg_D = $realtime; end
  always @(posedge GATE) begin t_pos_GATE = $realtime; end
  always @(posedge RESET_B) begin if ($realtime - t_neg_GATE < 0.0000) violation; if ($realtime - t_neg_RESET_B < 0.1939) violation; t_pos_RESET_B = $realtime; end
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
    (D => Q) = (0.1342, 0.2092);
    (D => Q_N) = (0.2092, 0.1342);
    (posedge GATE => (Q +: D)) = (0.1265, 0.2126);
    $setuphold(negedge GATE, posedge D, 0.1124, 0.0000, notifier);
    $setuphold(negedge GATE, negedge D, 0.1601, 0.0000, notifier);
    $width(posedge GATE, 0.2246, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_neg_GATE = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_pos_GATE = -1.0e9;
  always @(negedge GATE) begin if ($realtime - t_pos_D < 0.1124) violation; if ($realtime - t_neg_D < 0.1601) violation; if ($realtime - t_pos_GATE < 0.2246) violation; t_neg_GATE = $realtime; end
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
    (D => Q) = (0.1363, 0.2118);
    (negedge GATE_N => (Q +: D)) = (0.1816, 0.1783);
    $setuphold(posedge GATE_N, posedge D, 0.0841, 0.0000, notifier);
    $setuphold(posedge GATE_N, negedge D, 0.2218, 0.0000, notifier);
    $width(negedge GATE_N, 0.2159, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_GATE_N = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_neg_GATE_N = -1.0e9;
  always @(posedge GATE_N) begin if ($realtime - t_pos_D < 0.0841) violation; if ($realtime - t_neg_D < 0.2218) violation; if ($realtime - t_neg_GATE_N < 0.2159) violation; t_pos_GATE_N = $realtime; end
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
    (D => Q) = (0.1264, 0.2027);
    (posedge GATE => (Q +: D)) = (0.1186, 0.2062);
    $setuphold(negedge GATE, posedge D, 0.1088, 0.0000, notifier);
    $setuphold(negedge GATE, negedge D, 0.1547, 0.0000, notifier);
    $width(posedge GATE, 0.2191, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_neg_GATE = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_pos_GATE = -1.0e9;
  always @(negedge GATE) begin if ($realtime - t_pos_D < 0.1088) violation; if ($realtime - t_neg_D < 0.1547) violation; if ($realtime - t_pos_GATE < 0.2191) violation; t_neg_GATE = $realtime; end
  always @(posedge D) begin if ($realtime - t_neg_GATE < 0.0000) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_neg_GATE < 0.0000) violation; t_neg_D = $realtime; end
  always @(posedge GATE) begin t_pos_GATE = $realtime; end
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
    (CLK => X) = (0.0958, 0.1017);
    (A0 => X) = (0.1503, 0.1503);
    (A1 => X) = (0.1503, 0.1503);
    (A2 => X) = (0.1503, 0.1503);
    (A3 => X) = (0.1503, 0.1503);
    (A4 => X) = (0.1503, 0.1503);
    (A5 => X) = (0.1503, 0.1503);
    (A6 => X) = (0.1503, 0.1503);
    (A7 => X) = (0.1504, 0.1504);
    $setup(negedge A0, posedge CLK, 0.1208, notifier);
    $hold(posedge CLK, negedge A0, 0.0828, notifier);
    $setup(negedge A1, posedge CLK, 0.1208, notifier);
    $hold(posedge CLK, negedge A1, 0.0828, notifier);
    $setup(negedge A2, posedge CLK, 0.1208, notifier);
    $hold(posedge CLK, negedge A2, 0.0828, notifier);
    $setup(negedge A3, posedge CLK, 0.1208, notifier);
    $hold(posedge CLK, negedge A3, 0.0828, notifier);
    $setup(negedge A4, posedge CLK, 0.1208, notifier);
    $hold(posedge CLK, negedge A4, 0.0828, notifier);
    $setup(negedge A5, posedge CLK, 0.1208, notifier);
    $hold(posedge CLK, negedge A5, 0.0828, notifier);
    $setup(negedge A6, posedge CLK, 0.1208, notifier);
    $hold(posedge CLK, negedge A6, 0.0828, notifier);
    $setup(negedge A7, posedge CLK, 0.1208, notifier);
    $hold(posedge CLK, negedge A7, 0.0828, notifier);
    $width(posedge CLK, 0.1518, 0, notifier);
    $width(negedge CLK, 0.1008, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.1208) violation; if ($realtime - t_neg_A1 < 0.1208) violation; if ($realtime - t_neg_A2 < 0.1208) violation; if ($realtime - t_neg_A3 < 0.1208) violation; if ($realtime - t_neg_A4 < 0.1208) violation; if ($realtime - t_neg_A5 < 0.1208) violation; if ($realtime - t_neg_A6 < 0.1208) violation; if ($realtime - t_neg_A7 < 0.1208) violation; if ($realtime - t_neg_CLK < 0.1008) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.0828) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.0828) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.0828) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.0828) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.0828) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.0828) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.0828) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.0828) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1518) violation; t_neg_CLK = $realtime; end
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
    (CLK => X) = (0.1535, 0.2019);
    (A0 => X) = (0.1495, 0.1495);
    (A1 => X) = (0.1496, 0.1496);
    (A2 => X) = (0.1496, 0.1496);
    (A3 => X) = (0.1496, 0.1496);
    (A4 => X) = (0.1496, 0.1496);
    (A5 => X) = (0.1496, 0.1496);
    (A6 => X) = (0.1496, 0.1496);
    (A7 => X) = (0.1496, 0.1496);
    $setup(negedge A0, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A0, 0.1184, notifier);
    $setup(negedge A1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A1, 0.1184, notifier);
    $setup(negedge A2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A2, 0.1184, notifier);
    $setup(negedge A3, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A3, 0.1184, notifier);
    $setup(negedge A4, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A4, 0.1184, notifier);
    $setup(negedge A5, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A5, 0.1184, notifier);
    $setup(negedge A6, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A6, 0.1184, notifier);
    $setup(negedge A7, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A7, 0.1184, notifier);
    $width(posedge CLK, 0.1986, 0, notifier);
    $width(negedge CLK, 0.1640, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0000) violation; if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_A3 < 0.0000) violation; if ($realtime - t_neg_A4 < 0.0000) violation; if ($realtime - t_neg_A5 < 0.0000) violation; if ($realtime - t_neg_A6 < 0.0000) violation; if ($realtime - t_neg_A7 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.1640) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.1184) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.1184) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.1184) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.1184) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.1184) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.1184) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.1184) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.1184) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1986) violation; t_neg_CLK = $realtime; end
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
    (CLK => X) = (0.0578, 0.4360);
    (A0 => X) = (0.0705, 0.0705);
    (A1 => X) = (0.0705, 0.0705);
    (A2 => X) = (0.0705, 0.0705);
    (A3 => X) = (0.0705, 0.0705);
    (A4 => X) = (0.0705, 0.0705);
    (A5 => X) = (0.0705, 0.0705);
    (A6 => X) = (0.0705, 0.0705);
    (A7 => X) = (0.0705, 0.0705);
    $setup(negedge A0, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A0, 0.0632, notifier);
    $setup(negedge A1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A1, 0.0632, notifier);
    $setup(negedge A2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A2, 0.0632, notifier);
    $setup(negedge A3, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A3, 0.0632, notifier);
    $setup(negedge A4, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A4, 0.0632, notifier);
    $setup(negedge A5, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A5, 0.0632, notifier);
    $setup(negedge A6, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A6, 0.0632, notifier);
    $setup(negedge A7, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A7, 0.0632, notifier);
    $width(posedge CLK, 0.0955, 0, notifier);
    $width(negedge CLK, 0.3150, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0000) violation; if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_A3 < 0.0000) violation; if ($realtime - t_neg_A4 < 0.0000) violation; if ($realtime - t_neg_A5 < 0.0000) violation; if ($realtime - t_neg_A6 < 0.0000) violation; if ($realtime - t_neg_A7 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.3150) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.0632) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.0632) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.0632) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.0632) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.0632) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.0632) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.0632) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.0632) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.0955) violation; t_neg_CLK = $realtime; end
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
    (CLK => X) = (0.0641, 0.1443);
    (A0 => X) = (0.1346, 0.1346);
    (A1 => X) = (0.1347, 0.1347);
    (A2 => X) = (0.1347, 0.1347);
    (A3 => X) = (0.1347, 0.1347);
    (A4 => X) = (0.1347, 0.1347);
    (A5 => X) = (0.1347, 0.1347);
    (A6 => X) = (0.1347, 0.1347);
    (A7 => X) = (0.1347, 0.1347);
    $setup(negedge A0, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A0, 0.0748, notifier);
    $setup(negedge A1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A1, 0.0748, notifier);
    $setup(negedge A2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A2, 0.0748, notifier);
    $setup(negedge A3, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A3, 0.0748, notifier);
    $setup(negedge A4, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A4, 0.0748, notifier);
    $setup(negedge A5, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A5, 0.0748, notifier);
    $setup(negedge A6, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A6, 0.0748, notifier);
    $setup(negedge A7, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A7, 0.0748, notifier);
    $width(posedge CLK, 0.1557, 0, notifier);
    $width(negedge CLK, 0.1209, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0000) violation; if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_A3 < 0.0000) violation; if ($realtime - t_neg_A4 < 0.0000) violation; if ($realtime - t_neg_A5 < 0.0000) violation; if ($realtime - t_neg_A6 < 0.0000) violation; if ($realtime - t_neg_A7 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.1209) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.0748) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.0748) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.0748) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.0748) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.0748) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.0748) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.0748) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.0748) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1557) violation; t_neg_CLK = $realtime; end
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
    (CLK => X) = (0.1032, 0.1952);
    (A0 => X) = (0.1439, 0.1439);
    (A1 => X) = (0.1440, 0.1440);
    (A2 => X) = (0.1440, 0.1440);
    (A3 => X) = (0.1440, 0.1440);
    (A4 => X) = (0.1440, 0.1440);
    (A5 => X) = (0.1440, 0.1440);
    (A6 => X) = (0.1440, 0.1440);
    (A7 => X) = (0.1441, 0.1441);
    $setup(negedge A0, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A0, 0.0793, notifier);
    $setup(negedge A1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A1, 0.0793, notifier);
    $setup(negedge A2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A2, 0.0793, notifier);
    $setup(negedge A3, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A3, 0.0793, notifier);
    $setup(negedge A4, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A4, 0.0793, notifier);
    $setup(negedge A5, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A5, 0.0793, notifier);
    $setup(negedge A6, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A6, 0.0793, notifier);
    $setup(negedge A7, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A7, 0.0793, notifier);
    $width(posedge CLK, 0.1601, 0, notifier);
    $width(negedge CLK, 0.1577, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0000) violation; if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_A3 < 0.0000) violation; if ($realtime - t_neg_A4 < 0.0000) violation; if ($realtime - t_neg_A5 < 0.0000) violation; if ($realtime - t_neg_A6 < 0.0000) violation; if ($realtime - t_neg_A7 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.1577) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.0793) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.0793) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.0793) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.0793) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.0793) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.0793) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.0793) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.0793) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1601) violation; t_neg_CLK = $realtime; end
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
    (CLK => X) = (0.0599, 0.1471);
    (A0 => X) = (0.1389, 0.1389);
    (A1 => X) = (0.1390, 0.1390);
    (A2 => X) = (0.1390, 0.1390);
    (A3 => X) = (0.1390, 0.1390);
    (A4 => X) = (0.1390, 0.1390);
    (A5 => X) = (0.1390, 0.1390);
    (A6 => X) = (0.1390, 0.1390);
    (A7 => X) = (0.1390, 0.1390);
    $setup(negedge A0, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A0, 0.0680, notifier);
    $setup(negedge A1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A1, 0.0680, notifier);
    $setup(negedge A2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A2, 0.0680, notifier);
    $setup(negedge A3, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A3, 0.0680, notifier);
    $setup(negedge A4, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A4, 0.0680, notifier);
    $setup(negedge A5, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A5, 0.0680, notifier);
    $setup(negedge A6, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A6, 0.0680, notifier);
    $setup(negedge A7, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A7, 0.0680, notifier);
    $width(posedge CLK, 0.1552, 0, notifier);
    $width(negedge CLK, 0.1217, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0000) violation; if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_A3 < 0.0000) violation; if ($realtime - t_neg_A4 < 0.0000) violation; if ($realtime - t_neg_A5 < 0.0000) violation; if ($realtime - t_neg_A6 < 0.0000) violation; if ($realtime - t_neg_A7 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.1217) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.0680) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.0680) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.0680) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.0680) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.0680) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.0680) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.0680) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.0680) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1552) violation; t_neg_CLK = $realtime; end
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
    (A => Y) = (0.0487, 0.0406);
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
    (A => Y) = (0.0698, 0.0377);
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
    (CLK => GCLK) = (0.0883, 0.0826);
    $setuphold(posedge CLK, posedge GATE, 0.1680, 0.0000, notifier);
    $setuphold(posedge CLK, negedge GATE, 0.1980, 0.0000, notifier);
    $setuphold(posedge CLK, posedge SCE, 0.1681, 0.0000, notifier);
    $setuphold(posedge CLK, negedge SCE, 0.1991, 0.0000, notifier);
    $width(negedge CLK, 0.2561, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_pos_GATE < 0.1680) violation; if ($realtime - t_neg_GATE < 0.1980) violation; if ($realtime - t_pos_SCE < 0.1681) violation; if ($realtime - t_neg_SCE < 0.1991) violation; if ($realtime - t_neg_CLK < 0.2561) violation; t_pos_CLK = $realtime; end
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
