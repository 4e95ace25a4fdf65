// The function ARB32.sch must implement, and the Verilog that Yosys synthesizes onto sky130_fd_sc_hd to compare:
// REQ[0] has the highest priority; HGI is a request of a higher group; ANY tells the next group.
module ARB32 (REQ, HGI, GNT, ANY);
  input [31:0] REQ;
  input HGI;
  output [31:0] GNT;
  output ANY;
  wire [32:0] above = {REQ | above[31:0], HGI};   // above[k]: HGI or a request below index k
  assign GNT = REQ & ~above[31:0];
  assign ANY = above[32];
endmodule
