import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import chain, kit as kit_module, liberty as liberty_module, paths as paths_module, sta, waveform

# The specification's bound on OpenSTA's nominal path delay against the nominal transistor-level path
LIMIT_PCT = 10.0
GATE = "heskew-gate:path-opensta"
SETTLE_MARGIN = 1.5


@dataclass(frozen=True)
class Comparison:
    path: str
    corner: str
    input_edge: str
    opensta: float  # seconds
    spice: float  # seconds
    stages_opensta: tuple = ()
    stages_spice: tuple = ()

    @property
    def error(self):
        return self.opensta / self.spice - 1

    @property
    def key(self):
        return f"{GATE}:{self.path}/{self.corner}/{self.input_edge}"


def misses(comparisons, limit_pct=LIMIT_PCT):
    for comparison in comparisons:
        for name, value in (("transistor-level", comparison.spice), ("OpenSTA", comparison.opensta)):
            if not (math.isfinite(value) and value > 0):
                raise chain.ChainError(f"{comparison.key}: {name} delay {value!r} is not a positive number")
    return [comparison for comparison in comparisons if abs(comparison.error) * 100 > limit_pct]


def window(reports):
    """Quiet time after each input edge, from OpenSTA's arrival and output slew, with margin."""
    latest = max(report.arrival + 5 * max(net.slew for net in report.nets) for report in reports.values())
    return max(chain.decks.LEAST_SETTLE, SETTLE_MARGIN * latest * 1e-9)


def pin_capacitances(liberty):
    """Input pin capacitance in farads by cell and pin, from the Liberty's capacitance attribute."""
    try:
        library = liberty_module.read(liberty)
    except (OSError, ValueError) as error:
        raise sta.StaError(f"{liberty}: {error}") from None
    found = {}
    for cell in library.cells:
        for pin in cell.pins:
            if pin.direction == "input":
                if pin.capacitance is None:
                    raise sta.StaError(f"{liberty}: {cell.name} pin {pin.name} has no capacitance")
                found[cell.name, pin.name] = pin.capacitance * 1e-12
    return found


def timed_loads(path, capacitance):
    """Each stage's load on its timed output, the extra load and the next stage's pin, as OpenSTA sums it."""
    loads = []
    for index, stage in enumerate(path.stages):
        load = stage.extra
        if index + 1 < len(path.stages):
            following = path.stages[index + 1]
            if (following.cell, following.related_pin) not in capacitance:
                raise sta.StaError(f"the Liberty has no capacitance of {following.cell} pin {following.related_pin}")
            load += capacitance[following.cell, following.related_pin]
        loads.append(load)
    return tuple(loads)


def path_run(path, capacitance, shape=None):
    """The transistor-level run of a probe path. The tables load fa_1's other output with the table load, so the deck
    puts the timed output's load there too. One capacitor serves both edges, so it takes the pin's capacitance
    attribute, the mean of its rise and fall figures, where OpenSTA takes one or the other."""
    return chain.Run(path, path.input_slew, shape, other_loads=timed_loads(path, capacitance))


def compare(kit, corner, descriptions, liberty, build, workers=None, shape=None):
    folder = Path(build) / "paths" / corner.name
    reports = {path.name: sta.run(path, liberty, folder / path.name).reports for path in descriptions}
    capacitance = pin_capacitances(liberty)
    models = chain.model_lines(kit, corner, folder=Path(build) / "models")
    found = []
    for path in descriptions:
        (nets,) = chain.run(kit, corner, [path_run(path, capacitance, shape)], window(reports[path.name]), models,
                            Path(build) / "run", Path(build) / "cache", workers, title=f"path-{path.name}")
        spice = chain.delays(nets, path)
        for edge in chain.EDGES:
            report = reports[path.name][edge]
            times = [net.time[chain.net_edge(path, index, edge)] for index, net in enumerate(nets)]
            found.append(Comparison(path.name, corner.name, edge, report.arrival * 1e-9, spice[edge],
                                    tuple(delay * 1e-9 for delay in report.delays),
                                    tuple(after - before for before, after in zip(times, times[1:]))))
    return found


def table(comparisons):
    lines = [f"{'path':<10} {'corner':<13} {'edge':<5} {'opensta_ns':>11} {'spice_ns':>11} {'error_pct':>9} {'worst_stage_pct':>15}"]
    for item in comparisons:
        stages = [a / b - 1 for a, b in zip(item.stages_opensta, item.stages_spice)]
        worst = max(stages, key=abs) * 100 if stages else float("nan")
        lines.append(f"{item.path:<10} {item.corner:<13} {item.input_edge:<5} {item.opensta * 1e9:11.5f} "
                     f"{item.spice * 1e9:11.5f} {item.error * 100:9.2f} {worst:15.2f}")
    return "\n".join(lines)


def add_arguments(parser):
    parser.add_argument("--liberty", default=None, help="folder of heskew__CORNER.lib (default: BUILD/lib)")
    parser.add_argument("--cases", default=str(paths_module.PATH_FOLDER))
    parser.add_argument("--corners", nargs="*", default=[corner.name for corner in kit_module.CORNERS])
    parser.add_argument("--shape", default=None, help="driver waveform TOML for the path input, or 'ramp' (default: the decks' driver)")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--report", default=None, help="CSV file of every comparison (default: BUILD/paths/compare.csv)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m heskew.pathcheck")
    parser.add_argument("--build", default="build")
    add_arguments(parser)
    return run(parser.parse_args(argv))


def run(arguments):
    build = Path(arguments.build)
    liberty_folder = Path(arguments.liberty) if arguments.liberty else build / "lib"
    comparisons = []
    try:
        kit = kit_module.find()
        shape = waveform.RAMP if arguments.shape == "ramp" else (waveform.read(arguments.shape) if arguments.shape else None)
        descriptions = paths_module.read_all(arguments.cases)
        for name in arguments.corners:
            corner = kit_module.corner(name)
            liberty = liberty_folder / f"heskew__{name}.lib"
            if not liberty.is_file():
                raise sta.StaError(f"{liberty} is missing")
            comparisons += compare(kit, corner, descriptions, liberty, build, arguments.workers, shape)
        missed = misses(comparisons)
    except (kit_module.KitError, sta.StaError, chain.ChainError, paths_module.PathError, waveform.ShapeError) as error:
        print(f"heskew paths: {error}", file=sys.stderr)
        return 1

    print(table(comparisons))
    report = Path(arguments.report) if arguments.report else build / "paths" / "compare.csv"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("path,corner,input_edge,opensta_ns,spice_ns,error_pct\n" + "".join(
        f"{item.path},{item.corner},{item.input_edge},{item.opensta * 1e9:.6f},{item.spice * 1e9:.6f},{item.error * 100:.3f}\n"
        for item in comparisons))
    for corner in arguments.corners:
        worst = max((item for item in comparisons if item.corner == corner), key=lambda item: abs(item.error))
        print(f"largest error at {corner}: {worst.error * 100:+.2f}% ({worst.path}, {worst.input_edge} input)")
    for item in missed:
        print(f"{item.key}  {item.error * 100:+.2f}% against the transistor-level path, past {LIMIT_PCT:g}%", file=sys.stderr)
    if missed:
        return 1
    print(f"every timed path within {LIMIT_PCT:g}% of the transistor-level path")
    return 0


if __name__ == "__main__":
    sys.exit(main())
