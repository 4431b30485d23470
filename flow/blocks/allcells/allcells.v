// Every urow333 cell at least once (issue 7, part 3).
// Synthesised: the input latches (dlxtn_1) and output latches (dlxtp_1) come
// from the always blocks through the platform's latch map, the clock gate
// (dlclkp_1) from OPENROAD_CLKGATE, inverters from ~, the tie cell (conb_1)
// from constant outputs, buffers from the flow (port buffers, repair).
// Explicit (u_*, dont_touch): cells synthesis would not pick.
// Physical: tap_1, fill_1, fill_2, decap_8 come from the flow's tap and fill steps.
module allcells (
  input clk,
  input en, en4, ens, se, rst_n,
  input [7:0] d,
  input b,
  output [7:0] y,       // inverted latched inputs
  output [5:0] dom,     // the six domino OR8 cells
  output r, xq, xqn,    // dlrtp_1, dlxbp_1
  output z, w,          // buf_8, inv_4
  output hi, lo         // conb_1
);
  wire gclk, gclk4, gclks, clkb;
  OPENROAD_CLKGATE cg (.CK(clk), .E(en), .GCK(gclk));
  urow333__dlclkp_4 u_cg4 (.CLK(clk), .GATE(en4), .GCLK(gclk4));
  urow333__clkbuf_4 u_ckb (.A(clk), .X(clkb));
  urow333__sdlclkp_1 u_scg (.CLK(clkb), .GATE(ens), .SCE(se), .GCLK(gclks));

  // inputs held while gclk is high; the inverted value captured on gclk
  reg [7:0] dl, q;
  always @* if (!gclk) dl = d;
  always @* if (gclk) q = ~dl;
  assign y = q;

  // the domino gates evaluate the held inputs on gclk4
  wire [5:0] x;
  urow333__domor8_cd_1  u_cd  (.A0(dl[0]), .A1(dl[1]), .A2(dl[2]), .A3(dl[3]), .A4(dl[4]), .A5(dl[5]), .A6(dl[6]), .A7(dl[7]), .CLK(gclk4), .X(x[0]));
  urow333__domor8_cdf_1 u_cdf (.A0(dl[0]), .A1(dl[1]), .A2(dl[2]), .A3(dl[3]), .A4(dl[4]), .A5(dl[5]), .A6(dl[6]), .A7(dl[7]), .CLK(gclk4), .X(x[1]));
  urow333__domor8_dfd_1 u_dfd (.A0(dl[0]), .A1(dl[1]), .A2(dl[2]), .A3(dl[3]), .A4(dl[4]), .A5(dl[5]), .A6(dl[6]), .A7(dl[7]), .CLK(gclk4), .X(x[2]));
  urow333__domor8_sk2_1 u_sk2 (.A0(dl[0]), .A1(dl[1]), .A2(dl[2]), .A3(dl[3]), .A4(dl[4]), .A5(dl[5]), .A6(dl[6]), .A7(dl[7]), .CLK(gclk4), .X(x[3]));
  urow333__domor8_k3_1  u_k3  (.A0(dl[0]), .A1(dl[1]), .A2(dl[2]), .A3(dl[3]), .A4(dl[4]), .A5(dl[5]), .A6(dl[6]), .A7(dl[7]), .CLK(gclk4), .X(x[4]));
  urow333__domor8_cdf_2 u_cdf2 (.A0(dl[0]), .A1(dl[1]), .A2(dl[2]), .A3(dl[3]), .A4(dl[4]), .A5(dl[5]), .A6(dl[6]), .A7(dl[7]), .CLK(gclk4), .X(x[5]));
  reg [5:0] xl;
  always @* if (gclk4) xl = x;
  assign dom = xl;

  urow333__dlrtp_1 u_rl (.D(x[0]), .GATE(gclks), .RESET_B(rst_n), .Q(r));
  urow333__dlxbp_1 u_xb (.D(x[1]), .GATE(gclks), .Q(xq), .Q_N(xqn));

  urow333__buf_8 u_buf8 (.A(b), .X(z));
  urow333__inv_4 u_inv4 (.A(b), .Y(w));
  assign hi = 1'b1;
  assign lo = 1'b0;
endmodule
