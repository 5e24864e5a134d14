// derates_test.v : placed test netlist of the six cells for the derate script and OpenSTA's reading
module derates_test (a, b, c, d, e, s, y, z);
  input a, b, c, d, e, s;
  output y, z;
  wire n1, n2, n3, n4, n5;
  sg13g2_nand2_1  u1 (.A(a), .B(b), .Y(n1));
  sg13g2_inv_8    u2 (.A(n1), .Y(n2));
  sg13g2_a21oi_1  u3 (.A1(n2), .A2(c), .B1(d), .Y(n3));
  sg13g2_xor2_1   u4 (.A(n3), .B(e), .X(n4));
  sg13g2_mux2_1   u5 (.A0(n4), .A1(n2), .S(s), .X(n5));
  sg13g2_a221oi_1 u6 (.A1(n5), .A2(c), .B1(d), .B2(e), .C1(n1), .Y(y));
  sg13g2_nand2_1  u7 (.A(n2), .B(e), .Y(z));
endmodule
