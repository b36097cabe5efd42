// ------------------------------------------------------------------------
// sg13dp_block.v  row-cell logic of the slice, routed with kit cells
// ------------------------------------------------------------------------
// Each bit follows the slice: a three-operand full adder, the XOR2 row, the
// carry cell, the XNOR2 row and the strobe gate, with kit buffers at the
// ports.

module sg13dp_block (
  input  wire [7:0] A,
  input  wire [7:0] B,
  input  wire [7:0] D,
  input  wire       KI,
  input  wire       CI,
  input  wire       EN,
  output wire [7:0] UP,
  output wire [7:0] DN,
  output wire       KO,
  output wire       CO
);

  // Internal names differ from the ports in more than case, because the
  // SPICE netlists that LVS compares fold case.
  wire [7:0] a_in, b_in, d_in;
  wire [7:0] s, p, sb, up_core, dn_core;
  wire [8:0] k, c;
  wire       en_in;

  // input buffers
  sg13g2_buf_1 u_in_ki (.A(KI), .X(k[0]));
  sg13g2_buf_1 u_in_ci (.A(CI), .X(c[0]));
  sg13g2_buf_1 u_in_en (.A(EN), .X(en_in));

  // output buffers
  sg13g2_buf_2 u_out_ko (.A(k[8]), .X(KO));
  sg13g2_buf_2 u_out_co (.A(c[8]), .X(CO));

  genvar i;
  generate
    for (i = 0; i < 8; i = i + 1) begin : bits

      sg13g2_buf_1 u_in_a (.A(A[i]), .X(a_in[i]));
      sg13g2_buf_1 u_in_b (.A(B[i]), .X(b_in[i]));
      sg13g2_buf_1 u_in_d (.A(D[i]), .X(d_in[i]));

      // three-operand adder row
      sg13dp_fa_1    u_fa     (.A(a_in[i]), .B(b_in[i]), .CI(d_in[i]), .CO(k[i+1]), .S(s[i]));

      // propagate
      sg13dp_xor2_1  u_p      (.A(s[i]), .B(k[i]), .X(p[i]));

      // carry
      sg13dp_gp_1    u_gp     (.G1(s[i]), .G2(k[i]), .P(p[i]), .CI(c[i]), .CO(c[i+1]));

      // complement of the sum bit
      sg13dp_xnor2_1 u_sb     (.A(p[i]), .B(c[i]), .X(sb[i]));

      // strobe gate
      sg13dp_updn_1  u_updn   (.SB(sb[i]), .EN(en_in), .UP(up_core[i]), .DN(dn_core[i]));

      sg13g2_buf_2   u_out_up (.A(up_core[i]), .X(UP[i]));
      sg13g2_buf_2   u_out_dn (.A(dn_core[i]), .X(DN[i]));

    end
  endgenerate

endmodule
