// ----------------------------------------------------------------------
// case.v  two adders, one under a power strap
// ----------------------------------------------------------------------

module stacks_case (a, b, c, s0, c0, s1, c1);
  input a, b, c;
  output s0, c0, s1, c1;
  oxa_fa18a_1 u_under (.A(a), .B(b), .CI(c), .S_N(s0), .CO_N(c0));
  oxa_fa18a_1 u_clear (.A(a), .B(b), .CI(c), .S_N(s1), .CO_N(c1));
endmodule
