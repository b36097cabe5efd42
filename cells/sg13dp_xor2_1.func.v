// ------------------------------------------------------------------------
// sg13dp_xor2_1.func.v  function of the two-input XOR
// ------------------------------------------------------------------------
module sg13dp_xor2_1 (A, B, X);
  input  A;
  input  B;
  output X;

  assign X = A ^ B;
endmodule
