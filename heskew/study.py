import argparse
import json
import math
import statistics
import sys
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from . import chain, kit as kit_module, nominal, waveform
from .paths import Path as ChainPath, Stage

CELLS = tuple(arcs_module.CELLS)
EDGES = chain.EDGES

# Shares at which the chosen driver shape has its corners
SHAPE_SHARES = (0.0, 0.05, 0.2, 0.5, 0.8, 0.9, 0.95, 0.98, 1.0)

# Pin capacitance definitions, by point and charge window
DEFINITIONS = ("full-light", "full-middle", "half-light", "half-middle", "span-middle", "output-middle")

# Quiet time of the first study pass per corner, rerun four times longer where short
SETTLE = {"tt_025C_1v80": 5e-9, "tt_025C_1v20": 15e-9, "tt_025C_0v90": 60e-9}


class StudyError(RuntimeError):
    pass


def geometric_middle(low, high):
    return math.sqrt(low * high)


# Mid points of each cell's grid

def grid_points(kit, corner, cells, build, workers=None, shape=None):
    """Lightest and middle slew and load of each cell, from the same sizing pass that sets the nominal grid."""
    path = Path(build) / "study" / f"points__{corner.name}.json"
    if path.is_file():
        return json.loads(path.read_text())
    low, high = nominal.SLEW_RANGE[corner.name]
    found = {}
    for cell in cells:
        simulator = nominal.Simulator(kit, corner, cell, run_root=Path(build) / "run", cache_root=Path(build) / "cache",
                                      model_folder=Path(build) / "models", workers=workers, shape=shape)
        largest, _ = nominal.size_loads(simulator, arcs_module.cell_arcs(cell), corner)
        found[cell] = {"light_slew": low, "light_load": nominal.LEAST_LOAD, "middle_slew": geometric_middle(low, high),
                       "middle_load": geometric_middle(nominal.LEAST_LOAD, largest), "largest_load": largest}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(found, indent=1) + "\n")
    return found


# Driver and receiver pairs

def stage(state, extra):
    return Stage(state.cell, state.related_pin, state.pin, state.side, extra)


def pairs(cells, points):
    """Every arc state of every cell drives one state of every cell, each at its middle load."""
    found = []
    for number, driver in enumerate(state for cell in cells for state in arcs_module.cell_arcs(cell)):
        for cell in cells:
            states = arcs_module.cell_arcs(cell)
            receiver = states[number % len(states)]
            found.append((driver, receiver,
                          ChainPath("pair", points[driver.cell]["middle_slew"],
                                    (stage(driver, points[driver.cell]["middle_load"]),
                                     stage(receiver, points[receiver.cell]["middle_load"])))))
    return found


def measured_edges(nets):
    """The real edge on the net between driver and receiver, as a shape per net edge."""
    return {edge: waveform.from_levels(nets[1].levels[edge], chain.LEVELS) for edge in EDGES}


def receiver_delay(nets, receiver, first, input_edge):
    """Receiver delay from its input net (position first) to the next net, for an input edge."""
    output_edge = receiver.output_edge(input_edge)
    return nets[first + 1].time[output_edge] - nets[first].time[input_edge]


def driver_figures(nets, driver, net_edge):
    """Driver delay and output slew for the input edge that makes the given net edge."""
    input_edge = next(edge for edge in EDGES if driver.output_edge(edge) == net_edge)
    return nets[1].time[net_edge] - nets[0].time[input_edge], nets[1].slew[net_edge]


def summary(errors):
    values = np.asarray(errors, float) * 100
    if not len(values):
        raise StudyError("no error to summarise")
    if not np.all(np.isfinite(values)):
        raise StudyError("an error to summarise is not a finite number")
    return {"count": int(len(values)), "median": float(np.median(values)), "mean_abs": float(np.mean(abs(values))),
            "low": float(np.min(values)), "high": float(np.max(values)),
            "p05": float(np.percentile(values, 5)), "p95": float(np.percentile(values, 95))}


# Waveform study

