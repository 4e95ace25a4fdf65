# Macros of lucar_mac against sky130_fd_sc_hd

Made by `make macro-report` (after `make macros`). hd: Yosys synthesis of the same reference Verilog (`design/<LIB>/<CELL>_ref.v`), sum of cell areas at tt, without taps or placement. Lucar: the macro's core (tiles and taps) and its tiles alone. Equivalent: Yosys SAT proof that the schematic's leaf instances implement the reference.

| macro | Lucar core um2 | Lucar tiles um2 | hd cells | hd cell area um2 | core / hd | tiles / hd | equivalent | routed and checked |
|---|---|---|---|---|---|---|---|---|
| ARB16 | 157.7 | 122.6 | 26 | 173.9 | 0.91 | 0.71 | proved | ok |
| INC16 | 210.2 | 175.2 | 36 | 227.7 | 0.92 | 0.77 | proved | ok |
| RCA16 | 455.4 | 420.4 | 67 | 476.7 | 0.96 | 0.88 | proved | ok |

Run records:

- MACRO ARB16 32 cells, core 4.14 x 38.08 um = 157.7 um2, route_drc=0, magic=0 klayout=0, lvs=match, 9.2 s ok
- MACRO INC16 32 cells, core 5.52 x 38.08 um = 210.2 um2, route_drc=0, magic=0 klayout=0, lvs=match, 9.5 s ok
- MACRO RCA16 32 cells, core 11.96 x 38.08 um = 455.4 um2, route_drc=0, magic=0 klayout=0, lvs=match, 28.7 s ok
