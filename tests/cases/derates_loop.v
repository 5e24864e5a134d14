// derates_loop.v : nand2 and inverter closed into a combinational loop
module derates_loop (a, y);
  input a;
  output y;
  wire n1, n2;
  sg13g2_nand2_1 u1 (.A(a), .B(n2), .Y(n1));
  sg13g2_inv_8 u2 (.A(n1), .Y(n2));
  sg13g2_inv_8 u3 (.A(n2), .Y(y));
endmodule
