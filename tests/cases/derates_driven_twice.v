// derates_driven_twice.v : two inverters driving the same net
module derates_driven_twice (a, b, y);
  input a, b;
  output y;
  wire n1;
  sg13g2_inv_8 u1 (.A(a), .Y(n1));
  sg13g2_inv_8 u2 (.A(b), .Y(n1));
  sg13g2_inv_8 u3 (.A(n1), .Y(y));
endmodule
