module pair(a, b, y);
  input a;
  input b;
  output y;
  wire n1;
  sg13g2_inv_1 first (
    .A(a),
    .Y(n1)
  );
  sg13g2_nand2_1 second (
    .A(n1),
    .B(1'h1),
    .Y(y)
  );
endmodule
