// derates_short_first.v : nand2 on a 2-stage and a 5-stage path, short path written first
module derates_short_first (b, a, y);
  input a, b;
  output y;
  wire s1, l1, l2, l3, l4;
  sg13g2_inv_8 s1_inv (.A(b), .Y(s1));
  sg13g2_nand2_1 x (.A(l4), .B(s1), .Y(y));
  sg13g2_inv_8 l1_inv (.A(a), .Y(l1));
  sg13g2_inv_8 l2_inv (.A(l1), .Y(l2));
  sg13g2_inv_8 l3_inv (.A(l2), .Y(l3));
  sg13g2_inv_8 l4_inv (.A(l3), .Y(l4));
endmodule
