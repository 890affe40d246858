// ----------------------------------------------------------------------
// gate_models_xnor.v  the case XOR2 modelled as an XNOR, a wrong model
// ----------------------------------------------------------------------

module oxa_casexor_1 (A, B, X);
  input  A, B;
  output X;

  assign X = ~(A ^ B);
endmodule
