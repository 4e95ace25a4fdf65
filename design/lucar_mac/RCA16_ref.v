// The function RCA16.sch must implement, and the Verilog that Yosys synthesizes onto sky130_fd_sc_hd to compare.
module RCA16 (A, B, CI, S, CO);
  input [15:0] A;
  input [15:0] B;
  input CI;
  output [15:0] S;
  output CO;
  assign {CO, S} = A + B + CI;
endmodule
