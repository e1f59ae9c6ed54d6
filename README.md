# Heskew

Heskew is a statistical stage-delay calculator for sky130_fd_sc_hd paths at reduced supply. It characterises six kit cells with ngspice at 1.8, 1.2 and 0.9 V, writes nominal NLDM tables and per-arc Monte Carlo moments, and propagates mean, sigma and skewness along a path. Its users are open-PDK maintainers who want to know where the Gaussian on-chip variation assumption stops holding on the open kit.

```sh
pip install -e '.[test]' && heskew characterize
make check
```

The first line installs the package and characterises the default set (inv_8 and nand3_2 at tt_025C_1v80, tt_025C_1v20 and tt_025C_0v90) into `build/`, ending with `build/lib/heskew__CORNER.lib`. The second runs the unit tests, checks the pending list, characterises again, holds OpenSTA on the fresh Liberty to the transistor-level probe paths and runs the sign-off.

Every deck drives its input with one driver waveform, `decks/driver.toml`, scaled so that its 20 to 80% time is the table slew, and `signoff/heskew.toml` gives signoff the same points. Pin capacitance is the input charge up to the output's 50% crossing over the input's travel by then, at the middle of the grid. `doc/method.rst` gives the studies behind both.

## What it needs

| Tool | Used for |
|---|---|
| sky130A under `$PDK_ROOT` | device models (`libs.tech/combined`), cell netlists, LEF areas, the header of the tt Liberty file |
| ngspice 45 with libngspice | every simulation, through ctypes |
| Python 3.11 | the package, with numpy, scipy, pandas, matplotlib and liberty-parser |
| OpenSTA (`sta`) | the probe path comparison |
| `signoff` | the project's sign-off; it reads the Liberty files with OpenSTA and Yosys and simulates them again |

The sign-off command `signoff run signoff/heskew.toml` ends with one verdict line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on `signoff/pending`, the list of open items, which also names every part of the design not yet built.

## Commands

| Command | Does |
|---|---|
| `heskew characterize [--cells ...] [--corners ...]` | nominal delay, slew and pin capacitance, then the Liberty files |
| `heskew liberty` | the Liberty files again from `build/nominal/` |
| `heskew paths [--liberty FOLDER] [--shape FILE\|ramp]` | OpenSTA against the transistor-level probe paths of `tests/cases/paths/` at every corner; fails past 10% |
| `python -m heskew.study waveform\|choose\|capacitance` | the driver waveform and pin capacitance studies, into `build/study/` |
| `make check` | unit tests, the pending-list gate check, characterisation, probe paths and sign-off |
| `make liberty`, then copy `build/lib/*.lib` to `lib/` | refreshes the committed samples that sign-off holds the build to |

`--models full` runs the decks on the whole library section instead of the run-time model subset. `--workers N` caps the pool, which is otherwise sized by cores and free memory.

An accuracy gate never stands on the pending list. `make gates` fails when a row names one, either signoff's kit median (`heskew:reference`) or one of our own gates (`heskew-gate:...`, such as `heskew-gate:path-opensta` for the probe paths).

## Arcs that miss

An arc state whose model misses is left out of the written library and listed on `signoff/pending` by name, with its measured error, as `heskew-arc:CELL/CORNER/ARC` followed by the reason, for example `heskew-arc:nand3_2/tt_025C_0v90/A-Y-B1C1`. `heskew liberty` leaves every listed state out. `heskew characterize` fails when its own run leaves a state out that the list does not name.

## Layout

| Path | Holds |
|---|---|
| `heskew/` | the Python package |
| `decks/` | SPICE deck templates and the driver waveform |
| `sta/` | Tcl for OpenSTA |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `lib/` | committed Liberty samples, written by `heskew liberty` |
| `tests/` | pytest tests, with `tests/cases/` for inputs we write (the probe paths in `tests/cases/paths/`) and `tests/fixtures/` for files from elsewhere |
| `doc/` | method and design review |
| `doc/probes/` | short probe scripts whose figures the documents cite |
| `build/` | everything generated, ignored by git |
