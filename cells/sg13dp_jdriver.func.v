// ------------------------------------------------------------------------
// sg13dp_jdriver.func.v  function of the latched bus driver
// ------------------------------------------------------------------------
module sg13dp_jdriver (UP, DN, Y);
  input  UP;
  input  DN;
  output Y;
  reg    Y;

  // UP high with DN low is outside the strobe protocol
  always @(UP or DN)
    if (UP)
      Y = 1'b1;
    else if (!DN)
      Y = 1'b0;
endmodule
