# Lucar

```
make          # set-up and build: installs Lucar from pyproject.toml (pip), builds every cell of design/lucar_sc,
              # checks every cell and the abutment array with both DRC decks (make drc), then, only when all pass,
              # regenerates its views (xschem symbols, LEF, Liberty at tt and ss, Verilog, datasheets), routes and
              # checks the macros of design/lucar_mac and writes reports/macros.md (area and carry delay vs hd)
make test     # runs the tests (pytest): core rules, and every cell through DRC, LVS and extracted simulation
```

Figures not yet met, each with its target and measured value, are in one list, `reports/unmet.md`, which CI
prints at its end; there is no release while it has a row (`tests/test_unmet.py`).

Lucar makes a dense SKY130 standard-cell library and arithmetic macros from xschem schematics. The
schematic is the source of every cell; Lucar netlists it with xschem, places its devices by their
instance names, runs the cell's optional physical-intent hooks, routes, paints, checks connectivity, and
writes a Magic `.mag` plus a JSON record of placement and routing. It follows the schematic-driven (not
schematic-only) pattern of cicpy's layout flow (`docs/reference/`, copied from `../shared/reference/` by `cp`).

The machine must have what the kit's flow uses: xschem, magic, netgen, klayout, ngspice (and later openroad,
yosys), with the kit at `$PDK_ROOT` (default `/opt/pdk`), `PDK` (default `sky130A`), and OpenROAD-flow-scripts at
`$FLOW_HOME` (default `/opt/orfs/flow`). Python packages come from `pyproject.toml`. None of the three needs to be
exported: an unset (or empty) one takes its default, and Lucar gives every tool it runs (Magic, xschem, netgen,
KLayout, ngspice, OpenROAD, Yosys, ORFS) the values it uses itself, since the kit's magicrc finds the tech file
through `$PDK_ROOT` (else `~/.ciel`) and the platform's `config.tcl` reads `$FLOW_HOME` (`lucar/checks/kit.py`;
`tests/test_case_pdkroot_unset.py` builds with them unset). A kit file that is not there stops the run naming it,
e.g. `the process kit has no /x/sky130A/libs.tech/magic/sky130A.magicrc (PDK_ROOT=/x, PDK=sky130A)`.
`PDK` also picks Lucar's rule table, `tech/<PDK>.toml`, and the kits Lucar is for are exactly the tables there. A
kit without one is refused by name before any file is opened or tool run, by `lucar`, by every `make` target
(`PDK` on make's command line or in the environment) and by the test benches, e.g. `PDK=nokit: Lucar has rule
tables only for sky130A (tech/sky130A.toml); set PDK to one of them or unset it (PDK_ROOT unset: default
/opt/pdk)`; Lucar never follows it into the kit's paths or pairs one kit's files with another's rules
(`lucar/checks/kit.py`, `tests/test_kit.py`).

## Commands

```
lucar sch2mag <LIB> <CELL> [--gbreak N ...] [--xspace A ...] [--yspace A] [--check-connectivity]
lucar spi2mag <SPICE> <LIB> <CELL> [same options]
```

- schematic `design/<LIB>/<CELL>.sch`, optional physical intent `design/<LIB>/<CELL>.py`
- outputs `build/<LIB>/<CELL>.mag` and `build/<LIB>/<CELL>.json` (`build/` is not in git); the xschem LVS
  netlist goes to `build/<LIB>/netlist/<CELL>.spice`
- a row cell is written only DRC clean: before publishing, Magic `drc(full)` checks its new `.mag` in its tap
  sandwich (as `make drc` arranges it, with the library's tap, kind "tap" in `cells.toml`, from its published
  `build/<LIB>/<TAP>.mag`: build the tap first; `make cells` does). Any error stops the cell (exit 1) naming each
  rule with its count, its first place in the cell in um and the devices there, e.g. (NAND2_1 with MA1 at 0.65 um
  and the step gap below made 5 nm short, `tests/test_abut.py`)
  `poly spacing to Diffusion < 0.075um (poly.4) x3: first at (0.800, 0.265)-(0.805, 0.365) um in NAND2_1, touching
  XMA1, XMB1`, and removes the cell's old `.mag`, `.json`, GDS and LEF (`tests/test_drc_gate.py`). The kit's KLayout
  deck reads the GDS, which is made from the published `.mag`, so a fault only it finds stops `make` at its DRC step
  instead: that cell's `.mag` and GDS stay in `build/` to be looked at, and no view, LEF, Liberty, datasheet, report
  or macro is written from them (`build/<LIB>/drc/passed`, in the checks table below)
- a macro is a schematic in its own library (`design/<MACRO_LIB>/`) that places leaf cells through their symbols
  (`lucar_sc/FA_1.sym`); sch2mag finds the leaf libraries from those symbols (spi2mag: `--leaf-lib LIB`) and reads
  each leaf's built record from `build/<LIB>/<CELL>.json`. The leaves are placed by the rules below like devices and
  written as `use` lines; the connectivity check takes each leaf pin as one node. Nothing routes between leaves
  yet, so a macro's inter-tile nets are reported open (`tests/test_macro_place.py`).
- spacings are in angstrom: 10000 = 1 um. All geometry is integer angstrom on the 50 A (5 nm) grid.
- a short always stops the cell and writes nothing; an open is reported, and fails the run with
  `--check-connectivity`.

## Default placement (the definition)

1. The **group** of an instance is the non-numeric prefix of its name after the SPICE element letter:
   `XMA10` -> `MA`, `xa3` -> `a`, `XM1` -> `M`, `x7` -> `` (no group prefix: the empty group).
2. Instances are ordered by group (string order, so the empty group comes first), then by name in natural
   order (`XMA2` before `XMA10`).
3. The first instance of a group sits at the group's origin; each next instance of the same group is stacked
   directly on top of the previous one (no gap).
   A leaf cell placed in a macro is an instance like a device; a row cell (a whole number of rows high) stacked on
   an odd number of rows is mirrored about x (Magic `FS`), so the rails of one kind meet.
4. The next group starts at x = the rightmost edge of everything placed so far in the row, plus the x spacing
   of that gap, at the row's y.
5. `--gbreak N` (0-based, repeatable) ends the row after group N: the next group starts a new row at x = 0 and
   y = the top of the tallest stack so far plus `--yspace`. `--gbreak 3` ends the first row after the fourth
   group, as in the lecture.
6. `--xspace A` once applies to every gap; given once per gap (number of groups - 1 values, gap k between group
   k and k+1, a gap at a break is unused) it applies per gap. Any other count is an error, as is an off-grid value.

## Hooks (`design/<LIB>/<CELL>.py`)

Any subset of `beforePlace`, `afterPlace`, `beforeRoute`, `afterRoute`, `beforePaint`, `afterPaint`, each
called with the layout object, in this order around the default steps:
beforePlace, place, afterPlace, beforeRoute, route, afterRoute, beforePaint, paint, afterPaint, ports.
An exception names the cell and the hook. The API:

- policy (beforePlace): `layout.place_xspace = [A, ...]`, `layout.place_yspace`, `layout.place_groupbreak`
- placement (afterPlace): `layout.groups()`, `layout.group(name)`, `layout.move_group(name, dx, dy)`,
  `layout.place_group(name, x, y)`, `layout.abut_right(name, of, space)`, `layout.abut_top(name, of, space)`,
  `layout.stack([instance names], x, y)`
- reshaping a device (afterPlace): `layout.reshape(name, pad="left"|"right"|"gate", s=..., d="full"|"inner"|
  "outer"|"none", pad_dx=A)`: gate contact side, contact placement per terminal, a gate contact moved A along the
  middle line (poly joins it)
- routing (beforeRoute): `layout.route(net, layer, track=y, terminals=[(inst, pin), ...], array=...,
  arrays={(inst, pin): orientation or (orientation, dx)}, via_y=y)`: one horizontal trunk joining every terminal
  of the net, or those given (a net may be joined in parts); on `locali` the access shapes are extended to it, on
  `metal1` each access gets a 2x1 or 1x2 mcon array (`vertical`, `horizontal`, `auto`, or `slide`: a 2x1 array
  moving along a short access toward the trunk), on `metal2` met1 landings join the trunk through 1x2 via1 arrays
  (at `via_y` with met2 stubs; `arrays` offsets move a landing and its stub). `layout.side_ties[(inst, pin)] =
  "left"|"right"` ties a rail-net column to its rail by a 1x2 array lying along the rail beside it, which leaves
  an li1 track free above it (that terminal's rail only: the other rail's column at the same x keeps its own tie).
- raw geometry, only where no API fits: `layout.add_shape(Rect(layer, x1, y1, x2, y2, net))`
- shared plans: `from lucar.hooks import sibling; plan = sibling(__file__, "XOR2_1")` loads another cell's
  hooks file beside this one (XNOR2_1, HA_1 and GP_1 use XOR2_1's, OAI21_1 AOI21_1's, BUF_4 BUF_2's)
- pins (beforePlace): `layout.pin_met1 = True` makes a signal's own met1 part of its pin when the landing meets
  it (closer than met1.2), so the LEF does not turn that met1 into an obstruction a router may not touch
- pins (beforePlace): `layout.landings_clear_own_met1 = True` makes a landing keep met1.2 from the pin's own met1
  too (the LEF writes that met1 as OBS); `layout.landings_exact_cost = True` costs a landing's li1 by its area
  outside the pin and keeps its first leg on the pad (opt-in, as it moves every cell's landings)

## Layout of the tree (the flow, in order)

| folder | job |
|---|---|
| `design/<LIB>/` | xschem schematics and physical-intent files: the sources |
| `tech/sky130A.toml` | the rule table: layers (Magic names, GDS numbers), rules by kit rule name, cut stacks, planes, row |
| `lucar/schematic/` | xschem batch netlisting; the cells' xschem symbols (`design/<LIB>/<CELL>.sym`) |
| `lucar/netlist/` | SPICE reader |
| `lucar/primitives/` | Lucar's own nfet / pfet_hvt device cells, generated from the rule table |
| `lucar/place/` | default placement; opening abutments of unequal widths (`abut.py`) |
| `lucar/hooks.py` | loading and running the six hooks |
| `lucar/route/` | net-driven router, cut arrays (1x2 / 2x1 only) |
| `lucar/paint/` | shapes -> non-overlapping Magic tiles per plane |
| `lucar/checks/` | route-short and connectivity check; sch2mag's DRC gate (`gate.py`); DRC, LVS, extraction, simulation |
| `lucar/writers/` | `.mag`, JSON record (reader too), atomic file writes |
| `lucar/flow.py`, `lucar/cli.py` | the sch2mag / spi2mag pipeline and command line |
| `lucar/macro.py`, `blocks/macro.tcl` | a macro: Lucar's placement routed by OpenROAD, merged GDS, DRC, LVS |
| `lucar/hd_reference.py`, `lucar/macro_delay.py`, `lucar/macro_report.py` | the hd comparison: synthesis, carry-delay benches, `reports/macros.md` |
| `tests/cases/` | test inputs written by the project (xschem schematics, SPICE) |
| `tests/fixtures/` | test inputs taken from elsewhere (the shared cases' files, unchanged) |
| `docs/reference/` | the request and the reference documents, copied by command |

## The dense row (`tech/sky130A.toml`, `[row]`; `lucar/row.py`)

- Height 2.38 um (seven 0.34 um met1 pitches), SITE `lucar_site` 0.46 x 2.38, CLASS CORE, SYMMETRY Y.
- met1 rails 0.34 um wide centred on the bottom (VGND) and top (VPWR) edges. There is no li1 rail: each source
  contact column on a rail net is tied to its met1 rail by a 2x1 mcon array just inside the cell (`rail_tie`), half
  of ct.2 from the rail line, so the mirrored row's ties can never come closer than ct.2 wherever the cells sit.
  (1x2 arrays on the rail line itself would have to line up between rows, which abutment in any order cannot promise.)
- n band below y = 1.19 um, p band above. The nwell starts at 1.30 um in every cell; nsdm/psdm meet at 1.19 um in
  every logic cell. The cell GDS (`make gds`) carries full-width nsdm, psdm, hvtp (and npc where there are poly
  contacts) bands, each strip along a rail extending 0.19 um past it, and areaid.sc over the box; the TAP cell has
  implant islands round its taps that stay 0.38 um from a logic neighbour's same implant.
- Devices: `nfet_01v8` and `pfet_01v8_hvt` from Lucar's own primitives (`lucar/primitives/mosfet.py`), drawn with the
  standard-cell device types (areaid.sc), one gate per column on the contacted gate pitch of 0.42 um, diffusion
  contacts shared by abutting devices, gate contacts on the middle line. A W per finger below 0.42 um must be
  `special_nfet_01v8` / `special_pfet_01v8_hvt` in the schematic, which is what Magic extracts and what the models
  simulate, and 0.42 um or more the plain model: sch2mag refuses the other pairing, naming the cell, the instance
  and the model to name (`difftap.2` in the rule table). A W per finger past its band (n 0.68 um, p 0.635 um, one
  finger in the 2.38 um row) or under 0.36 um (difftap.2sc) is refused the same way: more fingers (`nf`) make
  each narrower.
- Devices of unequal width abutted in one band (a sizing change, e.g. case `c-nand2-w065`: NAND2_1's MA1 at
  0.65 um beside MB1 at 0.55 um): the wider one's shared diffusion steps down beside the narrower one's gate and
  endcap 0.01 um from it, where poly.4 asks 0.075 um, and no trimming of the step helps (poly.7 wants 0.25 um of
  diffusion past the wider gate, and the gates are 0.27 um apart). After the `afterPlace` hook sch2mag opens such
  a column by poly.4 + licon.5a - licon.11sc = 0.065 um, moving everything right of it in that row
  (`lucar/place/abut.py`), and says so (`NAND2_1: XMA1 and XMB1 differ in width where they abut: their column
  opened 0.065 um`). A column the gap splits (the other band's, or the stepped pair's if both have contacts there)
  keeps the left device's contacts and the right device's end goes bare (`bare` in `MosSpec`); their diffusions
  still overlap, one node. The box may take another site: that NAND2_1 is 4 sites (1.84 um), the library's 3. A
  device of the other band spanning the column stops the cell, naming the three devices. The gap is pinned by hand
  and from both sides in `tests/test_abut.py`: with it the case is clean in both decks and matches LVS, 5 nm less
  and the DRC gate refuses it (poly.4).
- What a sizing change gives (`make sizing`, `reports/sizing.md`; about 45 min on 4 jobs, not in CI): each device of
  each cell at 0.42 um, W -/+ 0.05, W + 0.07, its band's largest and 0.75 um, 832 schematics. 356 are refused before
  layout, naming the instance (past the band, under 0.36 um or not on-grid fingers: 343; the wrong model for the
  width: 13). Of the other 476, 325 give layout clean in both decks between taps that matches LVS, and 151 are
  refused by sch2mag naming the cell and the rule or net and place: 94 by its DRC gate, 15 as a short or open, 42
  (every change in HA_1, whose 11 sites its devices fill to 5 nm) for want of sites. None is published dirty and none
  fails LVS. Every in-range change of INV_1, INV_2, NAND2_1, NOR2_1, TIEHI and TIELO builds clean. **Not mended:**
  the refusals are in the cells whose hooks plan their geometry by hand around today's sizes (BUF_2 and BUF_4 for
  every change; FA_1, MUX2_1, GP_1, GRANT_1, XOR2_1, XNOR2_1, AOI21_1, OAI21_1, MAJ3I_1 for some; HA_1 for want of
  a site): after a sizing change there, `make cells` stops as above, and the cell's hooks (or its `sites`) must be
  revised by hand.
- Signal pins on li1; a pin's li1 is widened onto the nearest site centre (0.23 + 0.46k um) so a router lands on it.
- In-cell met2 (FA_1's A and B trunks, GP_1's A trunk) keeps met2.2 from the 0.37 um met2 pad of the power
  grid's via stack on each rail (`rail_via_met2`), which the grid drops wherever a met4 strap crosses the row;
  `lucar sch2mag` refuses a cell whose signal met2 enters that band, naming the net and place.
- Double-height cells: `rows = 2` in the cell's .toml puts the devices of the second placement row (after a
  `--gbreak`) into an upper row mirrored about the shared VPWR rail (VGND rails at 0 and 4.76 um, joined by a
  met2 strap; both labelled VGND). Their DRC sandwich has a TAP beside each row; the abutment array leaves them out.
- Taps are a separate cell (TAP, 2 sites: the tap needs 0.12 um licon enclosure and 0.27 um to a neighbour's
  diffusion, which one 0.46 um site cannot give).

## Checks (`make check`, and the same through `make test`)

| target | what | pass |
|---|---|---|
| `make drc` | each cell between two TAPs (rows mirrored about both rails) and an abutment array of every cell next to every other, both orders and flips (a tap every 14 um, or 28 um round a pair wider than that): Magic `drc(full)` and the kit's `sky130A_mr.drc` (feol, beol, offgrid) on the cell GDS, and Magic `drc(full)` on the cells' `.mag` files in the same arrangement | 0 from all three, nothing filtered; a failure names each rule's first place in the cell's own coordinates (in the array also the cells there). `build/<LIB>/drc/passed` is made only when all pass, and `make lef`, `liberty`, `liberty-ff`, `verilog`, `datasheets`, `report`, the macro runs and `macro-report` wait for it |
| `make lvs` | Magic extraction of the cell's GDS (the one that ships, not the `.mag`), flattened, with `extract unique`, against the xschem LVS netlist of the cell's own schematic, netgen with the kit setup | "Circuits match uniquely." with no property errors; cells without devices: port nets |
| `make sim` | Magic R+C extraction of the cell's GDS, ngspice at tt (1.80 V, 25 C) and ss (1.60 V, 100 C), every input combination | outputs within 10% of the rail after settling; ties: level under 10 uA; tap/fill: < 1 nA between rails |
| `make lef-check` | LEF regenerated equals `views/lef/`, pins cover their layout, sizes are whole sites | equal |
| `make views-check` | Liberty, Verilog and datasheets regenerated into `build/` equal the committed ones; one arc per cell re-simulated by a separate bench (`lucar/characterize/resim.py`), and every arc of a cell with more than one output at two grid points with its other outputs unloaded and at the grid's largest load | equal; within 10 % of the table |
| `make test` (`tests/test_case_liberty_independent.py`) | every Liberty entry type and every datasheet figure, at tt and ss, against a bench that shares no code with Lucar (`tests/liberty_bench.py`: its own Liberty reader, its own Magic R+C extraction of the cell GDS, its own ngspice deck and `.meas`): function and timing_sense (simulated truth table), leakage per state and mean (operating point), pin capacitance (input charge), every arc's delay and transition tables (worst side state) and every internal energy table at two grid points and at the datasheets' point; sizes in the datasheets and `reports/cells.md` against the cell GDS and the kit's LEF | within 10 % (an energy also within 2 % of C VDD^2 of its load, below); sizes to the printed digit |
| `make originality` | KLayout XOR of diffusion, poly and met1 of every cell against every sky130_fd_sc_hd cell, in R0, MX, MY and R180 | no cell equal to a kit cell |
| `make block` | OpenROAD places and routes a block of every row cell on `lucar_site` (platform/lucar_sc, blocks/flow.tcl); merged GDS through both DRC decks, netgen LVS of its flat `extract unique` extraction against the routed netlist; OpenSTA's worst path on `views/lib/lucar_sc__tt_025C_1v80.lib` (global-route parasitics, a 5 ns virtual clock, blocks/block.sdc; Timing settings below) | 0 / 0 / match, a worst path with a slack of 0 or more (-1 ps fails, 0 and 1 ps pass: `test_the_timing_gate_at_its_limit`); cells the router cannot use are left out and named |

Every sign-off check reads the geometry that ships, and what Magic holds must be what the GDS holds:

- DRC, LVS, the R+C extraction behind `make sim`, the Liberty and the re-simulation all read the cell GDS
  (`build/<LIB>/gds/`); a GDS holds no port order, so the R+C extraction takes it from the cell's LVS netlist
  (Magic's `readspice`). Cells, macros and the block are extracted flat with `extract unique`
  (`lucar.checks.lvs.extract`): a label on two separate islands names them apart (`A`, `A_uq0`), so only drawn
  metal joins a net, never a shared label.
- The `.mag` writer draws every contact as Magic's own tile: via1 is the 0.15 um cut plus via.4a (0.055 um) all
  round, 0.26 um for one cut (`magic_border` in `tech/sky130A.toml`, pinned to the kit's cifoutput in
  `tests/test_mag_is_gds.py`), and refuses a tile that its metals do not hold, naming cell, net and place. A
  cut-sized via1 is legal paint to Magic but flagged by its DRC and dropped by its GDS writer: FA_1 once shipped a
  GDS with no via1, its A and B inputs in four and three islands that LVS joined only by their labels.
- The GDS writer (`lucar.views.gds`) fails on anything Magic reports while writing (its feedback entries), naming
  the cell, the message and the place, and writes no GDS.
- Magic's DRC also runs on the `.mag` files, in the same tap sandwich and abutment array as the GDS.
- Lucar's Magic runs never save a `.mag` and run in parallel on one library, so each starts with `locking disable`:
  a `.mag` that another Magic holds opens read-only, where `property` silently does nothing (it wrote LEFs with
  `CLASS BLOCK` and no SITE while a DRC run had the cell open).
- Case `c-ha1-cout-sumload` (`tests/test_case_ha1_sumload.py`): its own deck on the R+C extraction and its own
  look-up in the tt Liberty: HA_1's A->COUT at (0.1 ns, 5 fF) with SUM at 60 fF and at 5 fF, and GP_1's A->PN and
  B->PN cell_fall at (0.023 ns, 60 fF) with GN unloaded and at 60 fF, each within 10 % of the table.
- Case `c-fa1-gds-lvs` (`tests/test_case_gds_lvs.py` for every cell, `tests/test_macro.py` for every macro) runs
  those steps with no Lucar code (`tests/gds_lvs_case.py`): FA_1 21 nets and 28 devices on both sides, RCA16 259
  nets; FA_1's GDS without its via1 (26 nets, `A_uq0`) and RCA16's merged GDS without FA_1's via1 (339 nets) fail.
- Case `c-gates-just-past` (`tests/test_case_gates_just_past.py`): each numeric gate of `make sim` and of the
  re-simulation fails on a planted case just past its limit and passes on one just inside it, judged by
  `lucar.checks.sim` and `lucar/characterize/resim.py` themselves, each planted level also found by the test's own
  operating point (`tests/kit_bench.py`): INV_1's R+C netlist with 75 / 150 kOhm from Y to VGND (Y at 0.864 / 0.932
  VDD at ss, 0.899 / 0.949 at tt) and 30 / 38 kOhm from Y to VPWR (0.113 / 0.089 VDD at ss); TIEHI and TIELO
  behind a series resistor with which they give 9 / 11 uA at a 10 % drop (0.111 / 0.091 VDD under 10 uA); FILL_1
  and TAP with 1.1 / 0.9 nA between the rails; INV_1's and MAJ3I_1's checked Liberty entries at 1.12 and 0.88 /
  1.08 and 0.92, and at 1.105 and 0.895 / 1.095 and 0.905 times the re-simulated value (fail naming the table /
  pass). The limits are the test's own numbers: the re-simulation tolerance moved by 1 point either way, the swing
  tolerance raised by 0.1 point (75 kOhm at tt is 0.1008 VDD off) or lowered by 1 point, the tie load by 1 uA or
  the leakage bound by 0.2 nA fails it (swing 0.095 and leakage 1.05 nA are not caught). The block's slack gate:
  `test_the_timing_gate_at_its_limit`.

The route-short / connectivity check runs inside `lucar sch2mag` before any of these, and so does pin access:
every signal pin of a row cell gets an li1 landing on a site centre where a block router's mcon and met1 keep
met1.2 from the cell's other met1 (and li.3 in li1); pins without one are recorded (`unreachable_pins` in the cell's
JSON record, "pin access" in `reports/cells.md`) and the block leaves such cells out. The block's netlist comes
from the cell list and each cell's xschem pin directions (`lucar/block.py`), so a new cell joins it with no block
edit: logic inputs are chained to earlier logic outputs or block inputs, tie outputs go to block outputs (a
constant on a logic input would cut OpenSTA's paths). Placement keeps one free site to the right of every cell
(`CELL_PAD_SITES`, platform/lucar_sc/config.tcl): with landings this close to the cell edges, two neighbours'
vias one track apart left the detailed router with met1 spacing faults it could not clear. The block's area
figures are therefore not the library's density; the macros are tiled by abutment. Every check has a test
that damages a copy and shows the check fails on it (`tests/test_drc.py`, `test_lvs.py`, `test_sim.py`,
`test_lef.py`, `test_fault_*.py`). `reports/cells.md` lists each cell's sites and area against the nearest
sky130_fd_sc_hd cell.

## Timing settings of the flows

What the flows time with; `tests/test_timing_settings.py` reads each value from the files the flows use and holds
it to this table (a value is a cell of the second column, word for word).

| setting | value | read from |
|---|---|---|
| block clock | virtual `vclk`, period 5 ns | `blocks/block.sdc` |
| block input and output delay | 0 ns on every input, 0 ns on every output | `blocks/block.sdc` |
| hd reference clock (ORFS) | virtual `vclk`, period 10 ns | `lucar/hd_reference.py` (`ORFS_SDC`) |
| hd reference input and output delay | 0 ns on every input, 0 ns on every output | `lucar/hd_reference.py` (`ORFS_SDC`) |
| timing derates | none | `blocks/`, `platform/lucar_sc/`, `lucar/`, ORFS's `platforms/sky130hd/` |
| max_transition | 1.5 ns at tt, 1.5 ns at ss | `views/lib` (every input pin and `default_max_transition`) |
| max_capacitance | per output pin: the largest load at which no arc's transition passes max_transition for an input slew up to max_transition, at most the grid's largest load | `views/lib` (every output pin) |
| block worst path: corner and RC | tt_025C_1v80 with sky130hd setRC.tcl | `lucar/block.py` (`STA_CORNER`), `platform/lucar_sc/setRC.tcl` |
| Liberty, `make sim`, re-simulation: corners and RC | tt and ss with Magic R+C extraction | `lucar/characterize/corners.py` (`COMMITTED`), `lucar/checks/sim.py`, `lucar/checks/pex.py` |
| macro carry delay: corners and RC | tt and ss with Magic R+C extraction | `lucar/macro_report.py` (`COMMITTED`, `extract_macro` of `lucar/macro_delay.py`) |

- max_transition is the kit's own limit (hd's `default_max_transition` at the same corner), not the tables' reach:
  the tables run to hd's largest slew (1.5 ns at tt, 5 ns at ss) so a slow net is still looked up inside them.
- max_capacitance follows hd's own rule (an hd output's max_transition is 1.5 ns at its max_capacitance). Until
  issue 29 it was the grid's largest load, hd's max_capacitance for the nearest hd cell, where Lucar's weaker cells
  are far past 1.5 ns (INV_1 3.2 ns at 0.1813 pF, tt), and max_transition at ss was the tables' 5 ns. Now e.g.
  INV_1's Y: 0.0817 pF at tt and 0.0570 pF at ss (hd's inv_1: 0.1813 and 0.4097 pF); the re-simulation's
  cross-load cases still put the other outputs at the grid's largest load, past every pin's max_capacitance.
- **Not mended: one RC for every corner.** Every extraction is Magic's (the kit's Magic tech has one, nominal, set
  of wire resistances and capacitances) and the block's estimate is ORFS's one sky130hd `setRC.tcl`; the kit's
  RC corners (OpenRCX `rules.openrcx.sky130A.{min,nom,max}`) are not used. So the ss Liberty and ss carry delays
  pair slow devices with nominal wires, not worst-case ones. The block is timed at tt only.

## Views (`views/`, `docs/datasheets/`)

```
make liberty      # characterize every cell at tt and ss with ngspice on its R+C extraction -> views/lib
make liberty-ff   # the ff corner (1.95 V, -40 C), into build/ only
make verilog      # views/verilog/lucar_sc.v: behaviour and specify blocks
make datasheets   # docs/datasheets/<CELL>.md with a KLayout picture of the cell
make symbols      # design/lucar_sc/<CELL>.sym: xschem's own `make_symbol` of each schematic
```

- Symbols sit beside their schematics, as xschem keeps them, so a macro schematic in `design/<MACRO_LIB>/` places a
  leaf as `lucar_sc/<CELL>.sym` and xschem writes its instance line in the leaf's `.subckt` port order
  (`tests/test_symbols.py`: committed equal regenerated, pin order per cell, a two-FA_1 case macro in
  `tests/cases/macro/`, a pin swap and a missing symbol caught). `make symbols-check` is part of `make check`.

- Liberty `views/lib/lucar_sc__tt_025C_1v80.lib` and `lucar_sc__ss_100C_1v60.lib`: NLDM tables (cell_rise/fall,
  rise/fall_transition) on a 7x7 grid of input slew and output load covering hd's own range, internal power,
  leakage per input state, pin capacitance, functions. One ngspice run per cell and corner loads the models once
  and sweeps inside it; cells run in parallel (`JOBS`).
- Each arc's tables hold for its own output's load (index_2) with **every other output of the cell unloaded**
  (`SIDE_LOAD_PF`, also the Liberty's `comment`): the characterizer sweeps the load on the measured output alone, so a
  bench that switches two outputs runs once per output. NLDM looks an arc up by its own output's load only, so an arc
  must not depend on what the cell's other outputs carry. The characterizer refuses a multi-output cell whose output
  net drives a gate inside the cell, naming the output and the device (HA_1's COUT was once NOR(SUM, nor): A->COUT
  0.83 / 1.98 ns with SUM at 60 fF against 0.36 / 0.47 ns in a table made with SUM at the same 5 fF as COUT; its
  COUT is now an inverter on an inner node: 0.19 / 0.19 ns in the bench and the table, SUM at 5 fF or 60 fF). The
  re-simulation (`resim.cross_cases`, `tests/test_crossload.py`) runs every arc of every multi-output cell at two
  grid points (the second slew into the second load, and the middle of the grid) with the other outputs unloaded
  and at the grid's largest load, and must land within 10 % of the table each time; the old half adder, kept as
  `tests/cases/crossload/HA_1_nor.spice`, is refused and fails it (A->COUT more than 40 % under the bench).
  Over the whole grid (7 slews x the 6 lighter loads, tt, every other output at the largest load) the tables hold
  within 2.8 % (HA_1), 3.2 % (GP_1) and 4.5 % (FA_1). GRANT_1's GNT and KILL share their inner node nk (KILL =
  INV(nk), GNT = NOR(nk, HG)), so a heavy KILL reaches GNT through nk: REQ->GNT's rise_transition table is then
  up to 9.6 % under the re-simulated value over most of the grid, and at one point of 168 (fall_transition at 1.5 ns
  slew into 0.5 fF) 10.9 % over it; its delays stay within 7.5 %. That one point is past the 10 % that the check
  holds at its two points: GRANT_1's transitions are good to 11 % when KILL carries far more than GNT (10.6 % with
  KILL at its own max_capacitance: a row of `reports/unmet.md`).
  Where a bench switches several outputs, the internal energy that grows with the measured output's load is that
  output's, and the rest is shared equally between the outputs that switch.
- Whole library, both corners: under 9 min on 6 cores. FA_1 at ss is the longest job (18 runs x 49 points in one
  ngspice run, 450 s on one core), then FA_1 at tt (260 s).
- What the entries are (the kit's hd conventions): delays at 50 % of VDD, transitions 20-80 %, the input a linear
  ramp whose 20-80 % time is the table's slew; a delay or transition entry is the worst of the arc's side states; an
  internal energy (`rise_power` / `fall_power`, pJ per output transition) is the VPWR supply energy (VPB on the same
  supply) from the input edge to the next edge, less 1/2 C VDD^2 of the output's load, the mean over the pin's side
  states, so a falling output's entry is about -1/2 C VDD^2; a pin's `rise_capacitance` / `fall_capacitance` is the
  charge its source delivers over a rising / falling input window / VDD, the mean over every grid point of its
  runs, and `capacitance` the mean of the two; `leakage_power` is the VPWR power at the DC operating point of each
  input state, `cell_leakage_power` their mean.
- Independent check (case `c-liberty-independent`, `tests/test_case_liberty_independent.py`): a bench with no
  Lucar code re-measures every one of those entry types and every datasheet figure at tt and ss, every logic and tie
  cell, at the datasheets' point and two grid points (a fast input into the fourth-largest load, a slow input into
  the third-smallest), each within 10 %; its function and unateness come from its own simulated truth table.
  Measured: the delays, transitions, capacitances and leakages hold within 3.2 % at tt and 5.0 % at ss but one:
  BUF_4's `fall_transition` into 54 fF, 9.2 % over the bench at tt (the characterizer's time step grows with the
  load, 54 ps there, against a 111 ps edge). The internal energies hold within 10 % or within 2 % of C VDD^2 of the
  load, which is what they are known to: the characterizer ends a window when its outputs are within 2 % of VDD of
  their rails, which leaves up to that much of a transition's energy to the next window. Entries near zero differ
  most (GRANT_1's REQ->GNT `fall_power` at ss: 1.44 fJ at the datasheets' point against the bench's 1.20 fJ; at
  0.079 ns into 4.5 fF 2.10 fJ against a settled 1.85 fJ, where the bench with the characterizer's shorter windows
  gives 2.10 fJ too; the first is a row of `reports/unmet.md`). **Not mended:** both shortfalls are the
  characterizer's (its load-scaled time step, its 2 % settling), and lengthening its windows or shortening its steps
  would lengthen CI's re-characterization. Damaged copies fail the check in every cell: pin capacitance as rise +
  fall, `rise_power` and `fall_power` swapped, leakage doubled, `cell_rise` and `cell_fall` swapped, transitions
  swapped, unateness swapped, a delay halved, internal energy doubled; the best side state taken for the worst fails
  in AOI21_1, FA_1, MAJ3I_1, MUX2_1 and OAI21_1 (in the others an arc's side states lie within 10 % of each other); an
  edited datasheet figure fails.
- The committed views are checked byte for byte against regenerated ones (`tests/test_liberty.py`); OpenSTA, Yosys,
  Icarus and OpenROAD read them in tests.
- That needs a repeatable R+C netlist. Magic writes (and sums) coupling capacitors in pointer-hash order, so its
  netlist follows the process's addresses, which move with address-space randomisation and with the size of the
  environment. `lucar/checks/pex.py` runs Magic under `setarch -R`, with a fixed environment, on a copy of the cell's
  GDS in a fixed-length `/tmp` folder; `test_extraction_does_not_follow_the_environment` shows one netlist over five
  environment sizes, and several when the caller's environment is passed through.

## Macros (`design/lucar_mac/`, `make macros`)

A macro is another schematic: `design/lucar_mac/RCA16.sch` places `lucar_sc/FA_1.sym` as the bus instance
`xfa[15:0]` (carry `c[15:1],CI` in, `CO,c[15:1]` out) and `lucar_sc/TAP.sym` as `xtap[15:0]`. `python3 -m
lucar.macro lucar_mac RCA16` (or `make macros`):

1. `sch2mag` places the leaves by the group rules: group `fa[` stacks bit 0 to 15 upward, every other row mirrored;
   group `tap[` is the next column. The core is that placement box, 11.96 x 38.08 um.
2. OpenROAD (`blocks/macro.tcl`) reads the leaves' LEF and the macro's Verilog (`lucar/macro.py` writes it from the
   placed instances), fixes every instance where Lucar put it, places pins, builds the platform's power grid and
   routes (`platform/lucar_sc`).
3. The routed DEF is merged with the leaves' GDS, Magic drc(full) and the KLayout deck run on it, and netgen compares
   Magic's flat `extract unique` extraction with the xschem netlist of the macro (its leaves expanded from their own
   schematics).

`INC16.sch` (S = A + CI, a column of HA_1) and `ARB16.sch` (a priority chain of GRANT_1: REQ[0] first, HGI from a
higher group, ANY for the next) are built the same way, and so are the 32-bit widths `RCA32`, `INC32` and `ARB32`:
the same schematics with 32-wide buses, one column of 32 tile rows. A core narrower than the platform's 13.8 um met4
strap pitch gets one narrower VPWR/VGND strap pair (`blocks/macro.tcl`).

| macro | tiles | core (um) | core area (um2) | route violations | Magic | KLayout | LVS |
|---|---|---|---|---|---|---|---|
| RCA16 | 16 FA_1 + 16 TAP | 11.96 x 38.08 | 455.4 | 0 | 0 | 0 | match |
| INC16 | 16 HA_1 + 16 TAP | 5.98 x 38.08 | 227.7 | 0 | 0 | 0 | match |
| ARB16 | 16 GRANT_1 + 16 TAP | 4.14 x 38.08 | 157.7 | 0 | 0 | 0 | match |
| RCA32 | 32 FA_1 + 32 TAP | 11.96 x 76.16 | 910.9 | 0 | 0 | 0 | match |
| INC32 | 32 HA_1 + 32 TAP | 5.98 x 76.16 | 455.4 | 0 | 0 | 0 | match |
| ARB32 | 32 GRANT_1 + 32 TAP | 4.14 x 76.16 | 315.3 | 0 | 0 | 0 | match |

Each macro has a reference Verilog beside it (`<CELL>_ref.v`): Yosys proves by SAT that the schematic's leaf
instances (over the leaves' Verilog models) implement it (`lucar/checks/equiv.py`; a moved connection fails).
`make macro-report` (part of `make`) compares each macro with the same Verilog on sky130_fd_sc_hd and writes
`reports/macros.md` (`lucar/hd_reference.py`, `lucar/macro_delay.py`, `lucar/macro_report.py`):

- hd Yosys: area-mapped synthesis, summed cell area; its gate netlist as SPICE over the kit's cell netlists.
- hd ORFS: OpenROAD-flow-scripts from `$FLOW_HOME` on sky130hd with `WORK_HOME` in `build/lucar_mac/hd/` (its own
  synthesis, a square core at 50 % or the platform's smallest, 32 x 32 um, that its met4/met5 straps need). Its
  ports are not buffered (`DONT_BUFFER_PORTS`), as the Lucar macros' are not: ORFS's port buffers, a 10 um2
  clkdlybuf4s50_1 on every port bit, were 40 % of RCA16's placed cells and pushed ARB32 past its core.
- carry delay (`design/lucar_mac/macros.toml`: the input stepped, the other inputs held so the step runs the whole
  chain), ngspice at tt and ss with KLU: Lucar and ORFS on Magic's R+C extraction of the routed GDS, the Yosys
  gates without wires.

Measured (reports/macros.md):

| macro | Lucar core um2 | hd ORFS placed std cells um2 | ratio | carry tt / ss ns: Lucar R+C | hd ORFS R+C |
|---|---|---|---|---|---|
| RCA16 | 455.4 | 832.0 | 0.55 | 7.09 / 12.06 | 3.48 / 5.56 |
| INC16 | 227.7 | 216.5 | 1.05 | 3.54 / 5.49 | 3.24 / 5.24 |
| ARB16 | 157.7 | 226.5 | 0.70 | 4.26 / 6.62 | 1.23 / 1.98 |
| RCA32 | 910.9 | 1968.1 | 0.46 | 14.40 / 24.56 | 5.85 / 9.22 |
| INC32 | 455.4 | 495.5 | 0.92 | 7.12 / 11.03 | 4.66 / 7.59 |
| ARB32 | 315.3 | 491.7 | 0.64 | 8.47 / 13.17 | 1.41 / 2.25 |

The Lucar macros are the ripple chains their schematics draw, and their figure is a whole core (taps included, the
routing over the tiles); ORFS's is its placed cells alone, without the room its router needs (the adders' cores, sized
for 50 % of the synthesized area, are 1.8-1.9x their placed cells). ORFS's timing-driven synthesis
builds faster structures, so the tiles trade 1.05-6x the carry delay (growing with the width, as a ripple chain's
does) for about half the adder's area; the incrementer's core is about ORFS's placed cells (1.05x at 16 bits, 0.92x
at 32). The whole report takes 23 min on 6 cores
(the R+C benches of ORFS's 32-bit blocks the longest); the tests run ORFS on ARB16 and the hd gate bench only.
`FLOW_HOME` must point at OpenROAD-flow-scripts (default `/opt/orfs/flow`).

Case `c-liberty-independent` for the macros (`tests/test_case_macro_figures.py`): every Lucar and hd Yosys figure
of `reports/macros.md` against a bench with no Lucar code (`tests/macro_bench.py`) on the same routed macros as
`tests/test_macro.py`: the core and tile areas from the routed DEF and the leaves' LEF, to the printed digit; the hd
Yosys cells and area from its own Yosys run, exactly; the Lucar R+C carry delays (its own Magic R+C extraction and
ngspice deck, each window long enough for the output to reach its rail before the next edge) and the hd gate delays,
within 10 % (measured: within 4.1 %, RCA16 7.16 / 12.10 ns against the report's 7.09 / 12.06; the bench's
100 ps time step reads up to 4 % long, for a third of the time of 50 ps). The README's two
tables must repeat the report's figures and its ratios above follow from them; a report with a delay halved, a
delay 11 % off, rise given where fall is slower, or an area doubled, and a README row halved, fail. ARB16's hd ORFS
figures are checked too, from the ORFS run the tests already make, with no Lucar code: the synthesized area from
ORFS's synth report, the placed standard cells and the core from its final DEF and the kit's hd LEF, and the
utilisation (synthesized area over that core), to the printed digit; its R+C carry delay by the same bench on
ORFS's final GDS, within 10 % (against the report's 1.23 / 1.98 ns; 21 s CPU on top of the flow).
**Not checked by the tests:** the hd ORFS figures of the other five macros: their ORFS flows and R+C benches do not
fit CI's time on two cores. Those are as `make macro-report` measured them; the ratio column is checked against the
bench's core and the printed ORFS area.
`lucar/macro_delay.py` starts each carry bench at a 40 ns period and doubles it until the output sits at its rail
before each input edge (`tests/test_macro_delay.py`): RCA32 rises in 24.56 ns at ss, and with the fixed 40 ns it
once ran, CI fell before CO had risen (its figure was right only because the falling wave trailed the rising one).
The report's ORFS utilisation is the synthesized area over the core ORFS built (snapped to its rows); it was once
taken over the core asked for, and rounded twice (ARB16 20 % instead of 22 %).

## Packages

`klayout` (the PyPI module `klayout.db`, for GDS post-processing and arrays) at run time; `pytest` for the tests.
Everything else is the tools on the machine.
