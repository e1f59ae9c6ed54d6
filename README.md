# Heskew

Heskew is a statistical stage-delay calculator for sky130_fd_sc_hd paths at reduced supply. It characterises six kit cells (a21oi_1, mux2i_1, fa_1, nand3_2, xnor2_1 and inv_8), and nand2_1 and buf_1 that Yosys needs for mapping, with ngspice at 1.8, 1.2 and 0.9 V, writes nominal NLDM tables and per-arc Monte Carlo moments, and propagates mean, sigma and skewness along a path. Its users are open-PDK maintainers who want to know where the Gaussian on-chip variation assumption stops holding on the open kit.

```sh
pip install -e '.[test]'
make check
```

The first line installs the package. The second is the project's test command, which `.ci/run` calls. It runs the unit tests and checks the pending list. It applies the Monte Carlo gates to the committed moments and runs a fixed set of committed Monte Carlo decks again. It holds the committed figures of the stage sigma study against the coupled pair to 10% and runs the first blocks of one pair point again. Then it characterises a fixed sample of arc states afresh on the committed grids and writes `build/lib/heskew__CORNER.lib` for tt_025C_1v80, tt_025C_1v20 and tt_025C_0v90 from those tables, the committed ones and the committed moments. It holds OpenSTA's skew_normal arrival on a two-stage path of each file to a hand calculation from the moments file, maps a small adder onto each file with Yosys, holds OpenSTA on the fresh Liberty to the transistor-level probe paths, and runs the sign-off.

The full characterisation, `heskew characterize` (or `make characterize-full`), sizes and refines every grid of all eight cells. It took 16.9 minutes on eight cores from an empty cache, too long for CI, so its grids are committed in `lib/grids.toml` and its Liberty files in `lib/`. Every later run simulates exactly those grids, and the decks of the sample are the very decks of the full run, so `make check` writes the committed files again byte for byte.

Monte Carlo tables come from 200 mismatch samples at every grid slew and five loads of each arc state, on the kit's `tt_mm` section, with each sample's deck seeded by a fixed function of cell, corner, point and sample. `heskew montecarlo` writes the moments of every point, fits of the sigma, skewness and mean-shift of delay and of output slew, and 4,000-sample held-out points, into `moments/`, and resumes from the states and points that folder holds. The delay figures are fitted over ln slew and ln load, and the output slew's over the ratio of input slew to nominal output slew and ln load, where its sigma's valley lies still. The correlation of delay and slew and the co-skewness figures stand raw at every grid slew, which is a Monte Carlo slew, with a load model between the Monte Carlo loads. A held-out point between loads holds the delay and slew figures there. The arc states that have tables are those that `make montecarlo` counts, and the others stand on `signoff/pending`. Every timing group whose state has fitted delay figures carries the LVF groups `ocv_mean_shift`, `ocv_std_dev` and `ocv_skewness` of its delay tables, and every timing group with tables carries those of its transition tables. Liberty's mean-shift is the mean less the nominal, while the moments file keeps the lead document's nominal less the mean. `doc/method.rst` gives the method and its figures.

The nominal decks drive their input with one driver waveform, `decks/driver.toml`, scaled so that its 20 to 80% time is the table slew, and `signoff/heskew.toml` gives signoff the same points. So do the Monte Carlo decks at 1.8 and 1.2 V, and at 0.9 V those below the active driver's floor and those of the falling outputs of inv_8, mux2i_1 and nand3_2. The other 0.9 V Monte Carlo tables, and so their LVF groups, are taken above the floor behind a quiet buf_1 sized so that the pin's 20 to 80% time is the table slew, with the delay timed from buf_1's input and the nominal pin delay added back, as the section on stage sigma under real input edges of the characterisation method says. Pin capacitance is the input charge up to the output's 50% crossing over the input's travel by then, at the middle of the grid. `doc/method.rst` gives the studies behind both.

## What it needs

| Tool | Used for |
|---|---|
| Yosys | the mapping check, with `abc -liberty` and a SAT proof |
| sky130A under `$PDK_ROOT` | device models (`libs.tech/combined`), cell netlists, LEF areas, the header of the tt Liberty file |
| ngspice 45 with libngspice | every simulation, through ctypes |
| Python 3.11 | the package, with numpy, scipy, pandas, matplotlib and liberty-parser |
| OpenSTA (`sta`) | the probe path comparison and the skew_normal check of the LVF groups |
| `signoff` | the project's sign-off; it reads the Liberty files with OpenSTA and Yosys and simulates them again |