def waveform_study(kit, corner, cells, points, build, workers=None, driver_shape=None, candidates=None):
    models = chain.model_lines(kit, corner, folder=Path(build) / "models")
    run_root, cache_root = Path(build) / "run", Path(build) / "cache"
    driver_shape = driver_shape or waveform.RAMP
    found = pairs(cells, points)

    # Real edges between stages
    runs = [chain.Run(path, path.input_slew, driver_shape, record=(1,)) for _, _, path in found]
    real = chain.run(kit, corner, runs, SETTLE[corner.name], models, run_root, cache_root, workers, title="pair")
    edges = [measured_edges(nets) for nets in real]

    # Receivers alone at equal 20 to 80% time
    sources = {"ramp": lambda shapes: waveform.RAMP, "replay": lambda shapes: (shapes["rise"], shapes["fall"])}
    for name, shape in (candidates or {}).items():
        sources[name] = (lambda fixed: lambda shapes: fixed)(shape)
    alone, keys = [], []
    for (driver, receiver, path), nets, shapes in zip(found, real, edges):
        single = ChainPath("receiver", 1e-9, (path.stages[1],))
        slews = (nets[1].slew["rise"], nets[1].slew["fall"])
        for name, source in sources.items():
            alone.append(chain.Run(single, slews, source(shapes)))
            keys.append(name)
    single_nets = chain.run(kit, corner, alone, SETTLE[corner.name], models, run_root, cache_root, workers, title="receiver")

    rows = []
    position = 0
    for (driver, receiver, path), nets in zip(found, real):
        for name in sources:
            one = single_nets[position]
            position += 1
            for edge in EDGES:
                truth = receiver_delay(nets, receiver, 1, edge)
                rows.append({"corner": corner.name, "driver": f"{arcs_module.short_name(driver.cell)}/{driver.key}",
                             "receiver": f"{arcs_module.short_name(receiver.cell)}/{receiver.key}", "source": name,
                             "input_edge": edge, "slew": nets[1].slew[edge], "real": truth,
                             "alone": receiver_delay(one, receiver, 0, edge)})
    for row in rows:
        row["error"] = row["alone"] / row["real"] - 1
    return rows, edges


# Pin capacitance study

def definitions(charges, vdd):
    """Capacitance by each window, from the charges of one input edge with the input's travel at the output crossing."""
    try:
        return chain.capacitances(charges, vdd)
    except chain.ChainError as error:
        raise StudyError(str(error)) from None


def capacitance_study(kit, corner, cells, points, build, shape, workers=None):
    models = chain.model_lines(kit, corner, folder=Path(build) / "models")
    run_root, cache_root = Path(build) / "run", Path(build) / "cache"
    runs, keys = [], []
    for cell in cells:
        for state in arcs_module.cell_arcs(cell):
            for where in ("light", "middle"):
                single = ChainPath("pin", 1e-9, (stage(state, points[cell][f"{where}_load"]),))
                runs.append(chain.Run(single, points[cell][f"{where}_slew"], shape, charge=True))
                keys.append((state, where))
    results = chain.run(kit, corner, runs, SETTLE[corner.name], models, run_root, cache_root, workers, title="pin")

    by_pin = {}
    for (state, where), nets in zip(keys, results):
        for edge in EDGES:
            charges = chain.travelled(nets[0].charges[edge], edge, corner.vdd)
            for window, value in definitions(charges, corner.vdd).items():
                name = f"{window}-{where}"
                if name in DEFINITIONS:
                    by_pin.setdefault((state.cell, state.related_pin), {}).setdefault(name, {}).setdefault(edge, []).append(value)
    return {key: {name: {edge: statistics.fmean(values) for edge, values in by_edge.items()}
                  for name, by_edge in by_name.items()} for key, by_name in by_pin.items()}


def lumped_study(kit, corner, cells, points, build, shape, capacitance, workers=None):
    """Each driver into its middle load plus the receiver pin's capacitance by each definition, against the real receiver."""
    models = chain.model_lines(kit, corner, folder=Path(build) / "models")
    run_root, cache_root = Path(build) / "run", Path(build) / "cache"
    found = pairs(cells, points)
    real = chain.run(kit, corner, [chain.Run(path, path.input_slew, shape, record=(1,)) for _, _, path in found],
                     SETTLE[corner.name], models, run_root, cache_root, workers, title="pair")
    runs, keys = [], []
    for number, (driver, receiver, path) in enumerate(found):
        for name in DEFINITIONS:
            for edge in EDGES:
                extra = path.stages[0].extra + capacitance[receiver.cell, receiver.related_pin][name][edge]
                single = ChainPath("driver", path.input_slew, (stage(driver, extra),))
                runs.append(chain.Run(single, path.input_slew, shape))
                keys.append((number, name, edge))
    lumped = chain.run(kit, corner, runs, SETTLE[corner.name], models, run_root, cache_root, workers, title="driver")
    rows = []
    for (number, name, edge), nets in zip(keys, lumped):
        driver, receiver, _ = found[number]
        true_delay, true_slew = driver_figures(real[number], driver, edge)
        delay, slew = driver_figures(nets, driver, edge)
        rows.append({"corner": corner.name, "driver": f"{arcs_module.short_name(driver.cell)}/{driver.key}",
                     "receiver": f"{arcs_module.short_name(receiver.cell)}/{receiver.key}", "definition": name,
                     "net_edge": edge, "delay_error": delay / true_delay - 1, "slew_error": slew / true_slew - 1})
    return rows


