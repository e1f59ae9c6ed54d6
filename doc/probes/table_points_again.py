import argparse
import math
import sys
from pathlib import Path

from heskew import flow, kit as kit_module, moments, montecarlo, raw_moments, statistics

ROOT = Path(__file__).resolve().parents[2]
SAMPLES = 4000
FIRST = montecarlo.SAMPLES


class ProbeError(ValueError):
    pass


def committed_row(rows, cell, state, edge, slew, load):
    found = [row for row in rows if row["cell"] == cell and row["state"] == state and row["edge"] == edge
             and math.isclose(row["input_slew"], slew, rel_tol=1e-9) and math.isclose(row["load"], load, rel_tol=1e-9)]
    if len(found) != 1:
        raise ProbeError(f"{cell} {state} {edge} at {slew:.4g} s, {load:.4g} F: {len(found)} committed rows")
    return found[0]


def comparison(row, first, whole):
    """The committed slew sigma against its own first samples run again and against all of them, in its own errors."""
    if not math.isclose(first.slew.sigma, row["sigma_slew"], rel_tol=1e-6):
        raise ProbeError(f"the first {FIRST} samples give a slew sigma of {first.slew.sigma:.6g} s, the committed row "
                         f"{row['sigma_slew']:.6g} s, so the decks are not those of the tables")
    error = row["error_sigma_slew"]
    return {"committed": row["sigma_slew"], "error": error, "whole": whole.slew.sigma, "whole_error": whole.slew.sigma_error,
            "standard": (row["sigma_slew"] - whole.slew.sigma) / error, "skewness": whole.slew.skewness}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Monte Carlo points of the tables again with more samples, the first ones "
                                                 "the tables' own, to see whether 200 samples put their slew sigma off.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--state", required=True)
    parser.add_argument("--points", nargs="+", required=True, help="SLEW_INDEX,LOAD_INDEX of committed points")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--edges", nargs="+", default=list(montecarlo.EDGES), choices=montecarlo.EDGES,
                        help="output edges to compare, those whose tables stand on the waveform at these points")
    options = parser.parse_args(argv)

    kit = kit_module.find()
    cell = kit.cell_name(options.cell)
    grid = flow.read_grids(ROOT / "lib" / "grids.toml")[options.corner, options.cell]
    result = flow.committed_result(ROOT / "lib" / f"heskew__{options.corner}.lib", cell, options.corner, grid)
    if options.state not in result.tables:
        raise ProbeError(f"{options.cell} has no arc state {options.state}")
    rows = raw_moments.raw_rows(moments.rows_of(moments.read(moments.path_for(ROOT / "moments", options.corner))))
    points = []
    for text in options.points:
        try:
            slew_index, load_index = (int(value) for value in text.split(","))
            points.append((grid[0][slew_index], grid[1][load_index]))
        except (ValueError, IndexError):
            raise ProbeError(f"{text!r} is not SLEW_INDEX,LOAD_INDEX of the grid") from None

    engine = montecarlo.Engine.for_corner(kit, kit_module.corner(options.corner), options.build / "models",
                                          workers=options.workers, run_root=options.build / "run",
                                          cache_root=options.build / "cache")
    found, _ = montecarlo.run_points(engine, cell, result.tables[options.state], points, SAMPLES)
    for (_, slew, load), entry in sorted(found.items(), key=lambda item: (item[0][1], item[0][2])):
        if entry.failure:
            raise ProbeError(f"{slew:.4g} s, {load:.4g} F failed: {entry.failure}")
        for edge in options.edges:
            nominal = (entry.nominal.delay[edge], entry.nominal.slew[edge])
            first = statistics.point_moments(entry.delays[edge][:FIRST], entry.slews[edge][:FIRST], *nominal)
            whole = statistics.point_moments(entry.delays[edge], entry.slews[edge], *nominal)
            row = committed_row(rows, options.cell, options.state, edge, slew, load)
            figures = comparison(row, first, whole)
            print(f"{options.cell} {options.state} {options.corner} {edge} at {slew * 1e9:.4g} ns, {load * 1e15:.4g} fF: "
                  f"slew sigma {figures['committed'] * 1e12:.4g} +- {figures['error'] * 1e12:.2g} ps from {FIRST}, "
                  f"{figures['whole'] * 1e12:.4g} +- {figures['whole_error'] * 1e12:.2g} ps from {SAMPLES} "
                  f"({figures['standard']:+.2f} errors), skewness {figures['skewness']:.2f}", flush=True)
    print(f"{engine.core_seconds:.0f} core-seconds")


if __name__ == "__main__":
    try:
        main()
    except (ProbeError, montecarlo.MonteCarloError, moments.MomentsError) as error:
        sys.exit(f"table_points_again: {error}")
