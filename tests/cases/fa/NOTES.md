# FA_1: how its one-row layout came about (measured 2026-12-16)

Schematic: `FA_1.sch` (28 devices, 0.42/0.42 um; carry stage drives the named node `coutb`, the mirror sum stage
`sumb`, output inverters SUM and COUT). `FA_1.toml` gives the function. Its netlist passes the tt/ss function
check (`tests/test_fault_fa.py`), and cutting `coutb` from the sum stage fails it at both corners.

Layout budget on the dense row: 14 gate columns x 0.42 + 2 x 0.26 edge = 6.40 um; one diffusion break
(difftap.3: 0.52 um between contact centres) makes 6.92 um = 16 sites (hd fa_1: 16); two breaks 17 sites.
The n network has four odd nodes (VGND, the carry's shared node, COUT, SUM), so one break is the minimum.

1. One gate-contact line (today's primitives): `python3 columns.py 1` searches every n network of the mirror
   adder (series orders, stage orientations) and every split into two diffusion runs: **0** give every gate a
   pad (pads of different nets 0.63 um apart, contact-column pads only between same-net gates or at a run
   end). With two breaks (17 sites) 8508 splits work, but at most COUT and SUM get an li1 crossing of the
   middle line; `coutb` and `sumb` (n and p drains) must cross on met1.
2. met1 capacity: VGND/VPWR ties reach 0.655 um into the cell on every rail column, so a met1 trunk across the
   cell fits only at y 0.865 and 1.515 um, plus the gate-pad row at 1.19 um (1x2 mcon arrays). A, B, CIN
   (3-4 pads each, spread over the whole run), `coutb` and `sumb` (vertical met1 crossings that cut both
   tracks) and the twice-used internal nodes need more than that: not routable in li1 + met1 at 17 sites.
3. A second, staggered gate-contact line: Magic's poly.2 is Euclidean (measured: two poly boxes 0.15 um
   apart in x and y, 0.212 um diagonal, are clean; 0.15 x 0.12 um is flagged), so pads on adjacent gates need
   0.48 um between line centres: n diffusion top to p diffusion bottom >= 0.19 + 0.085 + 0.48 + 0.085 +
   0.235 = 1.075 um, leaving Wn + Wp <= 0.835 um (e.g. special_nfet 0.40 + pfet_hvt 0.42 with the low line at
   0.91 um, the lowest where its met1 pad keeps met1.2 from the VGND tie met1). Pads then never clash, but
   no contact column next to a padded gate can reach either line (li.3: a gate pad's li1 overlaps the
   neighbouring contact columns in x), so only run ends or columns between same-net gates can leave their
   band: `coutb`, `sumb` and the internal nodes still cannot be joined. The second line alone does not make
   FA_1 routable.

What would: met2 inside the cell (vertical input straps), a taller row, or a topology with less input fan-out.

## With met2 in the cell (second session, 2026-12-16)

The router now has `layout.route(net, "metal2", track=y, via_y=...)` (lucar/route/router.py): an mcon array on
each access, met1 to `via_y`, a 1x2 via1 array there, a short met2 stub to the trunk and a horizontal met2
trunk; the connectivity check follows via1 (tests/test_connectivity.py) and Magic's `lef write -pinonly` writes
the met2 as OBS (tests/test_lef.py). It does not make FA_1 routable in one row, for these measured reasons
(numbers from tech/sky130A.toml, angstrom):

1. The pad row cannot carry a via1 and keep both band tracks. Rail-tie met1 ends at 6550 (23800 - 6550 at the
   top), so the band tracks are t1 = 7950..9350 and t3 = 14450..15850. Between them, after met1.2 on both
   sides, 2300 is left: exactly an mcon's met1 on a gate pad (10750..13050), while a via1 needs 2600 of met1
   (via.1a + 2 x via.4a). Every input pad that takes a via1 kills t1 or t3 over 0.64 um of x.
2. met2 rows collide the same way. A 2x1 via1 on an in-band mcon array (the lowest the array may sit is a
   centre of 6350, met1.2 from the rail) reaches met2 y = 9550; a pad-row via1 starts at 10600 at best, 0.105
   from it (met2.2 = 0.14); the p band is the mirror. At any x only two of {n-band met2, pad-row met2, p-band
   met2} fit, and vertical met2 stubs from the pad row cross every trunk between the row and their own.
3. Demand at one x: A, B, CIN each have 3-4 gates spread over both stages (at most two share a VGND column as
   a pair with one pad), so three input trunks span nearly the whole cell; nc2/pc2 (3 devices) and ns3/ps3 (4)
   each need a jumper over a rail column in both bands; coutb and sumb need drains joined to their gates.

What does help, measured on paper only (not drawn):
- A "crossing break": a diffusion break of 0.68 um between contact centres holds an li1 strip across the
  middle line (0.17 from both end columns), bridged in the bands to the end columns of its net. The gate pads
  next to the break stay where they are (0.30 um clear), so COUT, SUM, coutb and sumb each cross without
  giving up a pad position; a coutb strip can also join, in li1 on the middle line, the coutb-gated pads of the
  last gate left of it and the first gate right of it (MS1 and MI1).
- Same-net neighbouring gates merge their pads (li1 and poly fill between them), also across a break; pairs
  around a shared VGND column (MC4+MS2 for A, MC5+MS3 for B) keep their pads 4 half-pitches from the next group.

Ways out for the lead: a second, outer gate-contact line (see 3. above: needs narrower devices), one-cut rail
ties (against the 1x2/2x1 rule), or FA_1 as two cells (MAJ3 with coutb out, and the sum stage) joined by the
block router.

A placement that gets closest (paper only): all input via1 arrays on one row at y = 0.925 um (met1 7950..10550,
clear of the ties anywhere, and of another net's pad landing when the pads are >= 0.79 um apart), A's met2
trunk below with stubs down, B's above with stubs up, CIN on met1 t3 from its landings. It fails on the jumpers:
nc2/pc2 and ns3/ps3 must each cross a rail column on t1 and t3, and the two input gates between their columns
(MC4/MC5, MS2/MS3) then may not take a via1 (t1) and must leave that span in li1 + poly along the middle line,
each to a same-net neighbouring gate; for ns3 one side is always MS4 (CIN) or MS1 (coutb), so one of them is shut in.

## Double height (third session, 2026-12-16)

The core now has two-row cells (`rows = 2` in the cell's .toml; `lucar/row.py`): devices of the second
placement row (after a group break) go into an upper row mirrored about the shared VPWR rail (orientation FS,
n band at the top), VGND rails at y = 0 and 4.76 um joined by a met2 strap (1x2 via1 on each rail; without it
the connectivity check reports the VGND open: Magic/netgen would match anyway, since Magic merges the two
same-named labels), nwell one piece across VPWR, GDS bands mirrored, tap sandwich with a TAP beside each row,
LEF SIZE w BY 4.76 (OpenROAD `read_lef` reads it). Test case: `tests/cases/rows2/INV2ROW` (tests/test_rows2.py).

FA_1 is still not laid out. Measured with `rows2.py` (columns.py's pad model, rows of at most 9 sites: 8 gates
in one run, 7 in two, 6 in three; break 0.55 um as in MUX2_1):

1. The plan "carry stage + COUT inverter in one row, sum stage + SUM inverter in the other, one run each" has
   no pad plan: `rows2.py 2` finds **0** splits of the adder into two runs that fit two 9-site rows. The sum
   row alone (8 gates: A, B, CIN twice, coutb, sumb) has 17 middle-line positions and at most 6 pads of
   different nets (3 half-pitches apart); no order of the 28-device network merges enough same-net pads.
2. Three runs fit (`rows2.py 3`: 2664 splits), but the best gives li1 middle-line crossings to two output
   nodes only (COUT and sumb), e.g. row 1 `coutb B x2 A coutb A x1 B VGND sumb SUM`, row 2
   `x2 CIN VGND CIN x5 A x4 B sumb B x3 coutb VGND coutb COUT | x3 A sumb CIN x3`. coutb and SUM must then
   join n and p on met1, and the split puts nodes of one net in both rows: in that split x2 (n and p),
   coutb, sumb, A and B cross between the rows. The p bands meet at VPWR, so a p node (or a gate net through a
   bare p column) can cross in li1 on a contact-column x with no VPWR tie in either row; n nodes and nets that
   need both n bands cross on met2, each with a via1 landing (2600 A of met1, see the second session, 1.) in
   both rows. Each row keeps the one-row met1 budget (t1, t3 and the pad row), so the six crossings plus each
   row's own n-p joins (coutb, SUM), jumpers (x3) and input fan-out were not fitted in the time.
3. What a next attempt needs, in order: a pad/row search that also scores inter-row nets (prefer splits
   whose cross-row nets are p nodes or gate nets, which can use li1 across VPWR), then a met1/met2 track plan
   per row as in the second session's closest plan. 10 sites (two breaks per row) would also be worth a search.

Also measured: `rows2.py 4` (four runs) did not finish in 15 minutes. Magic's `lef write -pinonly` keeps one
label per port whole: a two-row cell's VGND PORT has the lower rail and the part of the upper rail outside the
box (4.76..4.93 um), the inner half of the upper rail is written as OBS (met1, same net); OpenROAD reads the
LEF (SIZE 1.38 BY 4.76 for the test cell).

Inter-row count (`rows2.py 3`, scored by li1 crossings, then fewest cross-row nets): the best three-run split
still shares the diffusion nodes sumb, x2 and x3 between the rows (each an n node, n band to n band on met2,
and a p node) and all four gate nets A, B, CIN and coutb: ten cross-row connections through one shared VPWR
rail, against the one-row met1 budget per row. This is the measured blocker for a 9-site double-height FA_1.

## Plan A: the MAJ3I_1 carry stage reused, up to 24 sites (fourth session, 2026-12-16)

Not laid out; nothing enters design/. Measured from `build/lucar_sc/MAJ3I_1.json` and tech/sky130A.toml:

1. MAJ3I_1's plan cannot hand its inputs to a sum stage. Its npar/ppar trunks lie on met1 t1/t3 from x 0.145 to
   3.025 um (2x1 arrays 0.31..0.96 and 1.42..2.07 um at each end) and B's met1 on the pad row from 1.325 to
   3.975 um. C (CIN) has its pad at 0.68 um: the cell edge to its left, B's met1 to its right, and a via1 on the
   pad needs 0.26 um of met1 (via.1a + 2 x via.4a) where t1 and t3 leave 0.51 - 2 x met1.2 = 0.23 um. A has its
   pad on the shared rail column under B's met1; its li1 tail reaches the n band between Y's column li1 and the
   VGND column, an li1 window of 0.33 um (a 1x2 mcon array needs 0.53) under 0.345 um of met1 room between the
   rail and t1 (a 2x1 array needs 0.65). Rerouting npar/ppar frees them only with another placement: the trunks
   must cross Y's climb, which is why MAJ3I_1 puts them on met1. So MAJ3I_1.py stays as it is.
2. What binds in one 2.38 um row (numbers from the rule table): a 1x2 mcon array is 0.53 x 0.17 of li1 and
   0.65 x 0.23 of met1. Two pads of different nets that both take arrays need 0.79 um between centres (a
   diffusion break gives 0.52); an array next to a crossing column must sit 0.52 um from it (a pad 0.42).
   A 2x1 array on a contact column needs 0.65 um of met1, and the n band holds 0.625 um between rail +
   met1.2 and met1.2 below a pad-row array (p band the same): no band access within 0.58 um in x of a pad with
   an array, and where it fits it takes both band tracks.
3. `plans.py` models this: gates of one net that follow each other share a poly line on the middle line (one
   pad), split inputs get met2 trunks (two at most: one above, one below the pad row) and arrays, output nodes
   cross the middle line in li1, and other same-net contact columns need a band route (li1 along the band's inner
   edge where no crossing lies between, or met1; one of each per band over any x). Annealing over the 48 series
   orders of the mirror adder (`python3 plans.py`, 3 min): the best plans are 21.8 to 23 sites and each leaves
   three internal-node band routes (x2, x3, x4 of columns.py) with no room. With a second met1 track per band
   (`--m1 2`) the band routes fit and the pad arrays clash; with one mcon per access (`--single`, against the
   1x2/2x1 rule) plans of 20.7 sites have no fault. In this model the 1x2/2x1 access in a 2.38 um row is what
   keeps FA_1 out at 24 sites; the search is a heuristic, not a proof.
4. Gate pads with their 2x1 mcon array and via1 going straight into one band on the gate's own x (no 1x2 array on
   the pad row), tried in `stk4/` (NAND4-like run, W 0.65/0.63, bare inner columns, contacts at the rail ends,
   side ties): on adjacent gates it fails Magic poly.2 x36 and li.3 x18, KLayout poly.2 x3 and li.3 x3. The pad
   poly (licon.1 + 2 x licon.8 = 0.27 um) leaves 0.15 um to the next gate's pad (poly.2 0.21), whatever the
   li1; so such pads sit at most every other gate (0.84 um), as on one gate-contact line today. Run:
   `cd tests/cases/fa/stk4 && mkdir -p d/lucar_sc && cp STK4.py STK4.toml ../../../../design/lucar_sc/TAP.sch
   ../../../../design/lucar_sc/cells.toml d/lucar_sc/` then, with PYTHONPATH at the checkout, `python3 -m
   lucar.cli sch2mag lucar_sc TAP --design d --build b`, `python3 -m lucar.cli spi2mag STK4.spice lucar_sc STK4
   --design d --build b`, `python3 -m lucar.views.gds lucar_sc {TAP,STK4} --design d --build b` and `python3 -m
   lucar.checks.drc lucar_sc STK4 --design d --build b`.

The LVS half of the planted fault (tests/test_fault_fa.py) waits for a layout.
## Plan B, one row, 24 sites (fourth session, 2026-12-16): drawn, design/lucar_sc/FA_1.py

Result: FA_1 in one row of 24 sites (hd fa_1: 16): DRC Magic 0 / KLayout 0 in the tap sandwich and in the
abutment array, LVS 28/28 match, extracted simulation at tt and ss pass, every signal pin has a landing; the
planted fault (coutb cut from the sum stage in the layout) fails LVS and simulation (tests/test_fault_fa.py).
The schematic is written by `tests/cases/fa/fa1_sch.py` (the devices of FA_1.sch in layout order, with the widths
below). Order and break widths came from a beam search over pad positions and array offsets against the
middle-line rules (li.3, poly.2, met1.2 with Euclidean corners), then two DRC fixes: devices sharing a column need
equal widths (poly.4 at the wider diffusion's end), and side ties facing each other across a break clash (ct.2).

Numbers from `python3 tests/cases/fa/tracks.py` (tech/sky130A.toml and the geometry Lucar draws: rail_tie,
side_tie, cut_array, the primitives).

Measured:
- A gate pad with metal (1x2 mcon, as the router puts on a pad) has met1 10750..13050, 0.65 um wide: two such
  pads need 0.79 um between centres. A via stack on it (1x2 via1) kills t1 and t3 over x +-0.465 um when
  centred; shifted 150 A down it kills only t1 (up: only t3). Shifting every A and B stack down leaves t3 free
  along the whole cell. Above and below the via row met2 has room for 3 trunks each (outermost 700..2100 and
  21700..23100), but a stub to a far trunk crosses the nearer ones.
- With side ties (met1 only up to 2950 from the rail, as XOR2_1 uses) instead of rail ties, each band has a
  second met1 track: t0 = 4350..5750 below t1 (and t4 mirrored above t3). With rail ties only t1/t3.
- An li1 strip at the inner edge of a band crosses a rail column (contacts at the rail end, side tie) for
  nfet W >= 0.63 um and pfet W >= 0.585 um (XOR2_1's 0.65).
- A 2x1 mcon fits on a gate pad whose li1 leaves the middle line upward (li1 11050..16350, met1 2300 wide,
  10450..16950: 0.37 um between such pads instead of 0.79) when both neighbouring p contact columns have their
  contacts at the rail end on pfets of W >= 0.605 um (downward: nfets W >= 0.65 um).
  Drawn and checked: tests/cases/fa/vpad (tests/test_fa_vpad.py) is clean in both decks with 0.61 um pfets,
  and breaks li.3 when the neighbouring columns keep full-length contacts (Magic drc(full) between taps: sch2mag
  refuses it since issue 26).
- 14 gate columns take 64000; each break 5200; 24 sites hold at most 8 breaks (9 runs).

What made it fit (drawn in design/lucar_sc/FA_1.py):
1. Facing end columns joined across a break connect exactly two terminals, so nc2 (MC3..MC5) and ns3 (MS1..MS4)
   each need a jumper: li1 strips at the inner edge of both bands over the rail column of `nc2 -MC5- VGND -MC4-
   nc2` and `ns3 -MS4- VGND -MS2- ns3`, with 0.65/0.60 um devices (MS3 too: it shares a column with MS2).
2. All A and B via stacks sit 150 A below the middle line (they kill only t1), so t3 carries CIN end to end; side
   ties open t0 for coutb (MS1's pad to MI1) and sumb (MS5's climb to MI2) as two segments that do not overlap.
3. The CIN pads of MS5 and MC3 and the inverters' pads carry 2x1 arrays whose li1 leaves the middle line (up to
   t3, down to t0), 0.23 um wide instead of 0.65, beside contacts at the rail end.
4. Pads with 1x2 arrays shift their array up to 0.16 um off the pad (route arrays=(..., dx), which the metal2
   route now accepts too) so that they keep 0.79 um from each other at a 0.63 um pad pitch.
5. COUT's column sits on a site centre (last break 0.77 um) and MS4's CIN pad moves 0.16 um into its break
   (pad_dx), so that both pins get a landing.

An earlier order, before the track plan above (9 runs; n nodes, p the mirror; pads in brackets), kept here for
its conflicts:
`COUT -MI1- VGND [coutb]` | `VGND -MC2(B)- nc1 -MC1(A)- coutb [B left, A gate]` | `coutb -MC3(CIN)- nc2 [CIN right;
coutb climbs at its left column]` | `nc2 -MC5(B)- VGND -MC4(A)- nc2 [B gate, A right; nc2/pc2 strips]` |
`VGND -MS7(A)- ns5 -MS6(B)- ns4 [A left, merged with MC4's across the break; B right]` | `ns4 -MS5(CIN)- sumb
[CIN left; sumb climbs at its right column]` | `sumb -MS1(coutb)- ns3 [coutb right]` |
`ns3 -MS2(A)- VGND -MS3(B)- ns3 -MS4(CIN)- VGND [A left, B gate, CIN right; ns3/ps3 strips]` | `VGND -MI2- SUM`.
Every facing pair, strip and climb in it checks on paper. What is not solved, with A/B on met2 (3 + 4 stacks
shifted down), CIN on t3 (MC3 to MS4) and coutb on t0 (MI1 to MS1): sumb must get from its climb to MI2 across
MS1 and the last run, where t0 (coutb), t1 (killed by the A/B stacks) and t3 (CIN) are all taken, and the
breaks holding two pads with metal (CIN/B after MS6, coutb/A after MS1, B/CIN after MC2) need 0.79 um instead of
0.52 um, which costs the last site. Putting MI2 between MS5 and MS1 (sumb in li1 along the middle line) instead
needs a met1 strap for SUM, which crosses t0 and t3 there.
