import argparse
import sys
from pathlib import Path

from heskew import arcs, coupled, flow, kit as kit_module

ROOT = Path(__file__).resolve().parents[2]
CANDIDATES = ("buf_2", "buf_4", "buf_8")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/probes/active_floors.py")
    parser.add_argument("--corner", default="tt_025C_0v90")
    parser.add_argument("--build", default=str(ROOT / "build" / "active_floors"))
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    kit = kit_module.find()
    grids = flow.read_grids(ROOT / "lib" / "grids.toml")
    results = coupled.committed_results(ROOT / "lib", arguments.corner, grids)

    # Each candidate stands in for the stronger model in turn, since the floors take their cell from the model's name
    floors, spent = {}, {}
    for candidate in CANDIDATES:
        coupled.ACTIVE_CELLS["strong"] = kit.cell_name(candidate)
        runner = coupled.Runner(kit, kit_module.corner(arguments.corner), Path(arguments.build) / candidate, arguments.workers)
        for row in coupled.floors(runner, arguments.corner, grids, results, "strong"):
            floors[candidate, row["cell"], row["pin"], row["input_edge"]] = row["floor"]
        spent[candidate] = runner.core_seconds

    # Table
    print(f"Active driver's floor at each receiver pin at {arguments.corner} (ns)")
    print(f"{'pin':12s} {'edge':5s} " + " ".join(f"{candidate:>7s}" for candidate in CANDIDATES))
    for cell in coupled.RECEIVERS:
        short = arcs.short_name(cell)
        for pin in arcs.CELLS[cell][0]:
            for edge in coupled.EDGES:
                values = " ".join(f"{floors[candidate, short, pin, edge] * 1e9:7.3f}" for candidate in CANDIDATES)
                print(f"{short + ' ' + pin:12s} {edge:5s} {values}")
    print("core-seconds " + ", ".join(f"{candidate} {spent[candidate]:.0f}" for candidate in CANDIDATES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
