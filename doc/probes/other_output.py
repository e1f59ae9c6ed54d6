import math
import re
import sys
from pathlib import Path

from heskew import arcs, chain, flow, kit as kit_module, paths

CELL = "sky130_fd_sc_hd__fa_1"
OTHER_NODE = re.compile(r"\bp\d+_s\d+_(?:sum|cout)\b")


def loaded_deck_text(load):
    """chain.deck_text with every other output of a stage loaded by the same load as its timed output."""
    plain = chain.deck_text

    def text(*arguments, **options):
        lines = []
        for line in plain(*arguments, **options).splitlines():
            lines.append(line)
            if line.startswith("x"):
                lines += [f"cother_{node} {node} vgnd {load:.6e}" for node in OTHER_NODE.findall(line)]
        return "\n".join(lines)
    return text


def delays(kit, corner, slew, load, build, workers, other):
    runs = [chain.Run(paths.Path(state.key.replace("-", "_"), slew, (paths.Stage(CELL, state.related_pin, state.pin, state.side, load),)), slew)
            for state in arcs.cell_arcs(CELL)]
    models = chain.model_lines(kit, corner, folder=Path(build) / "models")
    saved = chain.deck_text
    if other:
        chain.deck_text = loaded_deck_text(load)
    try:
        results = chain.run(kit, corner, runs, 50 * slew + 20e-9, models, Path(build) / "run", Path(build) / "cache", workers,
                            title="other-output")
    finally:
        chain.deck_text = saved
    found = {}
    for run, nets in zip(runs, results):
        for edge in chain.EDGES:
            out = run.path.output_edge(edge)
            found[run.path.name, edge] = (nets[1].time[out] - nets[0].time[edge], nets[1].slew[out])
    return found


def main(build="build/probes/other_output", workers=4):
    """Single fa_1 stages with the other output open and loaded like the timed one, at the middle and the top of the grid."""
    kit = kit_module.find()
    grids = flow.read_grids("lib/grids.toml")
    for corner in kit_module.CORNERS:
        slews, loads = grids[corner.name, "fa_1"]
        for label, slew, load in (("middle", math.sqrt(slews[0] * slews[-1]), math.sqrt(loads[0] * loads[-1])),
                                  ("top load", math.sqrt(slews[0] * slews[-1]), loads[-1])):
            open_, loaded = (delays(kit, corner, slew, load, build, int(workers), other) for other in (False, True))
            for output in ("COUT", "SUM"):
                keys = [key for key in open_ if f"_{output}_" in key[0]]
                changes = sorted(((loaded[key][0] / open_[key][0] - 1) * 100, key) for key in keys)
                worst_slew = max(abs(loaded[key][1] / open_[key][1] - 1) * 100 for key in keys)
                print(f"{corner.name} {label} slew {slew * 1e9:.3f} ns load {load * 1e15:.1f} fF {output}: delay with the other "
                      f"output loaded {changes[0][0]:+.2f}% ({' '.join(changes[0][1])}) to {changes[-1][0]:+.2f}% "
                      f"({' '.join(changes[-1][1])}), slew within {worst_slew:.2f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
