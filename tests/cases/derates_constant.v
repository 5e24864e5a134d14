// derates_constant.v : tied mux select and nand input, which start no path
module derates_constant (a, b, y);
  input a, b;
  output y;
  wire n1;
  sg13g2_mux2_1 u1 (.A0(a), .A1(b), .S(1'b0), .X(n1));
  sg13g2_nand2_1 u2 (.A(n1), .B(1'b1), .Y(y));
endmodule
