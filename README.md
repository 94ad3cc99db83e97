# swbus

swbus characterises the three-state drivers of shared, segmented and coupled buses with ngspice and writes them as Liberty, for sky130_fd_sc_hd, its sky130_fd_sc_hdll twins and sg13g2_stdcell side by side. Every delay, slew and capacitance in the written Liberty comes from the project's own ngspice runs of the kits' transistor netlists, in batch mode, with generated decks and `.measure`. The method is described in `doc/method.rst` and the review of the design in `doc/design_review.rst`.

## Running it

On a fresh machine with the tools below, from the project's root:

    make          # characterise every cell on the committed grids, write its Liberty under build/lib,
                  # build every bus case under build/bus, time it with OpenSTA, play it back in ngspice,
                  # sweep its neighbours over offset (the correlation study of every sky130hd and sg13g2
                  # case, about 19 CPU hours, and of the sky130hdll sample case), and
                  # set the single-pole crosstalk model and its exact linear circuit against that study
                  # (reports/model.md)
    make test     # install the package with its test extras into .venv and run the tests

`make extract` (`swbus extract KIT` for each kit) extracts every cell's layout with Magic into the committed `netlists/`. `make lib` copies the Liberty from `build/lib` into the committed `lib/`. `swbus bus CASEFILE`, `swbus sta CASEFILE` and `swbus playback CASEFILE` build, time and play back one bus case written as TOML (keys `kit`, `driver`, `segments`, `segment_um`, `layer`, `eta`; `tests/cases/bus/` holds one), `swbus study CASEFILE [--offsets N]` sweeps its neighbours (41 offsets unless N is given), `swbus model CASEFILE` plays the crosstalk model of `doc/crosstalk.rst` back against that sweep, and `make report` (`swbus report`) writes `reports/` with a plot a studied case and edge under `build/report/`; `swbus report model` writes only `reports/model.md` and its histograms. `make grids` repeats the grid search and rewrites `grids/`. `make signoff` runs every sign-off configuration that `make configs` lists.

Every stage runs for one target: a kit, a corner and a netlist view. `--corner` names a corner of the kit description and `--view` a view (`plain`, the kits' schematic netlists, or `extracted`, each cell's layout as Magic extracts it, from `netlists/KIT/CELL.spice`); without them a stage takes the kit's `typical` corner and the plain view, which is what `make` runs. The target gives the stage its device models, supply, temperature and Liberty header (the kit's Liberty of that corner), its netlist and its folders: the plain view at the typical corner keeps the folders named in this file, and any other target writes its bus, playback, study and model files under `KIT/VIEW/CORNER/` and its library as `swbus_KIT_CORNER` (with `_VIEW` after it for a view other than plain). The extracted view is built with its own grids (`grids/KIT/extracted/CORNER/`) and libraries (`lib/KIT/extracted/`), and `make` also characterises every cell in it and builds, times and plays back the cases that its paths bench compares. The kit descriptions list the slow and fast corners of each kit, at which no cell is characterised yet, so a stage asked for one of them stops and names that corner's missing grid or library.

## Required tools

| tool | use |
|---|---|
| Python 3.11 with venv | the package; `make` installs liberty-parser, numpy and matplotlib from PyPI into `.venv` |
| ngspice (45 here) | every simulation, single-threaded, with OSDI for sg13g2 |
| Magic (8.3 here; Debian package `magic`) | extracts each cell's layout from the kit's GDS for the extracted view |
| OpenSTA (`sta`) and Yosys | read the written Liberty inside the sign-off; OpenSTA times every bus case with its SPEF and SDC and reads back the SDF that it wrote; Yosys maps a small bus design to each written library in the tests |
| `signoff` | the project's sign-off; only a run whose last line is `SIGNOFF PASS` is signed off |
| process kits in `$PDK_ROOT` | sky130A (sky130_fd_sc_hd, libs.tech/combined models), sky130_fd_sc_hdll beside it (CDL, GDS, LEF and compressed Liberty) and ihp-sg13g2 (sg13g2_stdcell, ngspice models and OSDI) |

`PDK_ROOT` must be set. The kit descriptions in `kits/` name every kit file they use, starting at `$PDK_ROOT`. The sky130hdll schematic is CDL, which ngspice cannot read as it is; the deck set-up converts it into `build/cdl/sky130hdll/` (`doc/method.rst`, the hdll kit).

## Sign-off

