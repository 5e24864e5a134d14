// derates_undriven.v : nand2 input on a wire that nothing drives
module derates_undriven (a, y);
  input a;
  output y;
  wire floating;
  sg13g2_nand2_1 u1 (.A(a), .B(floating), .Y(y));
endmodule
