import hashlib
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

KITS = ("sky130A",)
LIBRARY = "sky130_fd_sc_hd"
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
HEADER_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"

# Header attributes that our Liberty files repeat
CONVENTIONS = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = (
    Corner("tt_025C_1v80", "tt", 1.80, 25.0),
    Corner("tt_025C_1v20", "tt", 1.20, 25.0),
    Corner("tt_025C_0v90", "tt", 0.90, 25.0),
)


def corner(name):
    for one in CORNERS:
        if one.name == name:
            return one
    raise KitError(f"unknown corner {name!r}; known: {', '.join(one.name for one in CORNERS)}")


@dataclass
class Header:
    conventions: dict
    voltage: float
    temperature: float
    process: float

    def threshold(self, name, edge):
        return float(self.conventions[f"{name}_threshold_pct_{edge}"]) / 100

    @property
    def time_scale(self):
        return _unit_scale(self.conventions["time_unit"], "s")

    @property
    def capacitance_scale(self):
        scale, unit = self.conventions["capacitive_load_unit"]
        return float(scale) * _unit_scale(f"1{unit}", "f")


@dataclass
class Kit:
    name: str
    root: Path
    header: Header = field(default=None, repr=False)

    @property
    def combined(self):
        return self.root / "libs.tech/combined/sky130.lib.spice"

    @property
    def netlist(self):
        return self.root / f"libs.ref/{LIBRARY}/spice/{LIBRARY}.spice"

    @property
    def lef(self):
        return self.root / f"libs.ref/{LIBRARY}/lef/{LIBRARY}.lef"

    @property
    def header_liberty(self):
        return self.root / f"libs.ref/{LIBRARY}/lib/{HEADER_LIBERTY}"

    def cell_name(self, short):
        name = short if short.startswith(LIBRARY + "__") else f"{LIBRARY}__{short}"
        if name not in self.subcircuits():
            raise KitError(f"{name} is not a cell of {self.netlist}")
        return name

    def subcircuits(self):
        if not hasattr(self, "_subcircuits"):
            self._subcircuits = read_subcircuits(self.netlist)
        return self._subcircuits

    def ports(self, cell):
        return self.subcircuits()[self.cell_name(cell)][0]

    def transistors(self, cell):
        return sum(1 for line in self.subcircuits()[self.cell_name(cell)][1] if line[:1].upper() in "XM")

    def area(self, cell):
        name = self.cell_name(cell)
        text = self.lef.read_text()
        found = re.search(rf"^MACRO {re.escape(name)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M | re.S)
        if not found:
            raise KitError(f"{self.lef} has no SIZE for {name}")
        return round(float(found[1]) * float(found[2]), 6)


def _unit_scale(text, base):
    found = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([munpf]?)" + base + r"\s*", str(text), re.I)
    if not found:
        raise KitError(f"unit {text!r} is not a {base} unit")
    prefix = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[found[2].lower()]
    return float(found[1]) * prefix


def find(name=None, pdk_root=None):
    name = name or os.environ.get("PDK") or "sky130A"
    if name not in KITS:
        raise KitError(f"kit {name!r} is not supported; Heskew runs on {', '.join(KITS)}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(root) / name
    if not folder.is_dir():
        raise KitError(f"kit {name} is not installed under {root}")
    kit = Kit(name, folder)
    for path in (kit.combined, kit.netlist, kit.header_liberty, kit.lef):
        if not path.is_file():
            raise KitError(f"kit {name} lacks {path}")
    kit.header = read_header(kit.header_liberty)
    return kit


# Liberty header

def header_text(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path} does not exist")
    text = path.read_text(errors="replace")
    found = re.search(r"^\s*cell\s*\(", text, re.M)
    if not found:
        raise KitError(f"{path} has no cell group, so its header has no end")
    return text[:found.start()] + "}\n"


def read_header(path):
    from liberty.parser import parse_liberty

    text = header_text(path)
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise KitError(f"{path}: the header does not parse: {str(error).splitlines()[0][:200]}") from None

    conventions = {}
    for key in CONVENTIONS:
        if key == "capacitive_load_unit":
            values = [attribute.value for attribute in library.attributes if attribute.name == key]
            if not values or len(values[0]) != 2:
                raise KitError(f"{path}: header lacks capacitive_load_unit")
            conventions[key] = (float(values[0][0]), str(values[0][1]).strip('"').lower())
            continue
        value = library.get(key)
        if value is None:
            raise KitError(f"{path}: header lacks {key}")
        conventions[key] = _plain(value)

    for key in CONVENTIONS:
        if "threshold_pct" in key and not 0 < float(conventions[key]) < 100:
            raise KitError(f"{path}: {key} = {conventions[key]} is not a percentage")
    if float(conventions["slew_derate_from_library"]) <= 0:
        raise KitError(f"{path}: slew_derate_from_library must be positive")

    operating = library.get_groups("operating_conditions")
    if not operating:
        raise KitError(f"{path}: header has no operating_conditions")
    one = operating[0]
    try:
        voltage, temperature, process = (float(_plain(one[key])) for key in ("voltage", "temperature", "process"))
    except (KeyError, TypeError, ValueError):
        raise KitError(f"{path}: operating_conditions lack voltage, temperature or process") from None
    return Header(conventions, voltage, temperature, process)


def _plain(value):
    text = str(value).strip().strip('"')
    try:
        return float(text)
    except ValueError:
        return text


# Cell netlists

def read_subcircuits(path):
    found, name = {}, None
    for line in _statements(Path(path).read_text().splitlines()):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            name, body = words[1], []
            ports = [word for word in words[2:] if "=" not in word]
        elif head == ".ends" and name:
            found[name] = (ports, body)
            name = None
        elif name:
            body.append(line)
    return found


def _statements(lines):
    statement = None
    for line in lines:
        if line.startswith("+"):
            if statement is not None:
                statement += " " + line[1:]
            continue
        if statement is not None:
            yield statement
        statement = "" if line.lstrip().startswith("*") else line
    if statement is not None:
        yield statement


# Model subset

def section_files(library, section):
    text = Path(library).read_text()
    found = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, re.M | re.S)
    if not found:
        raise KitError(f"{library} has no section {section}")
    lines = []
    for line in found[1].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".include":
            lines += _expand(Path(library).parent / words[1].strip("\"'"))
        elif words[0].lower() == ".lib":
            inner = Path(library).parent / words[1].strip("\"'")
            lines += [(line_path, body) for line_path, body in section_files(inner, words[2])]
        else:
            lines.append((Path(library), line))
    return lines


def _expand(path):
    path = path.resolve()
    if not path.is_file():
        raise KitError(f"model file {path} is missing")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            lines += _expand(path.parent / words[1].strip("\"'"))
        else:
            lines.append((path, line))
    return lines


def model_subset(library, section, devices=DEVICES):
    """Keep every top-level .param and .option and the subcircuits of the devices that the cells use, in their original order."""
    kept, inside, keep_block, block = [], False, False, []
    pending_param = False
    for _, line in section_files(library, section):
        words = line.split()
        head = words[0].lower() if words else ""
        if inside:
            block.append(line)
            if head == ".ends":
                if keep_block:
                    kept += block
                inside, block = False, []
            continue
        if head == ".subckt":
            inside, block = True, [line]
            keep_block = len(words) > 1 and words[1] in devices
            pending_param = False
            continue
        # The kit sets its length scale with .option, so those stay too
        if head in (".param", ".option", ".options"):
            kept.append(line)
            pending_param = True
        elif line.startswith("+") and pending_param:
            kept.append(line)
        elif head and not head.startswith("*"):
            pending_param = False
    missing = [device for device in devices if not any(re.match(rf"\.subckt\s+{device}\s", line, re.I) for line in kept)]
    if missing:
        raise KitError(f"section {section} of {library} defines no {', '.join(missing)}")
    return "\n".join(kept) + "\n"


MISMATCH_SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$", re.I | re.M)


def switch_mismatch_off(text):
    """The same subset with the kit's mismatch switch at 0, so that a Monte Carlo deck can run nominal under its own
    settings and windows."""
    found = MISMATCH_SWITCH.findall(text)
    if len(found) != 1:
        raise KitError(f"the model subset sets MC_MM_SWITCH=1 {len(found)} times, not once")
    return MISMATCH_SWITCH.sub(".param MC_MM_SWITCH=0", text)


def write_model_subset(kit, section, folder, mismatch=True):
    text = model_subset(kit.combined, section)
    if not mismatch:
        text = switch_mismatch_off(text)
    title = f"* model subset of {kit.combined} section {section}{'' if mismatch else ' with mismatch off'}, generated by heskew\n"
    text = title + text
    digest = hashlib.sha256(text.encode()).hexdigest()[:12]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{kit.name}_{section}{'' if mismatch else '_off'}_{digest}.spice"
    if not path.is_file():
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(text)
        temporary.replace(path)
    return path


def model_lines(kit, section, models="subset", folder="build/models", mismatch=True):
    if models == "full":
        if not mismatch:
            raise KitError("mismatch can be switched off only in the model subset")
        return f".lib {kit.combined} {section}"
    if models != "subset":
        raise KitError(f"models must be subset or full, not {models!r}")
    return f".include {write_model_subset(kit, section, folder, mismatch).resolve()}"