The sign-off command `signoff run signoff/heskew.toml` ends with one verdict line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, the list of open items, which also names every part of the design not yet built.

## Commands

| Command | Does |
|---|---|
| `heskew characterize [--cells ...] [--corners ...]` | nominal delay, slew and pin capacitance with sizing and refinement, then the Liberty files and `build/grids.toml` |
| `heskew characterize --grids lib/grids.toml [--sample decks/sample.toml]` | the same on the committed grids, for every arc state or for the sample, with the other states read from `lib/` (`--committed`) |
| `heskew liberty [--committed lib]` | the Liberty files again from `build/nominal/`, or from the nominal tables of the committed files, with the LVF groups of `moments/` |
| `heskew montecarlo --run NAME [--cells ...] [--corners ...] [--held-out-only]` (`make montecarlo-full RUN=NAME`) | Monte Carlo samples of every arc state that `moments/` lacks, then the moments, fits and held-out files there; with `--held-out-only` the held-out runs of finished states alone |
| `heskew montecarlo-rederive [--corners ...]` | every committed state's raw rows again from its samples, running its decks again where `build/` lacks them, each committed figure required to come back the same |
| `heskew montecarlo-refit [--corners ...]` | every corner's moments and fits files again from their committed raw rows, with the current forms and the listings of `signoff/pending` |
| `heskew montecarlo-check` (`make montecarlo`) | every arc state with finished tables or listed, the committed covariances of the raw figures against their points, the form study, the residual and held-out gates on the committed moments, and the committed inv_8 decks at 0.9 V again |
| `heskew montecarlo-samples ...` | raw samples of one Monte Carlo point as CSV, which made `tests/cases/montecarlo/` |
| `python -m heskew.engine_study` | engine settings against a `reltol=1e-5` reference on every cell at both ends of its grid |
| `heskew pocv [--expected]` (`make pocv`) | OpenSTA in `sta_pocv_mode skew_normal` on the two-stage path of `sta/pocv_path.path` at every corner, against a hand calculation from the moments file and the expected reports in `sta/`; `--expected` writes those reports |
| `heskew paths [--liberty FOLDER] [--shape FILE\|ramp]` | OpenSTA against the transistor-level probe paths of `tests/cases/paths/` at every corner; fails past 10% |
| `python -m heskew.study waveform\|choose\|capacitance` | the driver waveform and pin capacitance studies, into `build/study/` |
| `python -m heskew.slew_study` | the worst slew points of the committed fits again with the same seeds at reltol=1e-5, into `moments/slew_study.csv` |
| `python -m heskew.study sigma --run NAME` | the first stage sigma study against a replayed real edge, whose figures of run 2026-12-20-d stay in `moments/pairs.csv` |
| `python -m heskew.coupled --run NAME` (`make pairs-full RUN=NAME`) | the stage sigma study against the coupled pair, 48 pairs at four points each at every corner, a driver cell at a time, into `moments/coupled.csv` and `build/coupled/` |
| `python -m heskew.coupled --floors` | the active driver's fastest edge at each receiver pin, into `moments/floors.csv` |
| `python -m heskew.coupled --listing` and `--tables` | the pending rows of the committed misses, and the fitted table sigma against the coupled pair's |
| `python -m heskew.active --run NAME --corner C --cell CELL [--model M] [--edges E] [--states ...] [--held-out ...] [--no-tables]` | a cell's Monte Carlo tables on the active driver above its floor, with the joins into `moments/joins.csv` and the held-out points above the floor again; `--held-out` names the points to run again and `--no-tables` runs only those; a state without finished rows runs its waveform rows below the floor as well |
| `python -m heskew.active ... --model strong --joins-only [--lightest]` | the joins alone at the first Monte Carlo slews above the model's committed floors, into `moments/joins__MODEL.csv` for a model other than buf_1's |
| `python -m heskew.coupled --floors --model strong` | the stronger quiet cell's floors at every receiver pin, into `moments/floors__strong.csv` |
| `heskew pairs-check` (`make pairs`) | each point's sigma ratio of the tables' driver model within 10% of the coupled pair or its receiver state listed, and the first blocks of one pair point again |
| `python -m heskew.mapping [LIB ...]` (`make mapping`) | maps `tests/cases/mapping/adder.v` onto each Liberty file with `abc -liberty` and proves it equal to the RTL |
| `make check` | unit tests, the pending-list gate check, the Monte Carlo gates and reruns, the stage sigma pairs and their rerun, the sampled characterisation, the skew_normal path, mapping, probe paths and sign-off |
| `make characterize-full`, then copy `build/lib/*.lib` to `lib/` and `build/grids.toml` to `lib/grids.toml` | refreshes the committed grids and Liberty files that sign-off holds the build to |
| `make characterize`, then copy `build/lib/*.lib` to `lib/` | refreshes the LVF groups of the committed Liberty files after a Monte Carlo run |

