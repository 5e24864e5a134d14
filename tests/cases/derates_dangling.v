// derates_dangling.v : inverter whose output reaches no port
module derates_dangling (a, y);
  input a;
  output y;
  wire unused;
  sg13g2_inv_8 u1 (.A(a), .Y(y));
  sg13g2_inv_8 u2 (.A(a), .Y(unused));
endmodule
