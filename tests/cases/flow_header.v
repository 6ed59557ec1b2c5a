/* Synthesised netlist, module header only */

module blk(CLK, A, Q);
  input CLK;
  input [1:0] A;
  output [1:0] Q;
endmodule
