// ------------------------------------------------------------------------
// sg13dp_updn_1.func.v  function of the strobe gate
// ------------------------------------------------------------------------
module sg13dp_updn_1 (SB, EN, UP, DN);
  input  SB;
  input  EN;
  output UP;
  output DN;

  assign UP = !SB & EN;
  assign DN = !(SB & EN);
endmodule
