module case_buffer (a, y);
  input  a;
  output y;
  wire   a_n;

  sg13g2_inv_1 u_inv0 (.A(a), .Y(a_n));
  sg13g2_inv_1 u_inv1 (.A(a_n), .Y(y));
endmodule
