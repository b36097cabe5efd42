// ------------------------------------------------------------------------
// sg13dp_fa_1.func.v  function of the one-bit full adder
// ------------------------------------------------------------------------
module sg13dp_fa_1 (A, B, CI, CO, S);
  input  A;
  input  B;
  input  CI;
  output CO;
  output S;

  assign CO = (A & B) | (CI & (A | B));
  assign S  = A ^ B ^ CI;
endmodule
