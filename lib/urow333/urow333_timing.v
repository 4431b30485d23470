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
    (A => X) = (0.1017, 0.1175);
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
    (A => X) = (0.0941, 0.1059);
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
    (A => X) = (0.0940, 0.1002);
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
    (CLK => GCLK) = (0.0892, 0.0809);
    $setuphold(posedge CLK, posedge GATE, 0.1560, 0.0000, notifier);
    $setuphold(posedge CLK, negedge GATE, 0.1871, 0.0000, notifier);
    $width(negedge CLK, 0.2541, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_pos_GATE = -1.0e9;
  realtime t_neg_GATE = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_pos_GATE < 0.1560) violation; if ($realtime - t_neg_GATE < 0.1871) violation; if ($realtime - t_neg_CLK < 0.2541) violation; t_pos_CLK = $realtime; end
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
    (CLK => GCLK) = (0.1021, 0.0974);
    $setuphold(posedge CLK, posedge GATE, 0.1960, 0.0000, notifier);
    $setuphold(posedge CLK, negedge GATE, 0.2058, 0.0000, notifier);
    $width(negedge CLK, 0.2962, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_CLK = -1.0e9;
  realtime t_pos_GATE = -1.0e9;
  realtime t_neg_GATE = -1.0e9;
  realtime t_neg_CLK = -1.0e9;
  always @(posedge CLK) begin if ($realtime - t_pos_GATE < 0.1960) violation; if ($realtime - t_neg_GATE < 0.2058) violation; if ($realtime - t_neg_CLK < 0.2962) violation; t_pos_CLK = $realtime; end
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
    (D => Q) = (0.1779, 0.2062);
    (posedge GATE => (Q +: D)) = (0.1706, 0.2084);
    (negedge RESET_B => (Q +: 1'b0)) = (0.1615, 0.1044);
    $setuphold(negedge GATE, posedge D, 0.1297, 0.0000, notifier);
    $setuphold(negedge GATE, negedge D, 0.1567, 0.0000, notifier);
    $width(posedge GATE, 0.2214, 0, notifier);
    $recrem(negedge GATE, posedge RESET_B, 0.0893, 0.0000, notifier);
    $width(negedge RESET_B, 0.1900, 0, notifier);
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
  always @(negedge GATE) begin if ($realtime - t_pos_D < 0.1297) violation; if ($realtime - t_neg_D < 0.1567) violation; if ($realtime - t_pos_GATE < 0.2214) violation; if ($realtime - t_pos_RESET_B < 0.0893) violation; t_neg_GATE = $realtime; end
  always @(posedge D) begin if ($realtime - t_neg_GATE < 0.0000) violation; t_pos_D = $realtime; end
  always @(negedge D) begin if ($realtime - t_neg_GATE < 0.0000) violation; t_neg_D = $realtime; end
  always @(posedge GATE) begin t_pos_GATE = $realtime; end
  always @(posedge RESET_B) begin if ($realtime - t_neg_GATE < 0.0000) violation; if ($realtime - t_neg_RESET_B < 0.1900) violation; t_pos_RESET_B = $realtime; end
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
    (D => Q) = (0.1373, 0.2047);
    (D => Q_N) = (0.2047, 0.1373);
    (posedge GATE => (Q +: D)) = (0.1290, 0.2071);
    $setuphold(negedge GATE, posedge D, 0.1122, 0.0000, notifier);
    $setuphold(negedge GATE, negedge D, 0.1567, 0.0000, notifier);
    $width(posedge GATE, 0.2214, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_neg_GATE = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_pos_GATE = -1.0e9;
  always @(negedge GATE) begin if ($realtime - t_pos_D < 0.1122) violation; if ($realtime - t_neg_D < 0.1567) violation; if ($realtime - t_pos_GATE < 0.2214) violation; t_neg_GATE = $realtime; end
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
    (D => Q) = (0.1400, 0.2072);
    (negedge GATE_N => (Q +: D)) = (0.1834, 0.1766);
    $setuphold(posedge GATE_N, posedge D, 0.0830, 0.0000, notifier);
    $setuphold(posedge GATE_N, negedge D, 0.2204, 0.0000, notifier);
    $width(negedge GATE_N, 0.2133, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_pos_GATE_N = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_neg_GATE_N = -1.0e9;
  always @(posedge GATE_N) begin if ($realtime - t_pos_D < 0.0830) violation; if ($realtime - t_neg_D < 0.2204) violation; if ($realtime - t_neg_GATE_N < 0.2133) violation; t_pos_GATE_N = $realtime; end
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
    (D => Q) = (0.1295, 0.1979);
    (posedge GATE => (Q +: D)) = (0.1208, 0.2000);
    $setuphold(negedge GATE, posedge D, 0.1079, 0.0000, notifier);
    $setuphold(negedge GATE, negedge D, 0.1520, 0.0000, notifier);
    $width(posedge GATE, 0.2167, 0, notifier);
  endspecify
`ifdef __ICARUS__
  // Icarus Verilog does not run the checks above: the same limits here
  task violation; notifier = (notifier === 1'b0); endtask
  realtime t_neg_GATE = -1.0e9;
  realtime t_pos_D = -1.0e9;
  realtime t_neg_D = -1.0e9;
  realtime t_pos_GATE = -1.0e9;
  always @(negedge GATE) begin if ($realtime - t_pos_D < 0.1079) violation; if ($realtime - t_neg_D < 0.1520) violation; if ($realtime - t_pos_GATE < 0.2167) violation; t_neg_GATE = $realtime; end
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
    (CLK => X) = (0.0831, 0.1021);
    (A0 => X) = (0.1369, 0.1369);
    (A1 => X) = (0.1370, 0.1370);
    (A2 => X) = (0.1370, 0.1370);
    (A3 => X) = (0.1370, 0.1370);
    (A4 => X) = (0.1369, 0.1369);
    (A5 => X) = (0.1369, 0.1369);
    (A6 => X) = (0.1369, 0.1369);
    (A7 => X) = (0.1370, 0.1370);
    $setup(negedge A0, posedge CLK, 0.1248, notifier);
    $hold(posedge CLK, negedge A0, 0.0771, notifier);
    $setup(negedge A1, posedge CLK, 0.1248, notifier);
    $hold(posedge CLK, negedge A1, 0.0771, notifier);
    $setup(negedge A2, posedge CLK, 0.1248, notifier);
    $hold(posedge CLK, negedge A2, 0.0771, notifier);
    $setup(negedge A3, posedge CLK, 0.1248, notifier);
    $hold(posedge CLK, negedge A3, 0.0771, notifier);
    $setup(negedge A4, posedge CLK, 0.1248, notifier);
    $hold(posedge CLK, negedge A4, 0.0771, notifier);
    $setup(negedge A5, posedge CLK, 0.1248, notifier);
    $hold(posedge CLK, negedge A5, 0.0771, notifier);
    $setup(negedge A6, posedge CLK, 0.1248, notifier);
    $hold(posedge CLK, negedge A6, 0.0771, notifier);
    $setup(negedge A7, posedge CLK, 0.1248, notifier);
    $hold(posedge CLK, negedge A7, 0.0771, notifier);
    $width(posedge CLK, 0.1405, 0, notifier);
    $width(negedge CLK, 0.1018, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.1248) violation; if ($realtime - t_neg_A1 < 0.1248) violation; if ($realtime - t_neg_A2 < 0.1248) violation; if ($realtime - t_neg_A3 < 0.1248) violation; if ($realtime - t_neg_A4 < 0.1248) violation; if ($realtime - t_neg_A5 < 0.1248) violation; if ($realtime - t_neg_A6 < 0.1248) violation; if ($realtime - t_neg_A7 < 0.1248) violation; if ($realtime - t_neg_CLK < 0.1018) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.0771) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.0771) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.0771) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.0771) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.0771) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.0771) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.0771) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.0771) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1405) violation; t_neg_CLK = $realtime; end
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
    (CLK => X) = (0.1379, 0.2046);
    (A0 => X) = (0.1330, 0.1330);
    (A1 => X) = (0.1330, 0.1330);
    (A2 => X) = (0.1330, 0.1330);
    (A3 => X) = (0.1330, 0.1330);
    (A4 => X) = (0.1338, 0.1338);
    (A5 => X) = (0.1338, 0.1338);
    (A6 => X) = (0.1338, 0.1338);
    (A7 => X) = (0.1339, 0.1339);
    $setup(negedge A0, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A0, 0.1102, notifier);
    $setup(negedge A1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A1, 0.1102, notifier);
    $setup(negedge A2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A2, 0.1102, notifier);
    $setup(negedge A3, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A3, 0.1102, notifier);
    $setup(negedge A4, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A4, 0.1102, notifier);
    $setup(negedge A5, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A5, 0.1102, notifier);
    $setup(negedge A6, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A6, 0.1102, notifier);
    $setup(negedge A7, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A7, 0.1102, notifier);
    $width(posedge CLK, 0.1733, 0, notifier);
    $width(negedge CLK, 0.1686, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0000) violation; if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_A3 < 0.0000) violation; if ($realtime - t_neg_A4 < 0.0000) violation; if ($realtime - t_neg_A5 < 0.0000) violation; if ($realtime - t_neg_A6 < 0.0000) violation; if ($realtime - t_neg_A7 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.1686) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.1102) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.1102) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.1102) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.1102) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.1102) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.1102) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.1102) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.1102) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1733) violation; t_neg_CLK = $realtime; end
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
    (CLK => X) = (0.1443, 0.2382);
    (A0 => X) = (0.2193, 0.2193);
    (A1 => X) = (0.2193, 0.2193);
    (A2 => X) = (0.2193, 0.2193);
    (A3 => X) = (0.2193, 0.2193);
    (A4 => X) = (0.2198, 0.2198);
    (A5 => X) = (0.2198, 0.2198);
    (A6 => X) = (0.2198, 0.2198);
    (A7 => X) = (0.2198, 0.2198);
    $setup(negedge A0, posedge CLK, 0.2676, notifier);
    $hold(posedge CLK, negedge A0, 0.0852, notifier);
    $setup(negedge A1, posedge CLK, 0.2676, notifier);
    $hold(posedge CLK, negedge A1, 0.0852, notifier);
    $setup(negedge A2, posedge CLK, 0.2676, notifier);
    $hold(posedge CLK, negedge A2, 0.0852, notifier);
    $setup(negedge A3, posedge CLK, 0.2676, notifier);
    $hold(posedge CLK, negedge A3, 0.0852, notifier);
    $setup(negedge A4, posedge CLK, 0.2676, notifier);
    $hold(posedge CLK, negedge A4, 0.0852, notifier);
    $setup(negedge A5, posedge CLK, 0.2676, notifier);
    $hold(posedge CLK, negedge A5, 0.0852, notifier);
    $setup(negedge A6, posedge CLK, 0.2676, notifier);
    $hold(posedge CLK, negedge A6, 0.0852, notifier);
    $setup(negedge A7, posedge CLK, 0.2676, notifier);
    $hold(posedge CLK, negedge A7, 0.0852, notifier);
    $width(posedge CLK, 0.1993, 0, notifier);
    $width(negedge CLK, 0.2267, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.2676) violation; if ($realtime - t_neg_A1 < 0.2676) violation; if ($realtime - t_neg_A2 < 0.2676) violation; if ($realtime - t_neg_A3 < 0.2676) violation; if ($realtime - t_neg_A4 < 0.2676) violation; if ($realtime - t_neg_A5 < 0.2676) violation; if ($realtime - t_neg_A6 < 0.2676) violation; if ($realtime - t_neg_A7 < 0.2676) violation; if ($realtime - t_neg_CLK < 0.2267) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.0852) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.0852) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.0852) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.0852) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.0852) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.0852) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.0852) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.0852) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1993) violation; t_neg_CLK = $realtime; end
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
    (CLK => X) = (0.1734, 0.2253);
    (A0 => X) = (0.2319, 0.2319);
    (A1 => X) = (0.2319, 0.2319);
    (A2 => X) = (0.2319, 0.2319);
    (A3 => X) = (0.2319, 0.2319);
    (A4 => X) = (0.2312, 0.2312);
    (A5 => X) = (0.2312, 0.2312);
    (A6 => X) = (0.2313, 0.2313);
    (A7 => X) = (0.2313, 0.2313);
    $setup(negedge A0, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A0, 0.1501, notifier);
    $setup(negedge A1, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A1, 0.1501, notifier);
    $setup(negedge A2, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A2, 0.1501, notifier);
    $setup(negedge A3, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A3, 0.1501, notifier);
    $setup(negedge A4, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A4, 0.1501, notifier);
    $setup(negedge A5, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A5, 0.1501, notifier);
    $setup(negedge A6, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A6, 0.1501, notifier);
    $setup(negedge A7, posedge CLK, 0.0000, notifier);
    $hold(posedge CLK, negedge A7, 0.1501, notifier);
    $width(posedge CLK, 0.2327, 0, notifier);
    $width(negedge CLK, 0.2127, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.0000) violation; if ($realtime - t_neg_A1 < 0.0000) violation; if ($realtime - t_neg_A2 < 0.0000) violation; if ($realtime - t_neg_A3 < 0.0000) violation; if ($realtime - t_neg_A4 < 0.0000) violation; if ($realtime - t_neg_A5 < 0.0000) violation; if ($realtime - t_neg_A6 < 0.0000) violation; if ($realtime - t_neg_A7 < 0.0000) violation; if ($realtime - t_neg_CLK < 0.2127) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.1501) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.1501) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.1501) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.1501) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.1501) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.1501) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.1501) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.1501) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.2327) violation; t_neg_CLK = $realtime; end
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
    (CLK => X) = (0.1279, 0.2264);
    (A0 => X) = (0.2150, 0.2150);
    (A1 => X) = (0.2150, 0.2150);
    (A2 => X) = (0.2150, 0.2150);
    (A3 => X) = (0.2150, 0.2150);
    (A4 => X) = (0.2154, 0.2154);
    (A5 => X) = (0.2154, 0.2154);
    (A6 => X) = (0.2154, 0.2154);
    (A7 => X) = (0.2154, 0.2154);
    $setup(negedge A0, posedge CLK, 0.2448, notifier);
    $hold(posedge CLK, negedge A0, 0.0882, notifier);
    $setup(negedge A1, posedge CLK, 0.2448, notifier);
    $hold(posedge CLK, negedge A1, 0.0882, notifier);
    $setup(negedge A2, posedge CLK, 0.2448, notifier);
    $hold(posedge CLK, negedge A2, 0.0882, notifier);
    $setup(negedge A3, posedge CLK, 0.2448, notifier);
    $hold(posedge CLK, negedge A3, 0.0882, notifier);
    $setup(negedge A4, posedge CLK, 0.2448, notifier);
    $hold(posedge CLK, negedge A4, 0.0882, notifier);
    $setup(negedge A5, posedge CLK, 0.2448, notifier);
    $hold(posedge CLK, negedge A5, 0.0882, notifier);
    $setup(negedge A6, posedge CLK, 0.2448, notifier);
    $hold(posedge CLK, negedge A6, 0.0882, notifier);
    $setup(negedge A7, posedge CLK, 0.2448, notifier);
    $hold(posedge CLK, negedge A7, 0.0882, notifier);
    $width(posedge CLK, 0.1986, 0, notifier);
    $width(negedge CLK, 0.2160, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_neg_A0 < 0.2448) violation; if ($realtime - t_neg_A1 < 0.2448) violation; if ($realtime - t_neg_A2 < 0.2448) violation; if ($realtime - t_neg_A3 < 0.2448) violation; if ($realtime - t_neg_A4 < 0.2448) violation; if ($realtime - t_neg_A5 < 0.2448) violation; if ($realtime - t_neg_A6 < 0.2448) violation; if ($realtime - t_neg_A7 < 0.2448) violation; if ($realtime - t_neg_CLK < 0.2160) violation; t_pos_CLK = $realtime; end
  always @(negedge A0) begin if ($realtime - t_pos_CLK < 0.0882) violation; t_neg_A0 = $realtime; end
  always @(negedge A1) begin if ($realtime - t_pos_CLK < 0.0882) violation; t_neg_A1 = $realtime; end
  always @(negedge A2) begin if ($realtime - t_pos_CLK < 0.0882) violation; t_neg_A2 = $realtime; end
  always @(negedge A3) begin if ($realtime - t_pos_CLK < 0.0882) violation; t_neg_A3 = $realtime; end
  always @(negedge A4) begin if ($realtime - t_pos_CLK < 0.0882) violation; t_neg_A4 = $realtime; end
  always @(negedge A5) begin if ($realtime - t_pos_CLK < 0.0882) violation; t_neg_A5 = $realtime; end
  always @(negedge A6) begin if ($realtime - t_pos_CLK < 0.0882) violation; t_neg_A6 = $realtime; end
  always @(negedge A7) begin if ($realtime - t_pos_CLK < 0.0882) violation; t_neg_A7 = $realtime; end
  always @(negedge CLK) begin if ($realtime - t_pos_CLK < 0.1986) violation; t_neg_CLK = $realtime; end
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
    (A => Y) = (0.0716, 0.0375);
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
    (A => Y) = (0.0693, 0.0364);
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
    (CLK => GCLK) = (0.0884, 0.0804);
    $setuphold(posedge CLK, posedge GATE, 0.3333, 0.0000, notifier);
    $setuphold(posedge CLK, negedge GATE, 0.2079, 0.0000, notifier);
    $setuphold(posedge CLK, posedge SCE, 0.3277, 0.0000, notifier);
    $setuphold(posedge CLK, negedge SCE, 0.1976, 0.0000, notifier);
    $width(negedge CLK, 0.3343, 0, notifier);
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
  always @(posedge CLK) begin if ($realtime - t_pos_GATE < 0.3333) violation; if ($realtime - t_neg_GATE < 0.2079) violation; if ($realtime - t_pos_SCE < 0.3277) violation; if ($realtime - t_neg_SCE < 0.1976) violation; if ($realtime - t_neg_CLK < 0.3343) violation; t_pos_CLK = $realtime; end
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
