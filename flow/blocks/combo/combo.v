// Combinational block of urow333 cells: inverters and buffers from synthesis
// and the flow, conb_1 from the constant outputs, buf_8 and inv_4 by hand.
module combo (input [3:0] a, input b, output [3:0] y, output hi, output lo, output z, output w);
  assign y = ~a;
  assign hi = 1'b1;
  assign lo = 1'b0;
  urow333__buf_8 u_buf8 (.A(b), .X(z));
  urow333__inv_4 u_inv4 (.A(b), .Y(w));
endmodule
