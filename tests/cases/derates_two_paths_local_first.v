// derates_two_paths_local_first.v : the two-path netlist with the local path listed first
module derates_two_paths_local_first (a, b, y);
  input a, b;
  output y;
  wire n1, n2, n3, n4, n5;
  sg13g2_inv_8   z1 (.A(b), .Y(n1));
  sg13g2_inv_8   z2 (.A(n1), .Y(n2));
  sg13g2_inv_8   z3 (.A(n2), .Y(n3));
  sg13g2_inv_8   z4 (.A(n3), .Y(n4));
  sg13g2_nand2_1 a1 (.A(a), .B(n4), .Y(n5));
  sg13g2_inv_8   a2 (.A(n5), .Y(y));
endmodule
