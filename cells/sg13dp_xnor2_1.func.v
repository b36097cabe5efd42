// ------------------------------------------------------------------------
// sg13dp_xnor2_1.func.v  function of the two-input XNOR
// ------------------------------------------------------------------------
module sg13dp_xnor2_1 (A, B, X);
  input  A;
  input  B;
  output X;

  assign X = !(A ^ B);
endmodule
