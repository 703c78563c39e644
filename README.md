# notch-tiles

notch-tiles is a Tcl layout-primitive library for SkyWater SKY130 and, built from it, a tunable
transconductor for a 1.4 V supply. It is written for the analog platform group's filter and
front-end teams, who place its matched arrays in their own blocks and hang its transconductor
tiles on a shared tuning loop.

A parameter dict in `cells/` describes each instance. The library in `tiles/` validates the
dict, makes or checks the placement pattern, tiles hand-drawn Magic leaf cells from `leaf/`, and
writes four views: the tiled layout (`mag/`), the intended SPICE netlist (`spice/`, written from the
dict by its own code path), the LEF abstract (`lef/`) and GDS (`build/gds/`, never committed).
The views in `mag/`, `spice/` and `lef/` are generated and committed; each names its generator.

## Commands

| command | what it does |
|---|---|
| `make` | builds every view of every cell from source and updates `mag/`, `spice/` and `lef/` |
| `make test` | runs the library's tests, the build and layout tests, the bench selftests and the second-path comparisons |
| `make check` | runs the centroid, dummy and ring checks on the GDS of every cell, each primitive instance on its own |
| `make fuzz SEED=n COUNT=m` | draws m random dicts of every primitive and counts, per primitive, the refusals and the passes and failures of the build, the checks, drc and lvs |
| `make help` | lists the other targets (`leaves`, `build`, `review`, `wirecell`, `signoff`, `clean`) |

`PDK_ROOT` must name the folder that holds `sky130A`. Without it, every target but `make help` and
`make clean` stops on one line before it runs anything, and so does `.ci/run`.

A leaf or a cell that fails stops make with a line that names the script and the error, and the
committed leaf or the views built before stay as they were. The full Magic output of each step is
kept in `build/log/`. Lines of the library that begin with `tiles: note:` are shown on success too.

## Tools

The project needs Magic 8.3, ngspice, netgen, KLayout, Python 3 with KLayout's `klayout` module,
Tcl 8.6 with tcltest and tcllib, GNU make and `signoff`. `.ci/run` installs the Debian packages
(tcl8.6, tcllib, make, git) and the `klayout` module from PyPI where it is missing. The others
come with the machine. The checks run `$PYTHON_EXE` where it is set, else `python3`.

`signoff` is the project's sign-off tool. It judges DRC (Magic and KLayout decks), LVS, extraction,
LEF, the rebuilt views and the specification's rows on the extracted netlists, and it is run by
`make signoff` and by CI as `signoff run signoff/tiles.toml`. Only its last line `SIGNOFF PASS`
means signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`,
which also lists every part of the specification that is not built yet.

Every tool and package that the plan names is served here, so none has been replaced.

## Folders

| folder | contents |
|---|---|
| `leaf/` | leaf cells, each drawn by `leaf/draw/NAME.tcl` (`make leaves`) |
| `tiles/` | the library (`package require tiles`) and `tiles/prim/` with the primitives |
| `cells/` | dicts of the signed-off library instances |
| `design/review/` | ngspice decks of the design review, run on the kit by `make review` |
| `mag/`, `spice/`, `lef/` | generated views |
| `benches/` | ngspice testbenches, and `benches/selftest/` with known-answer circuits |
| `checks/` | the project's own layout checks and `make fuzz` |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `tests/` | tcltest suites, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheets, CI times and the design review record |
