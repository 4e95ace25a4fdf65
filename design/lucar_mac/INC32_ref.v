// The function INC32.sch must implement, and the Verilog that Yosys synthesizes onto sky130_fd_sc_hd to compare.
module INC32 (A, CI, S, CO);
  input [31:0] A;
  input CI;
  output [31:0] S;
  output CO;
  assign {CO, S} = A + CI;
endmodule
