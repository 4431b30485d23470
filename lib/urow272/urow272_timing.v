// urow272: timing models (specify) from the tt_025C_1v80 Liberty, urowlift characterize
`timescale 1ns/1ps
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
    (A => X) = (0.1200, 0.1047);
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
    (A => X) = (0.1037, 0.0887);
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
    (A => X) = (0.1109, 0.1148);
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

module urow272__decap_8 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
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
    $width(negedge CLK, 0.1009, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0000) violation; if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_A3 < 0.0000) violation; if ($realtime - t_neg_A4 < 0.0000) violation; if ($realtime - t_neg_A5 < 0.0000) violation; if ($realtime - t_neg_A6 < 0.0000) violation; if ($realtime - t_neg_A7 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.1009) violation; t_pos_CLK = $realtime; end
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
    $width(negedge CLK, 0.1625, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0000) violation; if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_A3 < 0.0000) violation; if ($realtime - t_neg_A4 < 0.0000) violation; if ($realtime - t_neg_A5 < 0.0000) violation; if ($realtime - t_neg_A6 < 0.0000) violation; if ($realtime - t_neg_A7 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.1625) violation; t_pos_CLK = $realtime; end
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
    $width(negedge CLK, 0.3066, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0000) violation; if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_A3 < 0.0000) violation; if ($realtime - t_neg_A4 < 0.0000) violation; if ($realtime - t_neg_A5 < 0.0000) violation; if ($realtime - t_neg_A6 < 0.0000) violation; if ($realtime - t_neg_A7 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.3066) violation; t_pos_CLK = $realtime; end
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
    (CLK => X) = (0.0944, 0.1666);
    (A0 => X) = (0.1699, 0.1699);
    (A1 => X) = (0.1701, 0.1701);
    (A2 => X) = (0.1701, 0.1701);
    (A3 => X) = (0.1701, 0.1701);
    (A4 => X) = (0.1701, 0.1701);
    (A5 => X) = (0.1701, 0.1701);
    (A6 => X) = (0.1701, 0.1701);
    (A7 => X) = (0.1700, 0.1700);
    $setup(negedge A0, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A0, 0.0999, notifier);
    $setup(negedge A1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A1, 0.0999, notifier);
    $setup(negedge A2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A2, 0.0999, notifier);
    $setup(negedge A3, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A3, 0.0999, notifier);
    $setup(negedge A4, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A4, 0.0999, notifier);
    $setup(negedge A5, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A5, 0.0999, notifier);
    $setup(negedge A6, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A6, 0.0999, notifier);
    $setup(negedge A7, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A7, 0.0999, notifier);
    $width(posedge CLK, 0.2290, 0, notifier);
    $width(negedge CLK, 0.1223, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0000) violation; if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_A3 < 0.0000) violation; if ($realtime - t_neg_A4 < 0.0000) violation; if ($realtime - t_neg_A5 < 0.0000) violation; if ($realtime - t_neg_A6 < 0.0000) violation; if ($realtime - t_neg_A7 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.1223) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.0999) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.0999) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.0999) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.0999) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.0999) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.0999) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.0999) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.0999) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.2290) violation; t_neg_CLK = $realtime; end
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
    $width(negedge CLK, 0.1568, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.2637) violation; if ($realtime - t_neg_A1 < 0.2637) violation; if ($realtime - t_neg_A2 < 0.2637) violation; if ($realtime - t_neg_A3 < 0.2637) violation; if ($realtime - t_neg_A4 < 0.2637) violation; if ($realtime - t_neg_A5 < 0.2637) violation; if ($realtime - t_neg_A6 < 0.2637) violation; if ($realtime - t_neg_A7 < 0.2637) violation; if ($realtime - t_neg_CLK < 0.1568) violation; t_pos_CLK = $realtime; end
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
    $width(negedge CLK, 0.1232, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0000) violation; if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_A3 < 0.0000) violation; if ($realtime - t_neg_A4 < 0.0000) violation; if ($realtime - t_neg_A5 < 0.0000) violation; if ($realtime - t_neg_A6 < 0.0000) violation; if ($realtime - t_neg_A7 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.1232) violation; t_pos_CLK = $realtime; end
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
    (A => Y) = (0.0532, 0.0506);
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
    (A => Y) = (0.0792, 0.0474);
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
