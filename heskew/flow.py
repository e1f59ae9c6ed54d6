import json
import re
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from . import kit as kit_module
from . import liberty, nominal

DEFAULT_CELLS = ("sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand3_2")
DEFAULT_CORNERS = tuple(corner.name for corner in kit_module.CORNERS)
GENERATOR = "heskew liberty (heskew/liberty.py, from the nominal tables of heskew characterize)"
TABLE_NAMES = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
               ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}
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


def unlisted(results, listed):
    """Arc states that the run left out but the pending list does not name."""
    return sorted(f"heskew-arc:{arcs_module.short_name(result.cell)}/{result.corner}/{key}  {reason}"
                  for result in results for key, reason in result.left_out.items()
                  if (arcs_module.short_name(result.cell), result.corner, key) not in listed)


# Liberty assembly

def liberty_cell(kit, result, skipped):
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
            timings.append(liberty.Timing(state.related_pin, state.timing_sense, state.when, **liberty_tables))
        pins.append(liberty.Pin(pin, "output", function=function, max_capacitance=result.loads[-1] * 1e12, timing=timings))
    return liberty.Cell(cell, kit.area(cell), re.sub(r"_\d+$", "", cell), pins)


def write_library(kit, corner_name, results, folder, skipped=()):
    corner = kit_module.corner(corner_name)
    header = {key: value for key, value in kit.header.conventions.items() if key != "delay_model"}
    cells = [liberty_cell(kit, result, set(skipped)) for result in results]
    library = liberty.Library(f"heskew__{corner_name}", corner_name, corner.vdd, corner.temp, kit.header.process,
                              header, cells, GENERATOR)
    path = Path(folder) / f"heskew__{corner_name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write(library, path)
    return path
