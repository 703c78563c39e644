# CI time

We measured `.ci/run` on a fresh clone of commit 715fc1d with an empty HOME, pinned to two cores
with `taskset -c 0,1` on the development machine. The whole run took 40 s, against the budget of
60 minutes on a 2-core machine.

| step | what it runs | time on 2 cores |
|---|---|---|
| packages | apt-get update and install of tcl8.6, make and git | 3 s |
| leaves | `make leaves`, six leaves redrawn and compared with leaf/ | 8 s |
| build | `make build`, four cells through Magic | 3 s |
| test | `make test`, 182 tests and bench selftests | 10 s |
| wirecell | `make wirecell` on ring_box | 0 s |
| signoff-tiles | `signoff run signoff/tiles.toml` | 15 s |

## Simulation runs

| bench | runs | time at tt |
|---|---|---|
| pair_offset | 6 (tt, ss, ff at 0 and 70 C) and 30 mismatch samples at tt | the whole spec check took 14 s on 2 cores |

The bench selftest runs 16 small ngspice decks of ideal elements inside `make test`.
