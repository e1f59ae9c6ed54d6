import argparse
import csv
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import arcs as arcs_module, campaign, engine_study, fits, flow, kit as kit_module, moments, montecarlo, statistics, tables

CORNERS = ("tt_025C_1v80", "tt_025C_1v20", "tt_025C_0v90")
WORST = 3
FIGURES = ("sigma", "mean_shift")

# The slew forms of runs 2026-12-20-b and 2026-12-20-e, whose misses the study looks into
FORMS = {"sigma": "quadrature-power-tilt", "mean_shift": "quadratic"}
REFERENCE = engine_study.SETTINGS[engine_study.REFERENCE]

COLUMNS = ("corner", "cell", "state", "edge", "input_slew", "load", "figure", "standardised_residual", "samples",
           "committed_sigma_slew", "reference_sigma_slew", "error_sigma_slew",
           "committed_mean_shift_slew", "reference_mean_shift_slew", "error_mean_slew",
           "paired_spread_slew", "committed_nominal_slew", "reference_nominal_slew", "core_seconds")
GENERATOR = "python -m heskew.slew_study (heskew/slew_study.py)"


class SlewStudyError(ValueError):
    pass


# Worst points

def residuals(corner, rows, cells):
    """Standardised residual of every slew sigma and mean-shift point of every committed state, under the slew forms."""
    found = []
    for cell in cells:
        mine = [row for row in rows if row["cell"] == cell and row.get("samples")]
        for state in sorted({row["state"] for row in mine}):
            for edge in tables.EDGES:
                simulated = [row for row in mine if row["state"] == state and row["edge"] == edge]
                for figure in FIGURES:
                    data = tables.dataset(f"{cell} {state} {edge} slew {figure}", "slew", figure, simulated)

                    # The earlier runs fitted the slew sigma in seconds, where tables.dataset now gives shares
                    if figure == "sigma":
                        data = fits.Dataset(data.name, figure, data.slews, data.loads, data.values * data.nominals,
                                            data.errors * data.nominals)
                    fit = tables.form_named(figure, FORMS[figure]).fit(data)
                    scaled = (fit.fitted - data.values) / data.errors
                    for slew, load, value in zip(data.slews, data.loads, scaled):
                        found.append(dict(corner=corner, cell=cell, state=state, edge=edge, input_slew=float(slew),
                                          load=float(load), figure=figure, standardised_residual=float(value)))
    return found


def worst_points(found, count=WORST):
    """The points of largest standardised residual, one entry a point, sigma before mean-shift."""
    chosen, seen = [], set()
    for figure in FIGURES:
        taken = 0
        for entry in sorted((entry for entry in found if entry["figure"] == figure),
                            key=lambda entry: (-abs(entry["standardised_residual"]), entry["cell"], entry["state"],
                                               entry["edge"], entry["input_slew"], entry["load"])):
            key = (entry["cell"], entry["state"], entry["input_slew"], entry["load"])
            if key in seen:
                continue
            seen.add(key)
            chosen.append(entry)
            taken += 1
            if taken == count:
                break
    return chosen


# Reruns with the same seeds and windows

def committed_blocks(cell, corner, state_tables, slew, load, settles, size):
    """The final blocks of one committed point, so that each sample keeps its draw. The time step comes from the first
    window, as in the run, and a rerun block moves only its window."""
    window = montecarlo.nominal_window(state_tables, slew, load)
    found = []
    for block in montecarlo.blocks(cell, corner, state_tables.state, slew, load, window, montecarlo.SAMPLES, size=size):
        match = [settle for first, settle in settles if first == block.first]
        if len(match) != 1:
            raise SlewStudyError(f"{cell} {state_tables.state.key} at {slew:.4g} s, {load:.4g} F has no window for block "
                                 f"{block.first}")
        found.append(replace(block, settle=match[0]))
    return found


def rerun_point(present, engine, build, cell, corner, state_tables, slew, load, grid):
    state = state_tables.state

    # The run's own samples, from the build folder or its cache
    points, _ = campaign.state_samples(present, Path(build), cell, state_tables, grid)
    key = (state.key, slew, load)
    if key not in points:
        raise SlewStudyError(f"{cell} {state.key} has no samples at {slew:.4g} s, {load:.4g} F")
    entry = points[key]
    block_list = committed_blocks(cell, corner, state_tables, slew, load, entry.settles, montecarlo.block_size(engine, cell))
    spent = engine.core_seconds
    results = engine.run([engine.deck(block) for block in block_list])
    records = [record for block, result in zip(block_list, results) for record in montecarlo.block_records(block, result)]
    if any(not record.complete() for record in records):
        raise SlewStudyError(f"{cell} {state.key} at {slew:.4g} s has a sample without a crossing at the reference settings")
    (nominal,) = engine.run([engine.deck(block_list[0], mismatch=False)])
    reference_nominal = montecarlo.block_records(block_list[0], nominal)[0]
    return entry, records, reference_nominal, engine.core_seconds - spent


