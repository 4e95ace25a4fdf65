[FA_1]
function = { SUM = "A ^ B ^ CIN", COUT = "(A & B) | (CIN & (A | B))" }
hd = "sky130_fd_sc_hd__fa_1"
doc = "mirror full adder, 28 transistors: coutb = carry stage (inverting), sumb = mirror sum stage, output inverters"
