# Figures not yet met

The one list of figures that miss their target (issue 29). `.ci/run` prints it at its end; there is no release
while it has a row. Each row is measured again in CI by the test named, which fails once the figure is met (then
the row goes) or when it moves from what is written here. The README says why each is not mended.

| figure | target | measured | measured by |
|---|---|---|---|
| GRANT_1 REQ->GNT `fall_power` at ss, 0.1 ns into 5 fF | within 10 % of a settled bench | 1.438 fJ against 1.195 fJ: +20.2 % | `tests/test_case_liberty_independent.py::test_the_unmet_energy_figure` |
| GRANT_1 REQ->GNT `fall_transition` at tt, 1.5 ns into 0.5 fF, KILL at the grid's largest load (169 fF) | within 10 % of the re-simulation | +10.9 % (+10.6 % with KILL at its own max_capacitance, 81 fF) | `tests/test_crossload.py::test_the_unmet_cross_load_figure` |