def compare(point, entry, records, reference_nominal, seconds, row):
    edge = point["edge"]
    committed = np.array(entry.slews[edge])
    fresh = np.array([record.slew[edge] for record in records])
    if len(committed) != len(fresh):
        raise SlewStudyError(f"{len(fresh)} samples again against {len(committed)} committed")
    old = statistics.point_moments(entry.delays[edge], committed, entry.nominal.delay[edge], entry.nominal.slew[edge])
    if abs(moments.rounded(old.slew.sigma) - row["sigma_slew"]) > 1e-8 * row["sigma_slew"]:
        raise SlewStudyError(f"{point['cell']} {point['state']} {edge}: the samples give slew sigma {old.slew.sigma:.6g} s "
                             f"where the moments file has {row['sigma_slew']:.6g} s")
    new = statistics.point_moments([record.delay[edge] for record in records], fresh, reference_nominal.delay[edge],
                                   reference_nominal.slew[edge])
    return dict(point, samples=len(fresh),
                committed_sigma_slew=old.slew.sigma, reference_sigma_slew=new.slew.sigma, error_sigma_slew=old.slew.sigma_error,
                committed_mean_shift_slew=old.slew.mean_shift, reference_mean_shift_slew=new.slew.mean_shift,
                error_mean_slew=old.slew.mean_error, paired_spread_slew=float(np.std(fresh - committed, ddof=1)),
                committed_nominal_slew=entry.nominal.slew[edge], reference_nominal_slew=reference_nominal.slew[edge],
                core_seconds=seconds)


def run(kit, corners, cells, grids, committed, folder, build, workers=None, count=WORST, report=print):
    found = []
    for corner_name in corners:
        rows = moments.rows_of(moments.read(moments.path_for(folder, corner_name)))
        chosen = worst_points(residuals(corner_name, rows, cells), count)
        corner = kit_module.corner(corner_name)
        present, engine = (montecarlo.Engine.for_corner(kit, corner, Path(build) / "models", options=options, workers=workers,
                                                        run_root=Path(build) / "run", cache_root=Path(build) / "cache")
                           for options in (montecarlo.OPTIONS, REFERENCE))
        for point in chosen:
            cell = kit.cell_name(point["cell"])
            grid = grids[corner_name, point["cell"]]
            result = flow.committed_result(Path(committed) / f"heskew__{corner_name}.lib", cell, corner_name, grid)
            entry, records, nominal, seconds = rerun_point(present, engine, build, cell, corner_name,
                                                           result.tables[point["state"]], point["input_slew"], point["load"],
                                                           grid)
            (committed_row,) = [row for row in rows if all(row[name] == point[name] for name in
                                                           ("cell", "state", "edge", "input_slew", "load"))]
            row = compare(point, entry, records, nominal, seconds, committed_row)
            report(f"{corner_name} {point['cell']} {point['state']} {point['edge']} {point['input_slew'] * 1e12:.1f} ps "
                   f"{point['load'] * 1e15:.2f} fF ({point['figure']} {point['standardised_residual']:+.1f}): sigma "
                   f"{row['committed_sigma_slew'] * 1e12:.4f} against {row['reference_sigma_slew'] * 1e12:.4f} ps, "
                   f"mean-shift {row['committed_mean_shift_slew'] * 1e12:.4f} against "
                   f"{row['reference_mean_shift_slew'] * 1e12:.4f} ps, paired spread {row['paired_spread_slew'] * 1e12:.4f} ps",
                   flush=True)
            found.append(row)
    return found


def write(path, found):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# {GENERATOR}. The worst slew points again with the same seeds and windows at reltol=1e-5. "
                     "Times in seconds, loads in farads.\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in found:
            writer.writerow({name: (f"{value:.6g}" if isinstance(value, float) else value) for name, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m heskew.slew_study")
    parser.add_argument("--build", default="build")
    parser.add_argument("--grids", default="lib/grids.toml")
    parser.add_argument("--committed", default="lib")
    parser.add_argument("--moments", default="moments")
    parser.add_argument("--cells", nargs="*")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--count", type=int, default=WORST)
    parser.add_argument("--workers", type=int)
    parser.add_argument("--output", default="moments/slew_study.csv")
    arguments = parser.parse_args(argv)
    kit = kit_module.find()
    cells = arguments.cells or ["inv_8", "nand3_2", "a21oi_1", "xnor2_1", "mux2i_1"]
    found = run(kit, arguments.corners, [arcs_module.short_name(kit.cell_name(cell)) for cell in cells],
                flow.read_grids(arguments.grids), arguments.committed, arguments.moments, arguments.build, arguments.workers,
                arguments.count)
    write(arguments.output, found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