# Share of the way from a straight ramp to the median real edge, chosen by the waveform study's delay errors
BLEND = 0.75


def choose(build, corners, shares, output, weight=BLEND):
    """The driver shape, a weight of the way from a straight ramp to the median of every recorded edge."""
    shapes = []
    for name in corners:
        path = Path(build) / "study" / f"edges__{name}.json"
        if not path.is_file():
            raise StudyError(f"{path} is missing: run the waveform step at {name} first")
        shapes += [waveform.Shape(tuple(tuple(point) for point in points)) for points in json.loads(path.read_text())]
    shape = waveform.blend(waveform.RAMP, waveform.median_shape(shapes, tuple(shares)), weight, tuple(shares)).normalised()
    start = shape.points[0][0]
    points = ", ".join(f"[{time - start:.3f}, {share:g}]" for time, share in shape.points)
    output.write_text(
        "# Input edge of every deck, as time and share of swing, scaled so that its 20 to 80% time is the table slew.\n"
        f"# Generated by python -m heskew.study choose, {weight:g} of the way from a straight ramp to the median of\n"
        f"# {len(shapes)} real edges at {', '.join(corners)}.\n"
        "# signoff/heskew.toml gives the same points to signoff as [models] waveform.\n"
        f"points = [{points}]\n")
    print(f"wrote {output}: {points}")
    return 0


# Command line

def write_rows(rows, path):
    import pandas
    path.parent.mkdir(parents=True, exist_ok=True)
    pandas.DataFrame(rows).to_csv(path, index=False)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m heskew.study")
    parser.add_argument("step", choices=("waveform", "choose", "capacitance"))
    parser.add_argument("--build", default="build")
    parser.add_argument("--corners", nargs="*", default=[corner.name for corner in kit_module.CORNERS])
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--shape", default=None, help="TOML file of the driver shape to study with (default: a straight ramp)")
    parser.add_argument("--candidate", nargs="*", default=[], help="NAME=FILE of further shapes to drive receivers with")
    parser.add_argument("--shares", nargs="*", type=float, default=list(SHAPE_SHARES))
    parser.add_argument("--output", default=str(waveform.DRIVER_FILE))
    parser.add_argument("--weight", type=float, default=BLEND)
    arguments = parser.parse_args(argv)
    build = Path(arguments.build)
    if arguments.step == "choose":
        return choose(build, arguments.corners, arguments.shares, Path(arguments.output), arguments.weight)
    kit = kit_module.find()
    shape = waveform.read(arguments.shape) if arguments.shape else waveform.RAMP
    candidates = {"chosen": shape} if arguments.shape else {}
    for item in arguments.candidate:
        label, _, file = item.partition("=")
        candidates[label] = waveform.read(file)
    for name in arguments.corners:
        corner = kit_module.corner(name)
        points = grid_points(kit, corner, CELLS, build, arguments.workers)
        if arguments.step == "waveform":
            rows, edges = waveform_study(kit, corner, CELLS, points, build, arguments.workers, shape, candidates)
            write_rows(rows, build / "study" / f"waveform__{name}.csv")
            shapes = [edge[key] for edge in edges for key in EDGES]
            (build / "study" / f"edges__{name}.json").write_text(json.dumps([shape.points for shape in shapes]) + "\n")
            for source in sorted({row["source"] for row in rows}):
                figures = summary([row["error"] for row in rows if row["source"] == source])
                print(name, source, {key: round(value, 2) for key, value in figures.items()})
        else:
            capacitance = capacitance_study(kit, corner, CELLS, points, build, shape, arguments.workers)
            (build / "study" / f"capacitance__{name}.json").write_text(json.dumps(
                {f"{arcs_module.short_name(cell)}/{pin}": value for (cell, pin), value in capacitance.items()}, indent=1) + "\n")
            rows = lumped_study(kit, corner, CELLS, points, build, shape, capacitance, arguments.workers)
            write_rows(rows, build / "study" / f"capacitance__{name}.csv")
            for definition in DEFINITIONS:
                for kind in ("delay_error", "slew_error"):
                    figures = summary([row[kind] for row in rows if row["definition"] == definition])
                    print(name, definition, kind, {key: round(value, 2) for key, value in figures.items()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
