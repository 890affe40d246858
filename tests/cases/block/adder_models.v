// ----------------------------------------------------------------------
// adder_models.v  behavioural models of the library adders
// ----------------------------------------------------------------------

module oxa_fa18a_1 (A, B, CI, S_N, CO_N);
  input  A, B, CI;
  output S_N, CO_N;

  assign S_N  = ~(A ^ B ^ CI);
  assign CO_N = ~((A & B) | (A & CI) | (B & CI));
endmodule

module oxa_fa28_1 (A, B, CI, S, CO);
  input  A, B, CI;
  output S, CO;

  assign S  = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);
endmodule

module oxa_fa13a_1 (A, B, CI, S_N, CO_N);
  input  A, B, CI;
  output S_N, CO_N;

  assign S_N  = ~(A ^ B ^ CI);
  assign CO_N = ~((A & B) | (A & CI) | (B & CI));
endmodule

module oxa_fa9b_1 (A, B, CI, S_N, CO_N);
  input  A, B, CI;
  output S_N, CO_N;

  assign S_N  = ~(A ^ B ^ CI);
  assign CO_N = ~((A & B) | (A & CI) | (B & CI));
endmodule
