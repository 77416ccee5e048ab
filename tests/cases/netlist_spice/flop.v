module flop(clk, d, q, reset_n);
  input clk;
  input [1:0] d;
  output [1:0] q;
  input reset_n;
  wire \inner.q ;
  sg13g2_dfrbp_1 \inner.stage  (
    .CLK(clk),
    .D(d[0]),
    .Q(\inner.q ),
    .Q_N(),
    .RESET_B(reset_n)
  );
  sg13g2_buf_1 out (
    .A(d[1]),
    .X(q[1])
  );
  assign q[0] = \inner.q ;
endmodule
