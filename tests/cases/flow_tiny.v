// Two registers, one reset held by a tie cell, and a clock load that drives nothing

module tiny (CLK, RST_N, A, Q);
  input CLK;
  input RST_N;
  input A;
  output Q;

  wire tie;
  wire first_q;
  wire unused;

  sg13g2_tiehi tiecell (.L_HI(tie));
  sg13g2_dfrbpq_1 first (.CLK(CLK), .D(A), .RESET_B(tie), .Q(first_q));
  sg13g2_dfrbpq_1 second (.CLK(CLK), .D(first_q), .RESET_B(RST_N), .Q(Q));
  sg13g2_inv_1 clkload (.A(CLK), .Y(unused));
endmodule
