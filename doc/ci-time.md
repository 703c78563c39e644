# CI time

We measured `.ci/run` on a fresh clone of main at commit eba0bd0 (the remaining leaves, the mirror,
current-DAC and capacitor-array cells with their benches) with an empty HOME and PDK_ROOT set,
pinned to two cores with `taskset -c 0,1` on the development machine. The whole run took 5 min
19 s, against the budget of 60 minutes on a 2-core machine.

| step | what it runs | time on 2 cores |
|---|---|---|
| packages | apt-get update and install of tcl8.6, tcllib, make and git | 3 s |
| leaves | `make leaves`, eleven leaves redrawn and compared with leaf/ | 13 s |
| build | `make build`, eight cells through Magic | 4 s |
| test | `make test`, 588 tests and bench selftests | 165 s |
| check | `make check` on the eight cells | 6 s |
| wirecell | `make wirecell` on ring_box | 1 s |
| signoff-tiles | `signoff run signoff/tiles.toml`, the five planted faults included (43 s) | 127 s |

The times of single test files here were taken alone on earlier trees and not in this run. On main
before the arrays, `tests/crosscheck.test` took about 35 s (two `signoff sim` runs, two ngspice
runs of pair_balance that load the kit's models, and one threshold run), `tests/layout.test` about
21 s (eleven cells built, extracted and checked in a scratch copy), `tests/fuzz.test` about 11 s
(four random dicts through the check and signoff's drc and lvs) and `tests/wirecell.test` about
8 s. With the capacitor array, `tests/checks.test` took about 28 s (six more runs of the check, on a
cell of 35 MIM units) and `tests/caparray.test` about 10 s (one Magic extraction of the leaf, two
cells built by make and checked in a scratch copy, one `signoff extract` and one `signoff sim` at
tt). `tests/hand.test` took 7.6 s (one `signoff sim` run of idac_lin on the intended netlist and
one ngspice run that loads the kit's models). That file is now `tests/idac_cells.test`. With its
point on the extraction (one `signoff extract`, one more `signoff sim` run and one more ngspice
run) it took about 28 s alone.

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
