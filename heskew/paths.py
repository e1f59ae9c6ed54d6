import re
from dataclasses import dataclass
from pathlib import Path as FilePath

from . import arcs as arcs_module

PATH_FOLDER = FilePath(__file__).resolve().parent.parent / "tests" / "cases" / "paths"
LIBRARY_PREFIX = "sky130_fd_sc_hd__"
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class PathError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    """One cell of a path, timed from its related pin to its output with the side inputs held."""
    cell: str
    related_pin: str
    pin: str
    side: tuple
    extra: float  # farads on the output net, besides the next stage's pin

    @property
    def state(self):
        for state in arcs_module.cell_arcs(self.cell):
            if state.related_pin == self.related_pin and state.pin == self.pin and state.side == self.side:
                return state
        raise PathError(f"{arcs_module.short_name(self.cell)} {self.related_pin} to {self.pin} "
                        f"with {self.side_text()} is not a sensitising state")

    def side_text(self):
        return ",".join(f"{name}={level}" for name, level in self.side) or "-"


@dataclass(frozen=True)
class Path:
    name: str
    input_slew: float  # seconds, 20 to 80% at the path input
    stages: tuple

    def net_edge(self, index, input_edge):
        """The edge on net index (0 is the path input) that an input edge makes."""
        edge = input_edge
        for stage in self.stages[:index]:
            edge = stage.state.output_edge(edge)
        return edge

    def output_edge(self, input_edge):
        return self.net_edge(len(self.stages), input_edge)


# Reading

def _number(text, what, where):
    try:
        value = float(text)
    except ValueError:
        raise PathError(f"{where}: {what} {text!r} is not a number") from None
    if not value >= 0 or value == float("inf"):
        raise PathError(f"{where}: {what} {text!r} must be a finite number, zero or more")
    return value


def _side(text, cell, related, where):
    inputs = arcs_module.CELLS[cell][0]
    others = [pin for pin in inputs if pin != related]
    if text == "-":
        levels = {}
    else:
        levels = {}
        for item in text.split(","):
            found = re.fullmatch(r"([A-Za-z_]\w*)=([01])", item)
            if not found:
                raise PathError(f"{where}: side input {item!r} is not PIN=0 or PIN=1")
            if found[1] in levels:
                raise PathError(f"{where}: side input {found[1]} is given twice")
            levels[found[1]] = int(found[2])
    if sorted(levels) != sorted(others):
        raise PathError(f"{where}: side inputs must be exactly {', '.join(others) or 'none'}, not {text}")
    return tuple((pin, levels[pin]) for pin in others)


def parse(text, name):
    if not NAME.fullmatch(name):
        raise PathError(f"path name {name!r} is not a plain name")
    slew, stages = None, []
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{name}:{number}"
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "input_slew_ns":
            if len(words) != 2 or slew is not None:
                raise PathError(f"{where}: one input_slew_ns line with one value")
            slew = _number(words[1], "input slew", where) * 1e-9
            if slew == 0:
                raise PathError(f"{where}: the input slew must be above zero")
        elif words[0] == "stage":
            if len(words) != 6:
                raise PathError(f"{where}: a stage is 'stage CELL RELATED OUTPUT SIDES EXTRA_FF'")
            cell = LIBRARY_PREFIX + words[1]
            if cell not in arcs_module.CELLS:
                raise PathError(f"{where}: {words[1]} is not a cell that Heskew characterises")
            inputs, outputs = arcs_module.CELLS[cell]
            if words[2] not in inputs or words[3] not in outputs:
                raise PathError(f"{where}: {words[1]} has no input {words[2]} or no output {words[3]}")
            stage = Stage(cell, words[2], words[3], _side(words[4], cell, words[2], where),
                          _number(words[5], "extra load", where) * 1e-15)
            try:
                stage.state
            except PathError as error:
                raise PathError(f"{where}: {error}") from None
            stages.append(stage)
        else:
            raise PathError(f"{where}: unknown line {line.strip()!r}")
    if slew is None:
        raise PathError(f"{name}: no input_slew_ns line")
    if not stages:
        raise PathError(f"{name}: no stage")
    return Path(name, slew, tuple(stages))


def read(path):
    path = FilePath(path)
    if not path.is_file():
        raise PathError(f"path description {path} is missing")
    return parse(path.read_text(), path.stem)


def read_all(folder=PATH_FOLDER):
    files = sorted(FilePath(folder).glob("*.path"))
    if not files:
        raise PathError(f"no path descriptions in {folder}")
    return [read(file) for file in files]


def net(index, count):
    """Net names along a path: the input port, the nets between stages and the output port."""
    if index == 0:
        return "in"
    if index == count:
        return "out"
    return f"n{index}"
