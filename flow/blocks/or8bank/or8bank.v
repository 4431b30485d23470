// OR8 bank (issue 7): eight lanes.  Lane i gates clk with dlclkp_1 on en[i];
// eight dlxtn_1 hold its inputs stable while the gated clock is high
// (transparent while it is low, i.e. during precharge); the footed domino
// domor8_cdf_2 evaluates X = a[8i] | ... | a[8i+7] while the gated clock is
// high; dlxtp_1 on the gated clock captures X (transparent in evaluate,
// closed at the falling edge).  Footed, because the inputs change during
// precharge (the input latches are transparent then), which a footless gate
// would fight; cdf_2 is the library's fastest domino cell (docs/block.md).
// Explicit instances only; names u_* are dont_touch.
module or8bank (
  input clk,
  input [7:0] en,
  input [63:0] a,
  output [7:0] x
);
  // lane 0
  wire gclk0, dx0;
  wire [7:0] q0;
  urow333__dlclkp_1 u_cg0 (.CLK(clk), .GATE(en[0]), .GCLK(gclk0));
  urow333__dlxtn_1 u_in0_0 (.D(a[0]), .GATE_N(gclk0), .Q(q0[0]));
  urow333__dlxtn_1 u_in0_1 (.D(a[1]), .GATE_N(gclk0), .Q(q0[1]));
  urow333__dlxtn_1 u_in0_2 (.D(a[2]), .GATE_N(gclk0), .Q(q0[2]));
  urow333__dlxtn_1 u_in0_3 (.D(a[3]), .GATE_N(gclk0), .Q(q0[3]));
  urow333__dlxtn_1 u_in0_4 (.D(a[4]), .GATE_N(gclk0), .Q(q0[4]));
  urow333__dlxtn_1 u_in0_5 (.D(a[5]), .GATE_N(gclk0), .Q(q0[5]));
  urow333__dlxtn_1 u_in0_6 (.D(a[6]), .GATE_N(gclk0), .Q(q0[6]));
  urow333__dlxtn_1 u_in0_7 (.D(a[7]), .GATE_N(gclk0), .Q(q0[7]));
  urow333__domor8_cdf_2 u_or0 (.A0(q0[0]), .A1(q0[1]), .A2(q0[2]), .A3(q0[3]), .A4(q0[4]), .A5(q0[5]), .A6(q0[6]), .A7(q0[7]), .CLK(gclk0), .X(dx0));
  urow333__dlxtp_1 u_out0 (.D(dx0), .GATE(gclk0), .Q(x[0]));
  // lane 1
  wire gclk1, dx1;
  wire [7:0] q1;
  urow333__dlclkp_1 u_cg1 (.CLK(clk), .GATE(en[1]), .GCLK(gclk1));
  urow333__dlxtn_1 u_in1_0 (.D(a[8]), .GATE_N(gclk1), .Q(q1[0]));
  urow333__dlxtn_1 u_in1_1 (.D(a[9]), .GATE_N(gclk1), .Q(q1[1]));
  urow333__dlxtn_1 u_in1_2 (.D(a[10]), .GATE_N(gclk1), .Q(q1[2]));
  urow333__dlxtn_1 u_in1_3 (.D(a[11]), .GATE_N(gclk1), .Q(q1[3]));
  urow333__dlxtn_1 u_in1_4 (.D(a[12]), .GATE_N(gclk1), .Q(q1[4]));
  urow333__dlxtn_1 u_in1_5 (.D(a[13]), .GATE_N(gclk1), .Q(q1[5]));
  urow333__dlxtn_1 u_in1_6 (.D(a[14]), .GATE_N(gclk1), .Q(q1[6]));
  urow333__dlxtn_1 u_in1_7 (.D(a[15]), .GATE_N(gclk1), .Q(q1[7]));
  urow333__domor8_cdf_2 u_or1 (.A0(q1[0]), .A1(q1[1]), .A2(q1[2]), .A3(q1[3]), .A4(q1[4]), .A5(q1[5]), .A6(q1[6]), .A7(q1[7]), .CLK(gclk1), .X(dx1));
  urow333__dlxtp_1 u_out1 (.D(dx1), .GATE(gclk1), .Q(x[1]));
  // lane 2
  wire gclk2, dx2;
  wire [7:0] q2;
  urow333__dlclkp_1 u_cg2 (.CLK(clk), .GATE(en[2]), .GCLK(gclk2));
  urow333__dlxtn_1 u_in2_0 (.D(a[16]), .GATE_N(gclk2), .Q(q2[0]));
  urow333__dlxtn_1 u_in2_1 (.D(a[17]), .GATE_N(gclk2), .Q(q2[1]));
  urow333__dlxtn_1 u_in2_2 (.D(a[18]), .GATE_N(gclk2), .Q(q2[2]));
  urow333__dlxtn_1 u_in2_3 (.D(a[19]), .GATE_N(gclk2), .Q(q2[3]));
  urow333__dlxtn_1 u_in2_4 (.D(a[20]), .GATE_N(gclk2), .Q(q2[4]));
  urow333__dlxtn_1 u_in2_5 (.D(a[21]), .GATE_N(gclk2), .Q(q2[5]));
  urow333__dlxtn_1 u_in2_6 (.D(a[22]), .GATE_N(gclk2), .Q(q2[6]));
  urow333__dlxtn_1 u_in2_7 (.D(a[23]), .GATE_N(gclk2), .Q(q2[7]));
  urow333__domor8_cdf_2 u_or2 (.A0(q2[0]), .A1(q2[1]), .A2(q2[2]), .A3(q2[3]), .A4(q2[4]), .A5(q2[5]), .A6(q2[6]), .A7(q2[7]), .CLK(gclk2), .X(dx2));
  urow333__dlxtp_1 u_out2 (.D(dx2), .GATE(gclk2), .Q(x[2]));
  // lane 3
  wire gclk3, dx3;
  wire [7:0] q3;
  urow333__dlclkp_1 u_cg3 (.CLK(clk), .GATE(en[3]), .GCLK(gclk3));
  urow333__dlxtn_1 u_in3_0 (.D(a[24]), .GATE_N(gclk3), .Q(q3[0]));
  urow333__dlxtn_1 u_in3_1 (.D(a[25]), .GATE_N(gclk3), .Q(q3[1]));
  urow333__dlxtn_1 u_in3_2 (.D(a[26]), .GATE_N(gclk3), .Q(q3[2]));
  urow333__dlxtn_1 u_in3_3 (.D(a[27]), .GATE_N(gclk3), .Q(q3[3]));
  urow333__dlxtn_1 u_in3_4 (.D(a[28]), .GATE_N(gclk3), .Q(q3[4]));
  urow333__dlxtn_1 u_in3_5 (.D(a[29]), .GATE_N(gclk3), .Q(q3[5]));
  urow333__dlxtn_1 u_in3_6 (.D(a[30]), .GATE_N(gclk3), .Q(q3[6]));
  urow333__dlxtn_1 u_in3_7 (.D(a[31]), .GATE_N(gclk3), .Q(q3[7]));
  urow333__domor8_cdf_2 u_or3 (.A0(q3[0]), .A1(q3[1]), .A2(q3[2]), .A3(q3[3]), .A4(q3[4]), .A5(q3[5]), .A6(q3[6]), .A7(q3[7]), .CLK(gclk3), .X(dx3));
  urow333__dlxtp_1 u_out3 (.D(dx3), .GATE(gclk3), .Q(x[3]));
  // lane 4
  wire gclk4, dx4;
  wire [7:0] q4;
  urow333__dlclkp_1 u_cg4 (.CLK(clk), .GATE(en[4]), .GCLK(gclk4));
  urow333__dlxtn_1 u_in4_0 (.D(a[32]), .GATE_N(gclk4), .Q(q4[0]));
  urow333__dlxtn_1 u_in4_1 (.D(a[33]), .GATE_N(gclk4), .Q(q4[1]));
  urow333__dlxtn_1 u_in4_2 (.D(a[34]), .GATE_N(gclk4), .Q(q4[2]));
  urow333__dlxtn_1 u_in4_3 (.D(a[35]), .GATE_N(gclk4), .Q(q4[3]));
  urow333__dlxtn_1 u_in4_4 (.D(a[36]), .GATE_N(gclk4), .Q(q4[4]));
  urow333__dlxtn_1 u_in4_5 (.D(a[37]), .GATE_N(gclk4), .Q(q4[5]));
  urow333__dlxtn_1 u_in4_6 (.D(a[38]), .GATE_N(gclk4), .Q(q4[6]));
  urow333__dlxtn_1 u_in4_7 (.D(a[39]), .GATE_N(gclk4), .Q(q4[7]));
  urow333__domor8_cdf_2 u_or4 (.A0(q4[0]), .A1(q4[1]), .A2(q4[2]), .A3(q4[3]), .A4(q4[4]), .A5(q4[5]), .A6(q4[6]), .A7(q4[7]), .CLK(gclk4), .X(dx4));
  urow333__dlxtp_1 u_out4 (.D(dx4), .GATE(gclk4), .Q(x[4]));
  // lane 5
  wire gclk5, dx5;
  wire [7:0] q5;
  urow333__dlclkp_1 u_cg5 (.CLK(clk), .GATE(en[5]), .GCLK(gclk5));
  urow333__dlxtn_1 u_in5_0 (.D(a[40]), .GATE_N(gclk5), .Q(q5[0]));
  urow333__dlxtn_1 u_in5_1 (.D(a[41]), .GATE_N(gclk5), .Q(q5[1]));
  urow333__dlxtn_1 u_in5_2 (.D(a[42]), .GATE_N(gclk5), .Q(q5[2]));
  urow333__dlxtn_1 u_in5_3 (.D(a[43]), .GATE_N(gclk5), .Q(q5[3]));
  urow333__dlxtn_1 u_in5_4 (.D(a[44]), .GATE_N(gclk5), .Q(q5[4]));
  urow333__dlxtn_1 u_in5_5 (.D(a[45]), .GATE_N(gclk5), .Q(q5[5]));
  urow333__dlxtn_1 u_in5_6 (.D(a[46]), .GATE_N(gclk5), .Q(q5[6]));
  urow333__dlxtn_1 u_in5_7 (.D(a[47]), .GATE_N(gclk5), .Q(q5[7]));
  urow333__domor8_cdf_2 u_or5 (.A0(q5[0]), .A1(q5[1]), .A2(q5[2]), .A3(q5[3]), .A4(q5[4]), .A5(q5[5]), .A6(q5[6]), .A7(q5[7]), .CLK(gclk5), .X(dx5));
  urow333__dlxtp_1 u_out5 (.D(dx5), .GATE(gclk5), .Q(x[5]));
  // lane 6
  wire gclk6, dx6;
  wire [7:0] q6;
  urow333__dlclkp_1 u_cg6 (.CLK(clk), .GATE(en[6]), .GCLK(gclk6));
  urow333__dlxtn_1 u_in6_0 (.D(a[48]), .GATE_N(gclk6), .Q(q6[0]));
  urow333__dlxtn_1 u_in6_1 (.D(a[49]), .GATE_N(gclk6), .Q(q6[1]));
  urow333__dlxtn_1 u_in6_2 (.D(a[50]), .GATE_N(gclk6), .Q(q6[2]));
  urow333__dlxtn_1 u_in6_3 (.D(a[51]), .GATE_N(gclk6), .Q(q6[3]));
  urow333__dlxtn_1 u_in6_4 (.D(a[52]), .GATE_N(gclk6), .Q(q6[4]));
  urow333__dlxtn_1 u_in6_5 (.D(a[53]), .GATE_N(gclk6), .Q(q6[5]));
  urow333__dlxtn_1 u_in6_6 (.D(a[54]), .GATE_N(gclk6), .Q(q6[6]));
  urow333__dlxtn_1 u_in6_7 (.D(a[55]), .GATE_N(gclk6), .Q(q6[7]));
  urow333__domor8_cdf_2 u_or6 (.A0(q6[0]), .A1(q6[1]), .A2(q6[2]), .A3(q6[3]), .A4(q6[4]), .A5(q6[5]), .A6(q6[6]), .A7(q6[7]), .CLK(gclk6), .X(dx6));
  urow333__dlxtp_1 u_out6 (.D(dx6), .GATE(gclk6), .Q(x[6]));
  // lane 7
  wire gclk7, dx7;
  wire [7:0] q7;
  urow333__dlclkp_1 u_cg7 (.CLK(clk), .GATE(en[7]), .GCLK(gclk7));
  urow333__dlxtn_1 u_in7_0 (.D(a[56]), .GATE_N(gclk7), .Q(q7[0]));
  urow333__dlxtn_1 u_in7_1 (.D(a[57]), .GATE_N(gclk7), .Q(q7[1]));
  urow333__dlxtn_1 u_in7_2 (.D(a[58]), .GATE_N(gclk7), .Q(q7[2]));
  urow333__dlxtn_1 u_in7_3 (.D(a[59]), .GATE_N(gclk7), .Q(q7[3]));
  urow333__dlxtn_1 u_in7_4 (.D(a[60]), .GATE_N(gclk7), .Q(q7[4]));
  urow333__dlxtn_1 u_in7_5 (.D(a[61]), .GATE_N(gclk7), .Q(q7[5]));
  urow333__dlxtn_1 u_in7_6 (.D(a[62]), .GATE_N(gclk7), .Q(q7[6]));
  urow333__dlxtn_1 u_in7_7 (.D(a[63]), .GATE_N(gclk7), .Q(q7[7]));
  urow333__domor8_cdf_2 u_or7 (.A0(q7[0]), .A1(q7[1]), .A2(q7[2]), .A3(q7[3]), .A4(q7[4]), .A5(q7[5]), .A6(q7[6]), .A7(q7[7]), .CLK(gclk7), .X(dx7));
  urow333__dlxtp_1 u_out7 (.D(dx7), .GATE(gclk7), .Q(x[7]));
endmodule
