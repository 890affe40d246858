module case_adder (a, b, ci, s_n, co);
  input  [3:0] a, b;
  input        ci;
  output [3:0] s_n;
  output       co;
  wire   [4:1] c_n;

  // carry chain
  oxa_fa18a_1 u_bit0 (.A(a[0]), .B(b[0]), .CI(ci),     .S_N(s_n[0]), .CO_N(c_n[1]));
  oxa_fa18a_1 u_bit1 (.A(a[1]), .B(b[1]), .CI(c_n[1]), .S_N(s_n[1]), .CO_N(c_n[2]));
  oxa_fa18a_1 u_bit2 (.A(a[2]), .B(b[2]), .CI(c_n[2]), .S_N(s_n[2]), .CO_N(c_n[3]));
  oxa_fa18a_1 u_bit3 (.A(a[3]), .B(b[3]), .CI(c_n[3]), .S_N(s_n[3]), .CO_N(c_n[4]));

  sg13g2_inv_1 u_inv0 (.A(c_n[4]), .Y(co));
  oxa_case_dh u_wide ();
endmodule
