// ----------------------------------------------------------------------
// gate_models.v  behavioural models of the library XOR2 masters
// ----------------------------------------------------------------------

module oxa_xor2_1 (A, B, X);
  input  A, B;
  output X;

  assign X = A ^ B;
endmodule

module oxa_casexor_1 (A, B, X);
  input  A, B;
  output X;

  assign X = A ^ B;
endmodule
