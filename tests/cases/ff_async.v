// A small design with every flip-flop type a synthesiser makes from ordinary RTL:
// plain, asynchronous active-low reset, asynchronous active-low set, and a
// synchronous reset (which becomes logic before a plain flip-flop).  Written for
// tests/test_flops.py (Yosys dfflibmap onto our Liberty).
module ff_async (input clk, input rst_n, input set_n, input srst, input [3:0] d,
                 output reg [3:0] q_plain, output reg [3:0] q_rst, output reg [3:0] q_set,
                 output reg [3:0] q_srst);
  always @(posedge clk) q_plain <= d;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q_rst <= 4'b0; else q_rst <= d ^ q_plain;
  always @(posedge clk or negedge set_n)
    if (!set_n) q_set <= 4'b1111; else q_set <= d & q_rst;
  always @(posedge clk)
    if (srst) q_srst <= 4'b0; else q_srst <= d | q_set;
endmodule
