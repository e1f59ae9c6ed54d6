import math
import re
import sys
from pathlib import Path

import numpy as np

from heskew import arcs, chain, flow, kit as kit_module, montecarlo, paths, statistics
from heskew.runner import Deck

CELL = "sky130_fd_sc_hd__fa_1"
OTHER_NODE = re.compile(r"\bp\d+_s\d+_(?:sum|cout)\b")

# Paired Monte Carlo points
SIGMA_CORNER = "tt_025C_0v90"
SIGMA_STATES = ("CIN-SUM-A1B0", "CIN-COUT-A1B0")
SIGMA_SAMPLES = 200
SIGMA_PURPOSE = "other-output"

# Middle slew and a light load of the 0.9 V grid, 0.548 ns and 2.18 fF
SLEW_INDEX = 3
LOAD_INDEX = 2
RESAMPLES = 2000
BOOTSTRAP_SEED = 11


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


def nominal_changes(kit, build, workers):
    """Single fa_1 stages with the other output open and loaded like the timed one, at the middle and the top of the grid."""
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


class OpenEngine(montecarlo.Engine):
    """The Monte Carlo engine with the capacitor on the untimed output taken out of every deck. A capacitor draws no
    mismatch, so the transistors keep their draws and each sample pairs with the loaded deck's sample of the same place."""

    def deck(self, block, mismatch=True):
        deck = super().deck(block, mismatch)
        (other,) = [pin.lower() for pin in arcs.CELLS[block.cell][1] if pin != block.state.pin]
        text, count = re.subn(rf"^c(\d+){other} {other}\1 vgnd \S+\n", "", deck.text, flags=re.M)
        if count != block.count:
            raise montecarlo.MonteCarloError(f"{deck.name}: {count} capacitors on {other} for {block.count} samples")
        return Deck(f"{deck.name}-open", text, deck.transistors)


def samples(engine, tables, slew, load):
    found, _ = montecarlo.run_points(engine, CELL, tables, [(slew, load)], SIGMA_SAMPLES, SIGMA_PURPOSE)
    (point,) = found.values()
    if point.failure or point.nominal is None or point.count != SIGMA_SAMPLES:
        raise montecarlo.MonteCarloError(f"{tables.state.key}: {point.failure or 'no nominal run'}, {point.count} samples")
    return point


def ratio_interval(loaded, open_, picks):
    """Sigma loaded over sigma open, and its 95% interval from resamples that pick the same samples of both."""
    ratios = np.std(loaded[picks], axis=1, ddof=1) / np.std(open_[picks], axis=1, ddof=1)
    low, high = np.percentile(ratios, [2.5, 97.5])
    return np.std(loaded, ddof=1) / np.std(open_, ddof=1), low, high


def sigma_changes(kit, build, workers):
    """Paired Monte Carlo of two fa_1 states at 0.9 V, the other output loaded and open with the same draws."""
    corner = kit_module.corner(SIGMA_CORNER)
    grid = flow.read_grids("lib/grids.toml")[corner.name, "fa_1"]
    slew, load = grid[0][SLEW_INDEX], grid[1][LOAD_INDEX]
    result = flow.committed_result(Path("lib") / f"heskew__{corner.name}.lib", CELL, corner.name, grid)
    folders = dict(workers=workers, run_root=Path(build) / "run", cache_root=Path(build) / "cache")
    engines = {"loaded": montecarlo.Engine.for_corner(kit, corner, Path(build) / "models", **folders),
               "open": OpenEngine.for_corner(kit, corner, Path(build) / "models", **folders)}
    picks = statistics.resample_picks(SIGMA_SAMPLES, RESAMPLES, BOOTSTRAP_SEED)
    for key in SIGMA_STATES:
        found = {name: samples(engine, result.tables[key], slew, load) for name, engine in engines.items()}
        for edge in montecarlo.EDGES:
            loaded, open_ = (np.array(found[name].delays[edge]) for name in ("loaded", "open"))
            nominal = {name: found[name].nominal.delay[edge] for name in found}
            ratio, low, high = ratio_interval(loaded, open_, picks)
            print(f"{corner.name} {key} {edge} output, slew {slew * 1e9:.3f} ns load {load * 1e15:.2f} fF, {SIGMA_SAMPLES} "
                  f"paired samples: nominal delay {nominal['open'] * 1e12:.2f} ps open, {nominal['loaded'] * 1e12:.2f} ps "
                  f"loaded ({(nominal['loaded'] / nominal['open'] - 1) * 100:+.2f}%), mean {open_.mean() * 1e12:.2f} to "
                  f"{loaded.mean() * 1e12:.2f} ps, sigma {np.std(open_, ddof=1) * 1e12:.3f} to "
                  f"{np.std(loaded, ddof=1) * 1e12:.3f} ps, ratio {ratio:.4f} (95% {low:.4f} to {high:.4f}), "
                  f"correlation of the pairs {np.corrcoef(loaded, open_)[0, 1]:.4f}")
    print(f"paired Monte Carlo: {sum(engine.core_seconds for engine in engines.values()):.0f} core-seconds in decks "
          f"that the cache did not hold")


def main(build="build/probes/other_output", workers=2, part="both"):
    if part not in ("nominal", "sigma", "both"):
        raise SystemExit(f"part {part!r} is not nominal, sigma or both")
    kit = kit_module.find()
    if part in ("nominal", "both"):
        nominal_changes(kit, build, int(workers))
    if part in ("sigma", "both"):
        sigma_changes(kit, build, int(workers))
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
