// two_stage.v : inverter into a nand2, for reading LVF sigma in OpenSTA
module two_stage (a, b, y);
  input a, b;
  output y;
  wire n1;
  sg13g2_inv_8 u1 (.A(a), .Y(n1));
  sg13g2_nand2_1 u2 (.A(n1), .B(b), .Y(y));
endmodule
