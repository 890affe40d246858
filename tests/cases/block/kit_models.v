// ----------------------------------------------------------------------
// kit_models.v  behavioural inverter and flip-flop of the block tests
// ----------------------------------------------------------------------

module sg13g2_inv_1 (A, Y);
  input  A;
  output Y;

  assign Y = ~A;
endmodule

module sg13g2_dfrbpq_1 (D, CLK, RESET_B, Q);
  input      D, CLK, RESET_B;
  output reg Q;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      Q <= 1'b0;
    else
      Q <= D;
endmodule
