import math
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import arcs as arcs_module, flow, kit as kit_module, moments, montecarlo
from .montecarlo import EDGES, MonteCarloError

# Decks that CI runs again
RERUN = (("sky130_fd_sc_hd__inv_8", "tt_025C_0v90"),)
RERUN_FIGURES = ("mean_delay", "sigma_delay", "mean_slew", "sigma_slew")

# Allowance, 1% or 0.5 ps
RERUN_SHARE = 0.01
RERUN_SECONDS = 0.5e-12

# Committed table
RERUN_COLUMNS = ("cell", "state", "edge", "input_slew", "load", "samples", "settle", "run") + RERUN_FIGURES
RERUN_GENERATOR = "heskew montecarlo, decks that CI runs again (heskew/rerun.py)"
RERUN_NUMBERS = ("input_slew", "load", "samples", "settle") + RERUN_FIGURES


# Figures of first blocks

def block_figures(delays, slews):
    delays, slews = np.asarray(delays, float), np.asarray(slews, float)
    return {"mean_delay": float(delays.mean()), "sigma_delay": float(delays.std(ddof=1)),
            "mean_slew": float(slews.mean()), "sigma_slew": float(slews.std(ddof=1))}


def rerun_rows(cell, points, run):
    """Figures of the first block of every point, whose final decks CI runs again."""
    rows = []
    for entry in points.values():
        first = [settle for start, settle in entry.settles if start == 0]
        if len(first) != 1:
            raise MonteCarloError(f"{cell} {entry.state.key} at {entry.slew:.4g} s has no window for its first block")
        count = min(montecarlo.BLOCK, entry.count)
        for edge in EDGES:
            rows.append(dict(cell=arcs_module.short_name(cell), state=entry.state.key, edge=edge, input_slew=entry.slew,
                             load=entry.load, samples=count, settle=first[0], run=run,
                             **block_figures(entry.delays[edge][:count], entry.slews[edge][:count])))
    return rows


# Comparison

def describe(key):
    state, slew, load, edge = key
    return f"{state} at {slew * 1e9:.4g} ns, {load * 1e15:.4g} fF, {edge}"


def rerun_departure(fresh, committed):
    """Largest departure of rerun figures from committed ones, as a share of the allowance of 1% or 0.5 ps, with the figure
    that gave it. A figure missing on either side is an error."""
    worst = (0.0, "")
    for key, figures in committed.items():
        if key not in fresh:
            raise MonteCarloError(f"the rerun has no figures for {key}")
        for name in RERUN_FIGURES:
            expected, found = figures[name], fresh[key][name]
            if not (math.isfinite(expected) and math.isfinite(found)):
                raise MonteCarloError(f"{key} {name} is not a number")
            share = abs(found - expected) / max(RERUN_SHARE * abs(expected), RERUN_SECONDS)
            if share > worst[0] or not worst[1]:
                worst = (share, f"{describe(key)} {name} {expected * 1e12:.3f} ps against {found * 1e12:.3f} ps")
    extra = set(fresh) - set(committed)
    if extra:
        raise MonteCarloError(f"the rerun has figures that were not committed: {sorted(extra)}")
    return worst


# The committed decks again

def rerun_check(kit, folder, grids, committed, build, workers=None, report=print):
    """The committed first blocks run again unchanged. Returns the largest departure as a share of the allowance."""
    build, worst = Path(build), (0.0, "")
    for cell, corner_name in RERUN:
        short = arcs_module.short_name(cell)
        rows = moments.read_table(Path(folder) / f"rerun__{corner_name}.csv", RERUN_GENERATOR, RERUN_COLUMNS, RERUN_NUMBERS)
        grid = grids[corner_name, short]
        result = flow.committed_result(Path(committed) / f"heskew__{corner_name}.lib", cell, corner_name, grid)
        corner = kit_module.corner(corner_name)
        engine = montecarlo.Engine.for_corner(kit, corner, build / "models", workers=workers, run_root=build / "run",
                                              cache_root=build / "cache")
        chosen, committed_figures = {}, {}
        for row in rows:
            if row["cell"] != short:
                raise MonteCarloError(f"rerun row of {row['cell']} in the file of {short}")
            tables = result.tables[row["state"]]
            key = (row["state"], row["input_slew"], row["load"])
            if key not in chosen:
                first = montecarlo.blocks(cell, corner_name, tables.state, row["input_slew"], row["load"],
                                          montecarlo.nominal_window(tables, row["input_slew"], row["load"]),
                                          int(row["samples"]))[0]
                chosen[key] = replace(first, settle=row["settle"])
            committed_figures[(*key, row["edge"])] = {name: row[name] for name in RERUN_FIGURES}
        block_list = list(chosen.values())
        results = engine.run([engine.deck(block) for block in block_list])
        fresh = {}
        for key, block, result_of in zip(chosen, block_list, results):
            records = montecarlo.block_records(block, result_of)
            if any(not record.complete() for record in records):
                raise MonteCarloError(f"rerun of {short} {block.part} has a sample without a crossing")
            for edge in EDGES:
                fresh[(*key, edge)] = block_figures([record.delay[edge] for record in records],
                                                    [record.slew[edge] for record in records])
        share, where = rerun_departure(fresh, committed_figures)
        report(f"{short} {corner_name}: {len(block_list)} decks of {block_list[0].count} samples again, largest departure "
               f"{share:.3f} of the 1% or 0.5 ps allowance ({where})", flush=True)
        worst = max(worst, (share, where))
    return worst
