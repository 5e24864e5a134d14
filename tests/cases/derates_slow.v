// derates_slow.v : u1 driven by a slow input edge, u2 by the fast edge that u1 hands on
module derates_slow (a, b, y);
  input a, b;
  output y;
  wire n1;
  sg13g2_nand2_1 u1 (.A(a), .B(b), .Y(n1));
  sg13g2_nand2_1 u2 (.A(n1), .B(b), .Y(y));
endmodule
