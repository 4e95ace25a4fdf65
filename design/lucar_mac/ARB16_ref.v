// The function ARB16.sch must implement, and the Verilog that Yosys synthesizes onto sky130_fd_sc_hd to compare:
// REQ[0] has the highest priority; HGI is a request of a higher group; ANY tells the next group.
module ARB16 (REQ, HGI, GNT, ANY);
  input [15:0] REQ;
  input HGI;
  output [15:0] GNT;
  output ANY;
  wire [16:0] above = {REQ | above[15:0], HGI};   // above[k]: HGI or a request below index k
  assign GNT = REQ & ~above[15:0];
  assign ANY = above[16];
endmodule
