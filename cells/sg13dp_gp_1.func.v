// ------------------------------------------------------------------------
// sg13dp_gp_1.func.v  function of the carry generate/propagate cell
// ------------------------------------------------------------------------
module sg13dp_gp_1 (G1, G2, P, CI, CO);
  input  G1;
  input  G2;
  input  P;
  input  CI;
  output CO;

  assign CO = (G1 & G2) | (P & CI);
endmodule
