module pair(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire n1;
  sg13g2_inv_1 first (
    .A(a),
    .Y(n1)
  );
  sg13g2_nand2_1 second (
    .A(n1),
    .B(b),
    .Y(y)
  );
endmodule
