import argparse
import csv
import sys
import time
from pathlib import Path

from . import arcs as arcs_module, flow, kit as kit_module, montecarlo

CORNERS = ("tt_025C_0v90", "tt_025C_1v80")
SAMPLES = 4
REFERENCE = "reltol-1e-5"

# Candidate settings, from the present options to the ngspice defaults
SETTINGS = {
    REFERENCE: ".options klu method=gear reltol=1e-5 chgtol=1e-16 trtol=0.15",
    "present": ".options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15",
    "gear-trtol-0.4": ".options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.4",
    "gear-trtol-1": ".options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=1",
    "gear-trtol-7": ".options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=7",
    "trap-klu": ".options klu",
    "defaults": "* ngspice defaults",
}

# The study's rule, against the reference
RULE_SHARE = 0.01
RULE_SECONDS = 0.1e-12


def ends(grid):
    slews, loads = grid
    return [(slews[0], loads[0]), (slews[-1], loads[-1])]


def study_blocks(cells, corner, grids, committed):
    found = []
    for cell in cells:
        short = arcs_module.short_name(cell)
        result = flow.committed_result(Path(committed) / f"heskew__{corner}.lib", cell, corner, grids[corner, short])
        for key, tables in result.tables.items():
            for slew, load in ends(grids[corner, short]):
                window = montecarlo.nominal_window(tables, slew, load)
                found += montecarlo.blocks(cell, corner, tables.state, slew, load, window, SAMPLES, "engine study", SAMPLES)
    return found


def allowance(value, reference):
    return abs(value - reference) / max(RULE_SHARE * abs(reference), RULE_SECONDS)


def compare(block, records, reference):
    """Largest share of the rule over every sample, edge and figure, with the figure that gave it."""
    worst = (0.0, "")
    for dut, (record, truth) in enumerate(zip(records, reference)):
        for kind in ("delay", "slew"):
            for edge in montecarlo.EDGES:
                value, expected = getattr(record, kind)[edge], getattr(truth, kind)[edge]
                if value is None or expected is None:
                    raise montecarlo.MonteCarloError(f"{block.cell} {block.part} sample {dut} {kind} {edge} has no crossing")
                share = allowance(value, expected)
                if share > worst[0]:
                    worst = (share, f"{arcs_module.short_name(block.cell)} {block.state.key} {kind} {edge} "
                                    f"{expected * 1e12:.2f} ps became {value * 1e12:.2f} ps")
    return worst


def run(kit, cells, corners, grids, committed, build, workers=None):
    rows = []
    for corner_name in corners:
        corner = kit_module.corner(corner_name)
        block_list = study_blocks(cells, corner_name, grids, committed)
        records, seconds = {}, {}
        for name, options in SETTINGS.items():
            engine = montecarlo.Engine.for_corner(kit, corner, Path(build) / "models", options=options, workers=workers,
                                                  run_root=Path(build) / "run", cache_root=Path(build) / "cache" / name)
            started = time.perf_counter()
            results = engine.run([engine.deck(block) for block in block_list])
            wall = time.perf_counter() - started
            if any(result.cached for result in results):
                raise montecarlo.MonteCarloError(f"{name} at {corner_name} came from the cache, so its time is not a measurement")
            records[name] = [montecarlo.block_records(block, result) for block, result in zip(block_list, results)]
            seconds[name] = (sum(result.run_seconds + result.load_seconds for result in results), wall)
            print(f"{corner_name} {name}: {seconds[name][0]:.0f} core-seconds, {wall:.0f} s wall", flush=True)
        for name in SETTINGS:
            if name == REFERENCE:
                continue
            worst = max((compare(block, found, truth) for block, found, truth
                         in zip(block_list, records[name], records[REFERENCE])), key=lambda pair: pair[0])
            rows.append({"corner": corner_name, "setting": name, "options": SETTINGS[name],
                         "core_seconds": f"{seconds[name][0]:.1f}", "reference_seconds": f"{seconds[REFERENCE][0]:.1f}",
                         "against_present": f"{seconds[name][0] / seconds['present'][0]:.3f}",
                         "largest_share_of_rule": f"{worst[0]:.3f}", "where": worst[1],
                         "meets_rule": "yes" if worst[0] <= 1 else "no"})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m heskew.engine_study")
    parser.add_argument("--build", default="build/engine_study")
    parser.add_argument("--grids", default="lib/grids.toml")
    parser.add_argument("--committed", default="lib")
    parser.add_argument("--cells", nargs="*")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--workers", type=int)
    parser.add_argument("--output", default="build/engine_study/settings.csv")
    arguments = parser.parse_args(argv)
    kit = kit_module.find()
    cells = [kit.cell_name(name) for name in (arguments.cells or flow.DEFAULT_CELLS)]
    rows = run(kit, cells, arguments.corners, flow.read_grids(arguments.grids), arguments.committed, arguments.build,
               arguments.workers)
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    with output.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(f"{row['corner']} {row['setting']}: {row['against_present']} of the present time, "
              f"{row['largest_share_of_rule']} of the rule ({row['where']})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
