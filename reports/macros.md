# Macros of lucar_mac against sky130_fd_sc_hd

Made by `make macro-report` (after `make macros`), from each macro's reference Verilog (`design/<LIB>/<CELL>_ref.v`). Equivalent: Yosys's SAT proof that the macro schematic's leaf instances implement it.

- Lucar: the macro's core (tiles and taps, the routing lies over them) and its tiles alone.
- hd Yosys: area-mapped synthesis onto hd, summed cell area (no taps, no placement).
- hd ORFS: OpenROAD-flow-scripts on sky130hd (its own timing-driven synthesis against a 10 ns virtual clock, a square core at 50 % of the synthesized area or the platform's smallest, 32 x 32 um, for its power straps; taps, buffering, routing): synthesized cell area, placed standard-cell area (taps and buffers included), core area and the utilisation it gives.

## Area (um2)

| macro | Lucar core | Lucar tiles | hd Yosys cells | hd Yosys area | hd ORFS synth | hd ORFS std cells | hd ORFS core (util %) | Lucar core / ORFS std cells | equivalent | Lucar routed and checked |
|---|---|---|---|---|---|---|---|---|---|---|
| ARB16 | 157.7 | 122.6 | 26 | 173.9 | 210.2 | 566.8 | 949.7 (20) | 0.28 | proved | ok |
| INC16 | 210.2 | 175.2 | 36 | 227.7 | 200.2 | 556.8 | 949.7 (20) | 0.38 | proved | ok |
| RCA16 | 455.4 | 420.4 | 67 | 476.7 | 812.0 | 1332.5 | 1524.0 (50) | 0.34 | proved | ok |

## Carry delay (ns, tt / ss)

The slower of rise and fall from the carry input to the carry output (`design/<LIB>/macros.toml`, the other inputs held so the step runs the whole chain) at half supply, input slew 0.1 ns, 5 fF on the output, ngspice. Lucar and hd ORFS: Magic R+C extraction of the routed GDS (ORFS's includes its input and output buffers). hd gates: the Yosys netlist on the kit's cell netlists without wires. Yosys builds trees where the Lucar schematics draw ripple chains.

| macro | Lucar R+C | hd ORFS R+C | hd Yosys gates |
|---|---|---|---|
| ARB16 | 4.26 / 6.62 | 2.24 / 3.59 | 1.47 / 2.46 |
| INC16 | 6.82 / 10.72 | 4.14 / 6.66 | 1.34 / 2.16 |
| RCA16 | 7.04 / 11.98 | 4.58 / 7.30 | 2.55 / 4.21 |

Run records:

- MACRO ARB16 32 cells, core 4.14 x 38.08 um = 157.7 um2, route_drc=0, magic=0 klayout=0, lvs=match ok
- MACRO INC16 32 cells, core 5.52 x 38.08 um = 210.2 um2, route_drc=0, magic=0 klayout=0, lvs=match ok
- MACRO RCA16 32 cells, core 11.96 x 38.08 um = 455.4 um2, route_drc=0, magic=0 klayout=0, lvs=match ok
