module gibrel_logic(clk, rst_n, code, flag, done);
  input clk;
  input rst_n;
  input [1:0] code;
  output flag;
  output done;
  wire high;
  wire next;

  sg13g2_tiehi tie (
    .L_HI(high)
  );
  sg13g2_inv_1 invert (
    .A(code[1]),
    .Y(next)
  );
  sg13g2_nand2_1 combine (
    .A(code[0]),
    .B(high),
    .Y(done)
  );
  sg13g2_dfrbpq_1 \state.flop  (
    .CLK(clk),
    .D(next),
    .Q(flag),
    .RESET_B(rst_n)
  );
endmodule
