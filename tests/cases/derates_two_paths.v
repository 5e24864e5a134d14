// derates_two_paths.v : u1 and u2 on a local two-stage path and on a spread six-stage path
module derates_two_paths (a, b, y);
  input a, b;
  output y;
  wire n1, n2, n3, n4, n5;
  sg13g2_inv_8   s1 (.A(b), .Y(n1));
  sg13g2_inv_8   s2 (.A(n1), .Y(n2));
  sg13g2_inv_8   s3 (.A(n2), .Y(n3));
  sg13g2_inv_8   s4 (.A(n3), .Y(n4));
  sg13g2_nand2_1 u1 (.A(a), .B(n4), .Y(n5));
  sg13g2_inv_8   u2 (.A(n5), .Y(y));
endmodule
