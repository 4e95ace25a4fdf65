// The function RCA32.sch must implement, and the Verilog that Yosys synthesizes onto sky130_fd_sc_hd to compare.
module RCA32 (A, B, CI, S, CO);
  input [31:0] A;
  input [31:0] B;
  input CI;
  output [31:0] S;
  output CO;
  assign {CO, S} = A + B + CI;
endmodule
