# FA_1: why it has no layout yet (measured 2026-12-16)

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
