# Macros of lucar_mac against sky130_fd_sc_hd

Made by `make macro-report` (after `make macros`). hd: Yosys synthesis of the same reference Verilog (`design/<LIB>/<CELL>_ref.v`), sum of cell areas at tt, without taps or placement. Lucar: the macro's core (tiles and taps) and its tiles alone. Equivalent: Yosys SAT proof that the schematic's leaf instances implement the reference.

Carry delay: the slower of rise and fall from the carry input to the carry output (design/<LIB>/macros.toml) at half supply, input slew 0.1 ns, 5 fF on the output, ngspice. Lucar: Magic R+C extraction of the routed macro. hd: the synthesized netlist on the kit's cell netlists with no wires (not placed or routed here), so a lower bound; Yosys also restructures the chain (a tree where it can), while the Lucar macros are the ripple chains their schematics draw.

| macro | Lucar core um2 | Lucar tiles um2 | hd cells | hd cell area um2 | core / hd | tiles / hd | Lucar carry tt / ss ns | hd carry tt / ss ns | equivalent | routed and checked |
|---|---|---|---|---|---|---|---|---|---|---|
| ARB16 | 157.7 | 122.6 | 26 | 173.9 | 0.91 | 0.71 | 4.26 / 6.62 | 1.47 / 2.46 | proved | ok |
| INC16 | 210.2 | 175.2 | 36 | 227.7 | 0.92 | 0.77 | 6.82 / 10.72 | 1.34 / 2.16 | proved | ok |
| RCA16 | 455.4 | 420.4 | 67 | 476.7 | 0.96 | 0.88 | 7.04 / 11.98 | 2.55 / 4.21 | proved | ok |

Run records:

- MACRO ARB16 32 cells, core 4.14 x 38.08 um = 157.7 um2, route_drc=0, magic=0 klayout=0, lvs=match ok
- MACRO INC16 32 cells, core 5.52 x 38.08 um = 210.2 um2, route_drc=0, magic=0 klayout=0, lvs=match ok
- MACRO RCA16 32 cells, core 11.96 x 38.08 um = 455.4 um2, route_drc=0, magic=0 klayout=0, lvs=match ok