`--models full` runs the decks on the whole library section instead of the run-time model subset. `--workers N` caps the pool, which is otherwise sized by cores and free memory.

An accuracy gate never stands on the pending list. `make gates` fails when a row names one, either signoff's kit median (`heskew:reference`, or `heskew-VARIANT:reference` for a variant) or one of our own gates (`heskew-gate:...`, such as `heskew-gate:path-opensta` for the probe paths and `heskew-gate:held-out` for the held-out points).

## Arcs that miss

An arc state whose model misses is left out of the written library and listed on `signoff/pending` by name, with its measured error, as `heskew-arc:CELL/CORNER/ARC` followed by the reason, for example `heskew-arc:nand3_2/tt_025C_0v90/A-Y-B1C1`. `heskew liberty` leaves every listed state out. `heskew characterize` fails when its own run leaves a state out that the list does not name. A pin whose every state misses keeps its capacitance and loses its arcs. A cell that can't be characterised at a corner at all is left out of that corner's file, and the run fails unless the list names it as `heskew:liberty:CELL/CORNER/present`.

An arc state without finished Monte Carlo tables at a corner stands on the list as `heskew-tables:CELL/CORNER/ARC`, where `*` names every corner or every arc, and `make montecarlo` fails on an unfinished state that the list does not name and on a row that names a finished one.

A Monte Carlo arc state whose delay or slew fits miss their residual limit stands on the list as `heskew-fit:CELL/CORNER/ARC` with the statistics that missed. The moments file leaves out the fitted figures of the quantity that missed and keeps the other's, and `make montecarlo` fails on a miss that the list does not name and on a listed state whose fits all pass. A cell whose held-out points miss at a corner stands on the list as `heskew-fit:CELL/CORNER/*` with its measured error, and the moments file leaves out all its fitted figures there. `heskew montecarlo` writes the files from the list, so it runs again after a row is added.

A point of the stage sigma study where the tables' driver model misses the coupled pair's sigma by more than 10% is a miss of the receiver state's sigma at that corner and output edge over the slew interval of the receiver's grid that holds the point. It stands on the list as `heskew-stage:CORNER:CELL/STATE/EDGE/INTERVAL` with its measured ratios, where EDGE is the receiver's output edge and INTERVAL the index of the interval's first slew, or `below` or `above` the grid. The written Liberty leaves out that state's delay LVF groups of that output edge at that corner, the mean-shift with the sigma and skewness since a table's groups stand together, and the calculator will refuse a stage in the interval. `make pairs` fails on a miss that the list does not name and on a listed state where no point misses. A corner whose study is not finished stands as `heskew-study:CORNER`, and the gate then takes the points it holds.

## Layout

| Path | Holds |
|---|---|
| `heskew/` | the Python package |
| `decks/` | SPICE deck templates, the driver waveform and the CI sample of arc states |
| `sta/` | Tcl for OpenSTA, and the two-stage skew_normal path with its Verilog, SDC and expected reports |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `lib/` | committed Liberty files and grids, written by the full characterisation |
| `moments/` | committed moments, fits, the bootstrap covariance of the raw figures, held-out points and rerun figures, written by `heskew montecarlo` with the run's name, the first stage sigma study's figures, written by `python -m heskew.study sigma`, and the study against the coupled pair with the active driver's floors, written by `python -m heskew.coupled` |
| `tests/` | pytest tests, with `tests/cases/` for inputs we write (the probe paths in `tests/cases/paths/`, the mapping design and a small hand-written library in `tests/cases/mapping/`, and the raw samples of one Monte Carlo point in `tests/cases/montecarlo/`) and `tests/fixtures/` for files from elsewhere |
| `doc/` | method and design review |
| `doc/probes/` | short probe scripts whose figures the documents cite |
| `doc/runs/` | one short page a run, with what it ran, its cost and its figures |
| `build/` | everything generated, ignored by git |
