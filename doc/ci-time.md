# CI time

We measured `.ci/run` on a fresh clone of main (the layout checks of issue 3) with an empty HOME and
PDK_ROOT set, pinned to two cores with `taskset -c 0,1` on the development machine. The whole run
took 2 min 50 s, against the budget of 60 minutes on a 2-core machine.

| step | what it runs | time on 2 cores |
|---|---|---|
| packages | apt-get update and install of tcl8.6, tcllib, make and git | 4 s |
| leaves | `make leaves`, six leaves redrawn and compared with leaf/ | 7 s |
| build | `make build`, four cells through Magic | 2 s |
| test | `make test`, 370 tests and bench selftests | 115 s |
| check | `make check` on the four cells | 3 s |
| wirecell | `make wirecell` on ring_box | 1 s |
| signoff-tiles | `signoff run signoff/tiles.toml`, the four planted faults included (21 s) | 39 s |

Of the test step, `tests/crosscheck.test` takes about 35 s (two `signoff sim` runs, two ngspice runs
of pair_balance that load the kit's models, and one threshold run), `tests/layout.test` about 21 s
(eleven cells built, extracted and checked in a scratch copy), `tests/checks.test` about 17 s
(about 25 runs of the layout check, each a KLayout read and a Magic extraction of under a second),
`tests/fuzz.test` about 11 s (four random dicts through the check and signoff's drc and lvs) and
`tests/wirecell.test` about 8 s.

The capacitor array (cap_b4, its bench and the layout checks on cap units) adds time to four steps.
We timed those steps again in the working tree of that change, pinned to two cores in the same
way, but did not rerun `.ci/run` as a whole. With the other steps as above (build still takes 3 s),
the steps add up to about 3 min 20 s.

| step | what it runs | time on 2 cores |
|---|---|---|
| leaves | `make leaves`, the seven leaves with mim_u, not pinned | 8 s |
| test | `make test`, 432 tests and bench selftests | 132 s |
| check | `make check` on the five cells | 3 s |
| signoff-tiles | `signoff run signoff/tiles.toml`, with cap_b4 and its bench | 50 s |

Of the test step, `tests/checks.test` now takes about 28 s (six more runs of the check, on a cell
of 35 MIM units) and `tests/caparray.test` about 10 s (one Magic extraction of the leaf, two cells
built by make and checked in a scratch copy, one `signoff extract` and one `signoff sim` at tt).

## Simulation runs

| bench | runs | one run at tt, one core |
|---|---|---|
| pair_offset | 6 (tt, ss, ff at 0 and 70 C) and 30 mismatch samples at tt, each measuring all three pairs | 0.35 s |
| pair_balance | 3 (tt, ss, ff), each measuring all three pairs | 0.37 s |
| cap_ratio | 3 (tt, ss, ff), each one ac point a bit of cap_b4 | 0.26 s |

The spec check of `signoff run` took 21 s on 2 cores, extraction of the three pairs included, and
25 s with cap_b4 and cap_ratio. The bench selftests run 43 small ngspice decks of ideal elements
inside `make test`, 13 of them for cap_ratio.
