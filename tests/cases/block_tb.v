// ------------------------------------------------------------------------
// block_tb.v  function of sg13dp_block against the three-operand sum
// ------------------------------------------------------------------------
`timescale 1ns/10ps

module block_tb;

  reg  [7:0] A, B, D;
  reg        KI, CI, EN;
  wire [7:0] UP, DN;
  wire       KO, CO;

  sg13dp_block dut (
    .A(A), .B(B), .D(D), .KI(KI), .CI(CI), .EN(EN),
    .UP(UP), .DN(DN), .KO(KO), .CO(CO)
  );

  integer vectors;
  integer errors;
  integer seed;
  integer n;
  reg [9:0] total;

  task apply(input [7:0] a, input [7:0] b, input [7:0] d,
             input ki, input ci, input en);
    begin
      A = a; B = b; D = d; KI = ki; CI = ci; EN = en;
      #20;
      total = a + b + d + ki + ci;
      vectors = vectors + 1;
      if (total != UP + ((KO + CO) << 8) && en) begin
        errors = errors + 1;
        if (errors <= 5)
          $display("block_tb: mismatch A=%h B=%h D=%h KI=%b CI=%b UP=%h KO=%b CO=%b",
                   a, b, d, ki, ci, UP, KO, CO);
      end
      if (en && DN !== UP) begin
        errors = errors + 1;
        if (errors <= 5) $display("block_tb: DN=%h with UP=%h while EN is high", DN, UP);
      end
      if (!en && (UP !== 8'h00 || DN !== 8'hff)) begin
        errors = errors + 1;
        if (errors <= 5) $display("block_tb: UP=%h DN=%h while EN is low", UP, DN);
      end
    end
  endtask

  initial begin
    vectors = 0;
    errors  = 0;
    seed    = 1;

    apply(8'h00, 8'h00, 8'h00, 1'b0, 1'b0, 1'b1);
    apply(8'hff, 8'hff, 8'hff, 1'b1, 1'b1, 1'b1);
    apply(8'hff, 8'h00, 8'h00, 1'b0, 1'b1, 1'b1);
    apply(8'h55, 8'haa, 8'h00, 1'b1, 1'b0, 1'b1);
    apply(8'hff, 8'hff, 8'hff, 1'b1, 1'b1, 1'b0);

    for (n = 0; n < 2000; n = n + 1)
      apply($random(seed), $random(seed), $random(seed),
            $random(seed), $random(seed), n % 8 != 0);

    $display("block_tb: %0d vectors, %0d errors", vectors, errors);
    $finish;
  end

endmodule
