// The function INC16.sch must implement, and the Verilog that Yosys synthesizes onto sky130_fd_sc_hd to compare.
module INC16 (A, CI, S, CO);
  input [15:0] A;
  input CI;
  output [15:0] S;
  output CO;
  assign {CO, S} = A + CI;
endmodule
