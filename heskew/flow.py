import json
import math
import re
import tomllib
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from . import kit as kit_module
from . import liberty, lvf, nominal

DEFAULT_CELLS = tuple(arcs_module.CELLS)
DEFAULT_CORNERS = tuple(corner.name for corner in kit_module.CORNERS)
GENERATOR = ("heskew liberty (heskew/liberty.py, from the nominal tables of heskew characterize and the fitted moments of "
             "heskew montecarlo)")
TABLE_NAMES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
               ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}
GRIDS_GENERATOR = "heskew characterize (heskew/flow.py), from the sized and refined grids of a full run"
ABSENT_KEY = re.compile(r"^heskew:liberty:(?P<cell>[^/\s]+)/(?P<corner>[^/\s]+)/present\s")
LEFT_OUT_KEY = re.compile(r"^heskew-arc:(?P<cell>\S+)/(?P<corner>\S+)/(?P<arc>\S+)\s")


# Nominal results on disk

def result_path(build, cell, corner):
    return Path(build) / "nominal" / f"{arcs_module.short_name(cell)}__{corner}.json"


def save(result, build):
    data = {
        "cell": result.cell, "corner": result.corner, "slews": result.slews, "loads": result.loads,
        "capacitance": result.capacitance, "left_out": result.left_out, "decks": result.decks,
        "between": [[key, kind, edge, list(point), stated, measured] for key, kind, edge, point, stated, measured in result.between],
        "tables": {key: {f"{kind}_{edge}": tables.values[kind, edge].tolist() for kind, edge in tables.values}
                   for key, tables in result.tables.items()},
    }
    path = result_path(build, result.cell, result.corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def load(build, cell, corner):
    path = result_path(build, cell, corner)
    if not path.is_file():
        raise nominal.CharacterisationError(f"{path} is missing: run heskew characterize first")
    try:
        data = json.loads(path.read_text())
        states = {state.key: state for state in arcs_module.cell_arcs(cell)}
        tables = {}
        for key, values in data["tables"].items():
            tables[key] = nominal.ArcTables(states[key], data["slews"], data["loads"],
                                            {tuple(name.split("_")): np.array(table) for name, table in values.items()})
    except (ValueError, KeyError, TypeError) as error:
        raise nominal.CharacterisationError(f"{path} is garbled: {error}") from None
    return nominal.CellResult(cell, corner, data["slews"], data["loads"], tables, data["capacitance"],
                              data["left_out"], data["between"], data["decks"])


# Committed grids

def write_grids(results, path):
    """The grid of every result, over any grids already in the file, in seconds and farads at full precision."""
    path = Path(path)
    grids = read_grids(path) if path.is_file() else {}
    for result in results:
        grids[result.corner, arcs_module.short_name(result.cell)] = (list(result.slews), list(result.loads))
    lines = [f"# Written by {GRIDS_GENERATOR}.", "# Slews in seconds and loads in farads. Runs given --grids simulate exactly these points.", ""]
    for (corner, cell), (slews, loads) in sorted(grids.items()):
        lines += [f"[{corner}.{cell}]", f"slews = [{', '.join(repr(value) for value in slews)}]",
                  f"loads = [{', '.join(repr(value) for value in loads)}]", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def read_toml(path, what):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise nominal.CharacterisationError(f"{what} {path} can't be read: {error}") from None


def read_grids(path):
    """Grids by (corner, short cell name), each a pair of strictly increasing positive lists."""
    path = Path(path)
    data = read_toml(path, "grids file")
    grids = {}
    for corner, cells in data.items():
        if not isinstance(cells, dict):
            raise nominal.CharacterisationError(f"{path}: {corner} is not a table of cells")
        for cell, grid in cells.items():
            where = f"{path}: {corner}.{cell}"
            if not isinstance(grid, dict) or sorted(grid) != ["loads", "slews"]:
                raise nominal.CharacterisationError(f"{where} needs slews and loads and nothing else")
            axes = []
            for name in ("slews", "loads"):
                values = grid[name]
                if (not isinstance(values, list) or len(values) < 2
                        or not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in values)
                        or any(b <= a for a, b in zip(values, values[1:]))):
                    raise nominal.CharacterisationError(f"{where} {name} must be two or more rising positive numbers")
                axes.append(values)
            grids[corner, cell] = tuple(axes)
    return grids


def read_sample(path, cells, corners):
    """Arc states by (corner, short cell name), at least one for every cell at every corner of the run."""
    path = Path(path)
    data = read_toml(path, "sample list")
    sample = {}
    for corner in corners:
        for cell in cells:
            short = arcs_module.short_name(cell)
            cells_at = data.get(corner, {})
            keys = cells_at.get(short) if isinstance(cells_at, dict) else None
            if not keys:
                raise nominal.CharacterisationError(f"{path} names no arc state of {short} at {corner}")
            if not isinstance(keys, list) or not all(isinstance(key, str) for key in keys):
                raise nominal.CharacterisationError(f"{path}: {short} at {corner} is not a list of arc state names")
            known = {state.key for state in arcs_module.cell_arcs(cell)}
            unknown = [key for key in keys if key not in known]
            if unknown:
                raise nominal.CharacterisationError(f"{path}: {short} has no arc state {', '.join(map(str, unknown))}")
            sample[corner, short] = list(keys)
    return sample


# Committed tables

def committed_result(path, cell, corner, grid):
    """The tables and pin capacitance of one cell in a committed Liberty file, on the committed grid, in seconds and farads.
    States that the file does not hold are left out."""
    try:
        library = liberty.read(path)
    except (OSError, ValueError) as error:
        raise nominal.CharacterisationError(f"committed library {path}: {error}") from None
    found = [entry for entry in library.cells if entry.name == cell]
    if len(found) != 1:
        raise nominal.CharacterisationError(f"committed library {path} does not hold {cell} once")
    slews, loads = grid
    pins = {pin.name: pin for pin in found[0].pins}
    tables, left_out = {}, {}
    for state in arcs_module.cell_arcs(cell):
        timing = [entry for entry in getattr(pins.get(state.pin), "timing", [])
                  if entry.related_pin == state.related_pin and entry.when == state.when]
        if not timing:
            left_out[state.key] = f"not in the committed library {path}"
            continue
        values = {}
        for (kind, edge), name in TABLE_NAMES.items():
            table = getattr(timing[0], name)
            if (not _same(table.slews, [value * 1e9 for value in slews])
                    or not _same(table.loads, [value * 1e12 for value in loads])):
                raise nominal.CharacterisationError(f"committed library {path}: {cell} {state.key} {name} is not on the committed grid")
            values[kind, edge] = np.array(table.values) * 1e-9
        tables[state.key] = nominal.ArcTables(state, list(slews), list(loads), values)
    capacitance = {}
    for pin in arcs_module.CELLS[cell][0]:
        entry = pins.get(pin)
        if entry is None or entry.rise_capacitance is None or entry.fall_capacitance is None:
            raise nominal.CharacterisationError(f"committed library {path}: {cell} pin {pin} has no rise and fall capacitance")
        capacitance[pin] = {"rise": entry.rise_capacitance * 1e-12, "fall": entry.fall_capacitance * 1e-12}
    return nominal.CellResult(cell, corner, list(slews), list(loads), tables, capacitance, left_out, [])


def _same(written, expected):
    return len(written) == len(expected) and all(math.isclose(a, b, rel_tol=1e-8) for a, b in zip(written, expected))


def rerun(kit, corner, cell, grid, keys, committed, **options):
    """One cell on its committed grid: the chosen arc states simulated afresh, the committed tables kept for the others,
    and every pin capacitance measured again."""
    states = arcs_module.cell_arcs(cell)
    chosen = [state for state in states if (keys is None or state.key in keys) and state.key in committed.tables]
    fresh, records, missed, simulator = nominal.on_grid(kit, corner, cell, chosen, *grid, committed.tables, **options)
    kept = {key: value for key, value in committed.tables.items() if keys is not None and key not in keys} | fresh
    tables = {state.key: kept[state.key] for state in states if state.key in kept}
    left_out = committed.left_out | missed
    every_record = nominal.grid_records({key: value for key, value in committed.tables.items() if key not in fresh}) | records
    capacitance = nominal.pin_capacitance(simulator, states, *grid, every_record, corner, left_out)
    result = nominal.CellResult(cell, corner.name, list(grid[0]), list(grid[1]), tables, capacitance, left_out, [], simulator.decks_run)
    return result, departures(fresh, committed.tables)


# signoff's [[rebuilt]] allowance for Liberty figures
REBUILT_SHARE = 0.01
REBUILT_SECONDS = 0.5e-12


def departures(fresh, committed):
    """Largest departure of fresh tables from committed ones over every entry, as the share of the rebuilt allowance,
    the share of the committed entry and seconds, each the largest of its own kind."""
    allowance = share = seconds = 0.0
    for key, tables in fresh.items():
        if key not in committed:
            continue
        for name, values in tables.values.items():
            reference = np.abs(committed[key].values[name])
            difference = np.abs(values - committed[key].values[name])
            allowance = max(allowance, float((difference / np.maximum(REBUILT_SHARE * reference, REBUILT_SECONDS)).max()))
            seconds = max(seconds, float(difference.max()))
            share = max(share, float((difference / np.maximum(reference, 1e-18)).max()))
    return allowance, share, seconds


# Arcs left out after sign-off

def left_out_arcs(pending_path):
    """Arc states listed on the pending list as left out, by (cell, corner, arc key)."""
    path = Path(pending_path)
    if not path.is_file():
        raise nominal.CharacterisationError(f"pending list {path} is missing")
    found = set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("heskew-arc:"):
            continue
        match = LEFT_OUT_KEY.match(line)
        if not match or len(line[match.end():].split()) < 3:
            raise nominal.CharacterisationError(f"{path}:{number}: a left-out row is heskew-arc:CELL/CORNER/ARC and a reason")
        found.add((match["cell"], match["corner"], match["arc"]))
    return found


def absent_cells(pending_path):
    """Cells listed as absent at a corner, by (full cell name, corner)."""
    path = Path(pending_path)
    if not path.is_file():
        raise nominal.CharacterisationError(f"pending list {path} is missing")
    found = set()
    for line in path.read_text().splitlines():
        match = ABSENT_KEY.match(line)
        if match:
            found.add((match["cell"], match["corner"]))
    return found


def unlisted(results, listed):
    """Arc states that the run left out but the pending list does not name."""
    return sorted(f"heskew-arc:{arcs_module.short_name(result.cell)}/{result.corner}/{key}  {reason}"
                  for result in results for key, reason in result.left_out.items()
                  if (arcs_module.short_name(result.cell), result.corner, key) not in listed)


# Liberty assembly

def liberty_cell(kit, result, skipped, fitted=None):
    """A Liberty cell from nominal results, with the LVF groups of every state that has fitted moments."""
    cell = result.cell
    inputs, outputs = arcs_module.CELLS[cell]
    pins = []
    for pin in inputs:
        capacitance = result.capacitance.get(pin)
        if not capacitance:
            raise nominal.CharacterisationError(f"{cell} at {result.corner} has no capacitance for {pin}")
        rise, fall = (capacitance[edge] * 1e12 for edge in ("rise", "fall"))
        pins.append(liberty.Pin(pin, "input", capacitance=(rise + fall) / 2, rise_capacitance=rise, fall_capacitance=fall))
    for pin, function in outputs.items():
        timings = []
        for key, tables in result.tables.items():
            state = tables.state
            if state.pin != pin or key in result.left_out or (arcs_module.short_name(cell), result.corner, key) in skipped:
                continue
            liberty_tables = {TABLE_NAMES[kind, edge]: liberty.Table([s * 1e9 for s in tables.slews], [c * 1e12 for c in tables.loads],
                                                                     (tables.values[kind, edge] * 1e9).tolist())
                              for kind, edge in TABLE_NAMES}
            ocv = lvf.liberty_groups((fitted or {}).get((arcs_module.short_name(cell), key)), liberty_tables,
                                     f"{arcs_module.short_name(cell)} {key} at {result.corner}")
            timings.append(liberty.Timing(state.related_pin, state.timing_sense, state.when, ocv=ocv, **liberty_tables))
        pins.append(liberty.Pin(pin, "output", function=function, max_capacitance=result.loads[-1] * 1e12, timing=timings))
    return liberty.Cell(cell, kit.area(cell), re.sub(r"_\d+$", "", cell), pins)


def write_library(kit, corner_name, results, folder, skipped=(), fitted=None):
    corner = kit_module.corner(corner_name)
    header = {key: value for key, value in kit.header.conventions.items() if key != "delay_model"}
    cells = [liberty_cell(kit, result, set(skipped), fitted) for result in results]
    library = liberty.Library(f"heskew__{corner_name}", corner_name, corner.vdd, corner.temp, kit.header.process,
                              header, cells, GENERATOR)
    path = Path(folder) / f"heskew__{corner_name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write(library, path)
    return path
