// derates_nocell.v : instance of a cell the Liberty does not define
module derates_nocell (a, y);
  input a;
  output y;
  wire n1;
  sg13g2_inv_8 u1 (.A(a), .Y(n1));
  sg13g2_nocell_1 u2 (.A(n1), .Y(y));
endmodule
