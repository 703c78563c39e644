# CI time

We measured `.ci/run` on a fresh clone of main at commit 8df8c95 (the library's repairs: checks per
primitive instance, the fuzz of every primitive, seven planted faults) with an empty HOME and
PDK_ROOT set, pinned to two cores with `taskset -c 0,1` on the development machine. The whole run
took 7 min 3 s, against the budget of 60 minutes on a 2-core machine.

| step | what it runs | time on 2 cores |
|---|---|---|
| packages | apt-get update and install of tcl8.6, tcllib, make and git | 3 s |
| leaves | `make leaves`, eleven leaves redrawn and compared with leaf/ | 13 s |
| build | `make build`, eight cells through Magic | 5 s |
| test | `make test`, 603 tests and 78 bench selftest cases | 249 s |
| check | `make check` on the eight cells | 5 s |
| wirecell | `make wirecell` on each bare ring of cells/ (ring_box) | 1 s |
| signoff-tiles | `signoff run signoff/tiles.toml`, the seven planted faults included (65 s) | 147 s |

The test step grew by 84 s over the run at commit eba0bd0. Taken alone on the development machine
without pinning, `tests/checks.test` took 62 s (71 tests, among them 16 cells built in a scratch
copy and composed with `tests/gdsedit.py`), and `tests/idac_cells.test` took about 28 s (it adds
one `signoff extract`, one `signoff sim` on the extraction at ss and 0 C, and one ngspice run of
the extracted DAC). The times of the other test files were taken alone on earlier trees. On main
before the arrays, `tests/crosscheck.test` took about 35 s (two `signoff sim` runs, two ngspice
runs of pair_balance that load the kit's models, and one threshold run), `tests/layout.test` about
21 s (eleven cells built, extracted and checked in a scratch copy) and `tests/wirecell.test` about
8 s. With the capacitor array, `tests/caparray.test` took about 10 s (one Magic extraction of the
leaf, two cells built by make and checked in a scratch copy, one `signoff extract` and one
`signoff sim` at tt).

`make review` (2 min 12 s) and `make fuzz` (5 min 5 s for `SEED=7321 COUNT=200`) are not part of
CI.

## Simulation runs

| bench | runs | one run at tt, one core |
|---|---|---|
| pair_offset | 6 (tt, ss, ff at 0 and 70 C) and 30 mismatch samples at tt, each measuring all three pairs | 0.35 s |
| pair_balance | 3 (tt, ss, ff), each measuring all three pairs | 0.37 s |
| mirror_ratio | 6 (tt, ss, ff at 0 and 70 C), each measuring both mirrors | 0.4 s |
| idac_lin | 6 (tt, ss, ff at 0 and 70 C) and 30 mismatch samples at tt, 32 operating points each | 3.6 s |
| cap_ratio | 3 (tt, ss, ff), each one ac point a bit of cap_b4 | 0.26 s |

A run's time is that of ngspice alone on the run's deck from the sign-off run, on one core, for
mirror_ratio and idac_lin. idac_lin's extracted netlist holds about 7,000 resistors, and with
Sparse as the solver a run took 8.5 s, so the deck selects KLU. Its 36 runs take about 130
core-seconds, most of the spec check, which took 83 s on 2 cores in the CI run above, extraction of
the eight cells included. The bench selftests run 78 small ngspice decks of ideal elements inside
`make test`, about 2 s of them in the mirror and DAC scripts.
