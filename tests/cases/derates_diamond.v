// derates_diamond.v : two reconvergent diamonds in series, with a side input and a tap output
module derates_diamond (a, b, y, z);
  input a, b;
  output y, z;
  wire n1, n2, n3, n5, n6;
  sg13g2_inv_8 u1 (.A(a), .Y(n1));
  sg13g2_inv_8 u2 (.A(n1), .Y(n2));
  sg13g2_inv_8 u3 (.A(n1), .Y(n3));
  sg13g2_a21oi_1 u4 (.A1(n2), .A2(n3), .B1(b), .Y(z));
  sg13g2_inv_8 u5 (.A(z), .Y(n5));
  sg13g2_inv_8 u6 (.A(z), .Y(n6));
  sg13g2_xor2_1 u7 (.A(n5), .B(n6), .X(y));
endmodule
