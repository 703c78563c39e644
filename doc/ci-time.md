# CI time

We measured `.ci/run` on a fresh clone of main (the repaired foundation, issue 10) with an empty
HOME and PDK_ROOT set, pinned to two cores with `taskset -c 0,1` on the development machine. The
whole run took 1 min 53 s, against the budget of 60 minutes on a 2-core machine.

| step | what it runs | time on 2 cores |
|---|---|---|
| packages | apt-get update and install of tcl8.6, make and git | 3 s |
| leaves | `make leaves`, six leaves redrawn and compared with leaf/ | 7 s |
| build | `make build`, four cells through Magic | 2 s |
| test | `make test`, 327 tests and bench selftests | 79 s |
| wirecell | `make wirecell` on ring_box | 0 s |
| signoff-tiles | `signoff run signoff/tiles.toml` | 22 s |

Of the test step, `tests/crosscheck.test` takes about 35 s (two `signoff sim` runs, two ngspice runs
of pair_balance that load the kit's models, and one threshold run), `tests/layout.test` about 14 s
(eleven cells built and extracted in a scratch copy) and `tests/wirecell.test` about 8 s.

## Simulation runs

| bench | runs | one run at tt, one core |
|---|---|---|
| pair_offset | 6 (tt, ss, ff at 0 and 70 C) and 30 mismatch samples at tt, each measuring all three pairs | 0.35 s |
| pair_balance | 3 (tt, ss, ff), each measuring all three pairs | 0.37 s |

The spec check of `signoff run` took 21 s on 2 cores, extraction of the three pairs included. The
bench selftests run 30 small ngspice decks of ideal elements inside `make test`.
