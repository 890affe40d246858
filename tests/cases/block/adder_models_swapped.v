// ----------------------------------------------------------------------
// adder_models_swapped.v  mirror adder with sum and carry swapped
// ----------------------------------------------------------------------

module oxa_fa18a_1 (A, B, CI, S_N, CO_N);
  input  A, B, CI;
  output S_N, CO_N;

  assign S_N  = ~(A ^ B ^ CI);
  assign CO_N = ~((A & B) | (A & CI) | (B & CI));
endmodule

// wrong on purpose: S gives the carry and CO the sum
module oxa_fa28_1 (A, B, CI, S, CO);
  input  A, B, CI;
  output S, CO;

  assign CO = A ^ B ^ CI;
  assign S  = (A & B) | (A & CI) | (B & CI);
endmodule