`signoff run signoff/KIT.toml` (sky130hd, sg13g2, sky130hdll) reads the Liberty under `build/lib`, compare it with the kits' own tables and rerun its delays and slews in ngspice. The sign-off does not simulate `three_state_disable` arcs, so each configuration also runs the project's disable bench (`swbus.disable_bench`, one `[[bench]]` over every written three-state cell), and the locked `disable` row holds its worst error to the arc bound. The paths bench (`swbus.paths_bench`) times the bus cases that it compares with OpenSTA and holds each case and kind to 10% of its committed playback record (the victim with its coupling grounded at the kind's factor) under `playback/` in a `[[spec]]` row. `swbus playback KIT --check` plays the sample driver's compared cases back afresh and holds them to their records. The sign-off simulates each latch constraint once at a grid point, so the constraints bench (`swbus.constraint_bench`) reruns setup, hold and pulse width of the launch latch (and recovery, removal and the reset's pulse width of sky130hdll's dlrtp_1) at points off the grid, and a `[[spec]]` row holds its worst error to the arc bound. The planted faults that exchange enable and disable on one arc, and that read the SPEF at coupling factor 1 in the opposite-switching OpenSTA session, are `[[fault]]` entries of each plain configuration. Each configuration includes its locked limits file.

`signoff run signoff/KIT-extracted.toml` signs off the extracted view of a kit in the same way, on the extracted netlists, and holds its kit median against the kit's own tables to 10% (the plain view's to 25%). Whether a kit misses is decided on the reference check over every characterised cell, including those left out of the library for their own misses, and `swbus report` gives that median beside the written library's. A kit whose extracted median misses is left out: its extracted library stays under `build/lib` and is not copied to `lib/`, its configuration is run with `--only reference` to measure the median, and `signoff/pending` holds `swbus:extracted:KIT` with the median and its cause.

What is not met or not built yet is listed in `signoff/pending`, and a run that ends in `SIGNOFF OPEN` still has those rows to close. The sg13g2 configuration stays open on a `tool:` row: the sign-off starts its enable decks from an operating point in which the output floats, which the sg13g2 pull-up stack remembers through the edge, and `tests/test_enable_history.py` stands in for those items.

`.ci/run` is the CI job. It runs the tests on two workers (pytest-xdist), extracts every cell with Magic and holds the netlists to the committed ones, and characterises each kit's `ci_sample` afresh on the committed grids (the driver and the receiver, with the latch from its committed cell file) and the sample driver in the extracted view. It merges them with the committed cell files of the other cells, builds and times the bus cases of each `ci_sample` driver and the N = 3 and 4 cases of every written driver, replays the sample driver's compared cases against their records with `swbus playback KIT --check`, runs the study of sky130hd's sample driver's case at N = 4 with 9 offsets and the crosstalk model against it, runs the sign-off of each configuration that is signed off and prints `signoff/pending`.

## Layout

| path | contents |
|---|---|
| `swbus/` | the package: `kit.py`, `target.py` (kit, corner and view of a run), `header.py` and `kitlib.py` (Liberty read once a file), `spice.py`, `jobs.py`, `table.py`, `grid.py`; characterisation in `arcs.py` (arcs from a cell's function), `bench.py` (the decks), `refine.py` (the grid and its refinement), `constraint.py` (latch constraints), `axes.py` (axis ends sized from the bus cases) and `characterise.py` (the orchestration); `extract.py` (Magic's netlists), `liberty.py`, `bus.py`, `sta.py`, `playback.py`, `study.py`, `model.py`, `report.py`, `techmap.py`, `cli.py` and the sign-off benches; `tests/test_target.py` fails on any import circle |
| `decks/` | SPICE deck templates |
| `magic/` | Magic's extraction script |
| `netlists/` | extracted netlists of every cell, generated by `make extract` |
| `playback/` | playback records of the cases that the paths bench compares, written by `swbus playback` |
| `benches/` | disable and constraints bench records of the cells outside `ci_sample`, written with `SWBUS_BENCH_RECORDS=write` |
| `sta/` | Yosys mapping script and OpenSTA Tcl of the bus paths |
| `kits/` | kit descriptions |
| `grids/` | refined table axes, generated by `make grids` |
| `lib/` | committed Liberty, generated by `make` and copied by `make lib` |
| `signoff/` | sign-off configurations, locked limits and `pending` |
| `doc/` | method, crosstalk model and design review |
| `tests/` | tests, with `cases/` (inputs written here), `fixtures/` (files taken from elsewhere) and `faults/` (planted bugs) |
