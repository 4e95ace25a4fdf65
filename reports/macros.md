# Macros of lucar_mac against sky130_fd_sc_hd

Made by `make macro-report` (after `make macros`), from each macro's reference Verilog (`design/<LIB>/<CELL>_ref.v`). Equivalent: Yosys's SAT proof that the macro schematic's leaf instances implement it.

- Lucar: the macro's core (tiles and taps, the routing lies over them) and its tiles alone.
- hd Yosys: area-mapped synthesis onto hd, summed cell area (no taps, no placement).
- hd ORFS: OpenROAD-flow-scripts on sky130hd (its own timing-driven synthesis against a 10 ns virtual clock, a square core at 50 % of the synthesized area or the platform's smallest, 32 x 32 um, for its power straps; taps, timing repair, routing; no port buffers, as the Lucar macros have none): synthesized cell area, placed standard-cell area (taps and repair buffers included), core area (as ORFS built it, snapped to its rows) and the utilisation: synthesized area / core.

## Area (um2)

| macro | Lucar core | Lucar tiles | hd Yosys cells | hd Yosys area | hd ORFS synth | hd ORFS std cells | hd ORFS core (util %) | Lucar core / ORFS std cells | equivalent | Lucar routed and checked |
|---|---|---|---|---|---|---|---|---|---|---|
| ARB16 | 157.7 | 122.6 | 26 | 173.9 | 210.2 | 226.5 | 949.7 (22) | 0.70 | proved | ok |
| ARB32 | 315.3 | 245.2 | 59 | 369.1 | 475.5 | 491.7 | 949.7 (50) | 0.64 | proved | ok |
| INC16 | 227.7 | 192.7 | 36 | 227.7 | 200.2 | 216.5 | 949.7 (21) | 1.05 | proved | ok |
| INC32 | 455.4 | 385.4 | 68 | 445.4 | 479.2 | 495.5 | 949.7 (50) | 0.92 | proved | ok |
| RCA16 | 455.4 | 420.4 | 67 | 476.7 | 812.0 | 832.0 | 1524.0 (53) | 0.55 | proved | ok |
| RCA32 | 910.9 | 840.8 | 149 | 988.4 | 1908.1 | 1968.1 | 3688.5 (52) | 0.46 | proved | ok |

## Carry delay (ns, tt / ss)

The slower of rise and fall from the carry input to the carry output (`design/<LIB>/macros.toml`, the other inputs held so the step runs the whole chain) at half supply, input slew 0.1 ns, 5 fF on the output, ngspice. Lucar and hd ORFS: Magic R+C extraction of the routed GDS (neither buffers its ports). hd gates: the Yosys netlist on the kit's cell netlists without wires. Yosys builds trees where the Lucar schematics draw ripple chains.

| macro | Lucar R+C | hd ORFS R+C | hd Yosys gates |
|---|---|---|---|
| ARB16 | 4.26 / 6.62 | 1.23 / 1.98 | 1.47 / 2.46 |
| ARB32 | 8.47 / 13.17 | 1.41 / 2.25 | 2.83 / 4.71 |
| INC16 | 3.54 / 5.49 | 3.24 / 5.24 | 1.34 / 2.16 |
| INC32 | 7.12 / 11.03 | 4.66 / 7.59 | 2.45 / 4.05 |
| RCA16 | 7.09 / 12.06 | 3.48 / 5.56 | 2.55 / 4.21 |
| RCA32 | 14.40 / 24.56 | 5.85 / 9.22 | 4.26 / 6.98 |

Run records:

- MACRO ARB16 32 cells, core 4.14 x 38.08 um = 157.7 um2, route_drc=0, magic=0 klayout=0, lvs=match ok
- MACRO ARB32 64 cells, core 4.14 x 76.16 um = 315.3 um2, route_drc=0, magic=0 klayout=0, lvs=match ok
- MACRO INC16 32 cells, core 5.98 x 38.08 um = 227.7 um2, route_drc=0, magic=0 klayout=0, lvs=match ok
- MACRO INC32 64 cells, core 5.98 x 76.16 um = 455.4 um2, route_drc=0, magic=0 klayout=0, lvs=match ok
- MACRO RCA16 32 cells, core 11.96 x 38.08 um = 455.4 um2, route_drc=0, magic=0 klayout=0, lvs=match ok
- MACRO RCA32 64 cells, core 11.96 x 76.16 um = 910.9 um2, route_drc=0, magic=0 klayout=0, lvs=match ok
