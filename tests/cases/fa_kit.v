// ------------------------------------------------------------------------
// fa_kit.v  kit cells standing for sg13dp_fa_1
// ------------------------------------------------------------------------
module fa_kit (A, B, CI, CO, S);
  input  A, B, CI;
  output CO, S;
  wire   t, g;

  sg13g2_xor2_1 sum1     (.A(A), .B(B), .X(t));
  sg13g2_xor2_1 sum2     (.A(t), .B(CI), .X(S));
  sg13g2_and2_1 generate1 (.A(A), .B(B), .X(g));
  sg13g2_a21o_1 carry    (.A1(t), .A2(CI), .B1(g), .X(CO));
endmodule
