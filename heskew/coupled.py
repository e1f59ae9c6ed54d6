import argparse
import hashlib
import json
import math
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from . import chain as chain_module, decks, flow, kit as kit_module, montecarlo, paths as paths_module
from . import moments as moments_module, rerun as rerun_module
from .runner import Deck, run_decks
from .study import CELLS, RECEIVERS, RATIO_AIM, RATIO_LIMIT, StudyError, driver_state, middle, paired_ratio

EDGES = ("rise", "fall")

# A device with this multiplicity keeps its nominal figures, since the kit's device subcircuits divide the mismatch
# term by sqrt(l*w*mult) and use mult nowhere else. It still takes its draw.
QUIET_MULT = 1e12

ACTIVE_CELL = "sky130_fd_sc_hd__buf_1"

# The active drivers by model name. The stronger cell is a kit buffer that the library does not characterise, tried at
# 0.9 V where buf_1 is weak against a receiver's pin (design review C4 and G2).
ACTIVE_CELLS = {"active": ACTIVE_CELL, "strong": "sky130_fd_sc_hd__buf_4"}
ACTIVE_MODELS = tuple(ACTIVE_CELLS)

# Drive of each active cell against buf_1's, by the count of its output fingers, for the first guess of its net load
ACTIVE_STRENGTH = {"active": 1.0, "strong": 4.0}
SOURCES = ("coupled", "waveform", "active", "resistance")
CANDIDATES = SOURCES[1:]

# The driver model of the Monte Carlo tables, chosen on the study below, and the model of each cell's present tables by
# corner and output edge where it is not the driver waveform
MODEL = "active"
TABLE_MODELS = {(cell, "tt_025C_0v90", edge): "active"
                for cell, edge in (("a21oi_1", "rise"), ("a21oi_1", "fall"), ("buf_1", "rise"), ("buf_1", "fall"),
                                   ("fa_1", "rise"), ("fa_1", "fall"),
                                   ("inv_8", "rise"), ("mux2i_1", "rise"), ("nand2_1", "rise"), ("nand2_1", "fall"),
                                   ("nand3_2", "rise"), ("xnor2_1", "rise"), ("xnor2_1", "fall"))}


def table_model(cell, corner, output_edge):
    return TABLE_MODELS.get((cell, corner, output_edge), "waveform")


def active_state(model):
    """The arc state that an active driver switches through, A to X of a buffer."""
    cell = ACTIVE_CELLS[model]
    if cell in arcs_module.CELLS:
        return arcs_module.cell_arcs(cell)[0]
    return arcs_module.ArcState(cell, "A", "X", "positive_unate")


def cell_outputs(cell):
    return arcs_module.CELLS[cell][1] if cell in arcs_module.CELLS else {"X": "A"}

POINTS = ("light", "middle", "heavy", "path")
# Candidates and the coupled pair share each receiver's draws and their arrivals mostly correlate at 0.99 and more, so 100
# samples keep a ratio's paired interval narrow (a median width of 0.005 in run 2026-12-21-c)
SAMPLES = 100
BLOCK = 20

# Sizing of the active driver's net and the resistance source's edges, by count of nominal rounds
SIZING_ROUNDS = 8
SIZING_SHARE = 0.005

# The resistance source puts 0.3 of the faster edge's 20 to 80% time into its RC with the receiver's pin
RC_SHARE = 0.3
LN4 = math.log(4.0)

# xnor2_1 into xnor2_1 at 1.2 and 1.8 V finds no operating point within the chain decks' 300 Newton iterations, and
# ngspice then warns on its gmin stepping, so the study's decks allow 1,000. This changes how the operating point is
# found, not the answer.
OPTIONS = chain_module.OPTIONS.replace("itl1=300", "itl1=1000")

GMIN_WARNING = "gmin stepping failed"

# First window of the nominal runs, grown four times where a crossing is missing
SETTLE = {"tt_025C_1v80": 5e-9, "tt_025C_1v20": 15e-9, "tt_025C_0v90": 60e-9}
WINDOW_GROWTH = 4


class CoupledError(StudyError):
    pass


# Quiet copies of the cells

def quiet_name(cell):
    return f"{cell}__quiet"


def quiet_text(netlist_text, cells):
    """Each cell's subcircuit again under its quiet name, with every device at the quiet multiplicity."""
    lines = netlist_text.splitlines()
    found = []
    for cell in cells:
        start = next((k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)), None)
        if start is None:
            raise CoupledError(f"the kit netlist has no subcircuit {cell}")
        body = [f".subckt {quiet_name(cell)} {lines[start].split(None, 2)[2]}"]
        devices = 0
        for line in lines[start + 1:]:
            words = line.split()
            if words and words[0].lower() == ".ends":
                break
            if line.startswith("+"):
                raise CoupledError(f"{cell} has a continued line, which the quiet copy does not follow")
            if words and words[0][0] in "xX" and any(word.startswith("sky130_fd_pr__") for word in words):
                if any(word.lower().startswith("mult=") for word in words):
                    raise CoupledError(f"{cell} gives a device its own mult already: {line.strip()}")
                body.append(f"{line.rstrip()} mult={QUIET_MULT:g}")
                devices += 1
            elif words and not words[0].startswith("*"):
                raise CoupledError(f"{cell} holds a line that is not a kit device: {line.strip()}")
        else:
            raise CoupledError(f"the subcircuit {cell} has no .ends")
        if not devices:
            raise CoupledError(f"the subcircuit {cell} has no device")
        found += body + [".ends"]
    return "\n".join(found) + "\n"


def quiet_netlist(kit, folder):
    text = (f"* quiet copies of the cells of {kit.netlist}, every device at mult={QUIET_MULT:g}, generated by heskew\n"
            + quiet_text(Path(kit.netlist).read_text(), list(arcs_module.CELLS)))
    drivers = [cell for cell in ACTIVE_CELLS.values() if cell not in arcs_module.CELLS]
    if drivers:
        text += quiet_text(Path(kit.netlist).read_text(), drivers)
    path = Path(folder) / f"quiet_{hashlib.sha256(text.encode()).hexdigest()[:12]}.spice"
    if not path.is_file():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return path


# Pairs and their points

@dataclass(frozen=True)
class Pair:
    """One driver state into one receiver state at one point, with what every source needs."""
    corner: str
    driver: object
    receiver: object
    point: str
    total: float               # the driver's load as the calculator looks it up, net plus the receiver's pin
    net: float                 # capacitance on the net besides the receiver's pin
    receiver_load: float
    driver_slew: float
    calculated: tuple = ()     # the driver table's output slew by net edge, the receiver's lookup slew
    floors: tuple = ()         # the active driver's pin slew with no load of its own, input at the target, by net edge
    active_loads: tuple = ()   # the active driver's net capacitance by net edge, None below its floor
    active_slews: tuple = ()   # the pin's nominal 20 to 80% time under the active driver, by net edge
    resistance: float = 0.0
    resistance_inputs: tuple = ()  # the resistance source's own edge slews by net edge
    resistance_slews: tuple = ()
    real_slews: tuple = ()     # the coupled net's nominal 20 to 80% time by net edge
    settle: float = 0.0
    step: float = 0.0
    active_model: str = "active"
    other_load: float = 0.0     # capacitance on each of the receiver's other outputs

    @property
    def label(self):
        if self.driver is None:
            return f"{arcs_module.short_name(self.receiver.cell)}/{self.receiver.key} {self.point}"
        return (f"{arcs_module.short_name(self.driver.cell)}/{self.driver.key} into "
                f"{arcs_module.short_name(self.receiver.cell)}/{self.receiver.key} {self.point}")

    def driver_edge(self, net_edge):
        """The driver's input edge that makes a net edge."""
        return next(edge for edge in EDGES if self.driver.output_edge(edge) == net_edge)

    @property
    def driver_first_level(self):
        return 0 if self.driver_edge("rise") == "rise" else 1


def path_nets(path_list):
    """The heaviest net besides the next pin that any probe path puts before each cell."""
    found = {}
    for path in path_list:
        for before, after in zip(path.stages, path.stages[1:]):
            found[after.cell] = max(found.get(after.cell, 0.0), before.extra)
    return found


def pair_points(corner, grids, results, path_list):
    """Four points of each of the 48 pairs. The calculator's load is on the driver's grid at each, from the receiver's
    pin alone (or the grid's first load if that is heavier) to the grid's last load, and the heaviest probe-path net."""
    heaviest = path_nets(path_list)
    found = []
    for number, cell in enumerate(CELLS):
        grid = grids[corner, arcs_module.short_name(cell)]
        driver = driver_state(cell, results[cell].tables, grid)
        for receiver_cell in RECEIVERS:
            states = arcs_module.cell_arcs(receiver_cell)
            receiver = states[number % len(states)]
            pin = max(results[receiver_cell].capacitance[receiver.related_pin].values())
            lightest = max(grid[1][0], pin)
            totals = {"light": lightest, "middle": math.sqrt(lightest * grid[1][-1]), "heavy": grid[1][-1],
                      "path": min(heaviest.get(receiver_cell, 0.0) + pin, grid[1][-1])}
            receiver_load = middle(grids[corner, arcs_module.short_name(receiver_cell)][1])
            for point in POINTS:
                found.append(Pair(corner, driver, receiver, point, totals[point], max(totals[point] - pin, 0.0),
                                  receiver_load, middle(grid[0])))
    return found


def calculated_slews(pair, results):
    """The driver table's output slew into the net and the receiver's pin, bilinear as OpenSTA looks it up."""
    tables = results[pair.driver.cell].tables[pair.driver.key]
    capacitance = results[pair.receiver.cell].capacitance[pair.receiver.related_pin]
    return tuple(tables.at("slew", edge, pair.driver_slew, pair.net + capacitance[edge]) for edge in EDGES)


# Decks

@dataclass(frozen=True)
class Slot:
    """One receiver of a deck and what drives it, by source."""
    source: str
    slews: tuple = ()          # the source's own edges by net edge: the driver's input for coupled
    active_load: float = 0.0
    resistance: float = 0.0
    edge: str = ""             # the one net edge that an active slot is sized for
    model: str = "active"      # the active driver's model, which names its cell


def stimulus(slews, settle, first_level, kit):
    header = kit.header
    lower, upper = header.threshold("slew_lower", "rise"), header.threshold("slew_upper", "rise")
    derate = float(header.conventions["slew_derate_from_library"])
    return decks.stimulus(tuple(slews), settle, first_level, lower, upper, derate)


def slot_stimulus(kit, pair, slot, settle):
    first = pair.driver_first_level if slot.source == "coupled" else 0
    return stimulus(slot.slews, settle, first, kit)


def reference_node(slot, k):
    return {"coupled": f"d{k}", "waveform": f"n{k}", "active": f"i{k}", "resistance": f"s{k}"}[slot.source]


def _cell_line(kit, name, cell, state, nodes, subcircuit):
    outputs = cell_outputs(cell)
    nodes = dict(nodes)
    nodes |= {pin: nodes.get(pin) or f"{name}_{pin.lower()}" for pin in outputs}
    return f"{name} {decks.ports(kit.ports(cell), state, 0, outputs, nodes)} {subcircuit}"


def output_level(state):
    """The receiver's output before the first edge, with its input low."""
    inputs = dict(state.side) | {state.related_pin: 0}
    return arcs_module.Function(arcs_module.CELLS[state.cell][1][state.pin])(inputs)


def deck_text(kit, corner, pair, slots, settle, step, models, quiet, seed, options=None, common=None,
              title="coupled", nodeset=True):
    """Receivers of one pair, one a slot, each behind the pair's quiet driver. Whatever only one source needs comes after
    the last receiver, so every source's receivers take the same draws. With common slews, every receiver is driven from
    one ideal edge instead, and each source's own parts drive nodes of their own."""
    vdd = corner.vdd
    options = options or OPTIONS
    receivers, after, measures, stims = [], [], [], []
    driver, receiver = pair.driver, pair.receiver
    for k, slot in enumerate(slots):
        stim = slot_stimulus(kit, pair, slot, settle)
        stims.append(stim)
        feeds = common is None
        net = f"n{k}" if feeds else f"u{k}"

        # Under a common edge each source's own edges stay at their first level, so that only the draws differ
        def source(node, stim=stim):
            if feeds:
                return f"{node} vgnd pwl({stim.pwl(vdd)})"
            return f"{node} vgnd {stim.points(vdd)[0][1]:g}"

        # Quiet driver, in its place in every source
        if driver is None:
            pass
        elif slot.source == "coupled":
            receivers.append(f"vd{k} {source(f'd{k}')}")
            receivers.append(_cell_line(kit, f"xd{k}", driver.cell, driver, {driver.related_pin: f"d{k}", driver.pin: net},
                                        quiet_name(driver.cell)))
            if pair.net > 0:
                receivers.append(f"cn{k} {net} vgnd {pair.net:.6e}")
        else:
            level = "vgnd" if pair.driver_first_level == 0 else "vpwr"
            receivers.append(_cell_line(kit, f"xd{k}", driver.cell, driver, {driver.related_pin: level, driver.pin: f"q{k}"},
                                        quiet_name(driver.cell)))

        # Receiver
        receivers.append(_cell_line(kit, f"xr{k}", receiver.cell, receiver, {receiver.related_pin: f"n{k}", receiver.pin: f"o{k}"},
                                    receiver.cell))
        receivers.append(f"cr{k} o{k} vgnd {pair.receiver_load:.6e}")
        if pair.other_load > 0:
            for pin in cell_outputs(receiver.cell):
                if pin != receiver.pin:
                    receivers.append(f"cr{k}{pin.lower()} xr{k}_{pin.lower()} vgnd {pair.other_load:.6e}")
        if nodeset:
            receivers.append(f".nodeset v(n{k})=0 v(o{k})={output_level(receiver) * vdd:g}")

        # What only this source needs
        if slot.source == "waveform":
            after.append(f"vw{k} {source(net)}")
        elif slot.source == "active":
            after.append(f"va{k} {source(f'i{k}')}")
            cell = ACTIVE_CELLS[slot.model]
            after.append(_cell_line(kit, f"xa{k}", cell, active_state(slot.model), {"A": f"i{k}", "X": net}, quiet_name(cell)))
            if slot.active_load > 0:
                after.append(f"ca{k} {net} vgnd {slot.active_load:.6e}")
        elif slot.source == "resistance":
            after.append(f"vs{k} {source(f's{k}')}")
            after.append(f"rs{k} s{k} {net} {slot.resistance:.6e}")
        elif slot.source != "coupled":
            raise CoupledError(f"unknown source {slot.source}")
        if common is not None:
            after.append(f"vc{k} n{k} vgnd pwl({stimulus(common, settle, 0, kit).pwl(vdd)})")
        measures += _measures(kit, corner, pair, slot, k, common)
    stop = max(stim.stop for stim in stims) if common is None else stimulus(common, settle, 0, kit).stop
    return decks.template("nominal.sp").format(
        purpose=title, cell=" ".join(arcs_module.short_name(item.cell) for item in (driver, receiver) if item is not None),
        corner=corner.name, part=f"{pair.label} {slots[0].source}", models=f"{models}",
        netlist=f"{kit.netlist}\n.include {quiet}", temp=f"{corner.temp:g}",
        options=f"{options}\n.options seed={seed}", vdd=f"{vdd:g}", instances="\n".join(receivers + after),
        step=f"{step:.4e}", stop=f"{stop:.6e}", measures="\n".join(measures))


def _measures(kit, corner, pair, slot, k, common):
    header, vdd = kit.header, corner.vdd
    lines = []
    reference = f"n{k}" if common is not None else reference_node(slot, k)
    for edge in EDGES:
        output_edge = pair.receiver.output_edge(edge)
        source_edge = pair.driver_edge(edge) if slot.source == "coupled" and common is None else edge
        lower, upper = header.threshold("slew_lower", edge) * vdd, header.threshold("slew_upper", edge) * vdd
        first, second = (lower, upper) if edge == "rise" else (upper, lower)
        out_lower, out_upper = (header.threshold(name, output_edge) * vdd for name in ("slew_lower", "slew_upper"))
        out_first, out_second = (out_lower, out_upper) if output_edge == "rise" else (out_upper, out_lower)
        lines += [
            f".meas tran r_{k}_{edge} when v({reference})={header.threshold('input', source_edge) * vdd:.6g} {source_edge}=1",
            f".meas tran n_{k}_{edge} when v(n{k})={header.threshold('input', edge) * vdd:.6g} {edge}=1",
            f".meas tran m_{k}_{edge} trig v(n{k}) val={first:.6g} {edge}=1 targ v(n{k}) val={second:.6g} {edge}=1",
            f".meas tran o_{k}_{edge} when v(o{k})={header.threshold('output', output_edge) * vdd:.6g} {output_edge}=1",
            f".meas tran p_{k}_{edge} trig v(o{k}) val={out_first:.6g} {output_edge}=1 "
            f"targ v(o{k}) val={out_second:.6g} {output_edge}=1"]
    return lines


INSTANCE = re.compile(r"^(x\S+)\s.*\s(\S+)\s*$", re.I)


def instance_order(text):
    """The subcircuit instances of a deck up to its last receiver, in order, and those after it."""
    found = [(match[1].lower(), match[2]) for match in map(INSTANCE.match, text.splitlines()) if match]
    last = max((k for k, (name, _) in enumerate(found) if name.startswith("xr")), default=None)
    if last is None:
        raise CoupledError("the deck has no receiver")
    return found[:last + 1], found[last + 1:]


def check_pairing(texts):
    """Every source's deck of one block must hold the same instances in the same order up to its last receiver, with
    nothing but source parts after it."""
    orders = {source: instance_order(text) for source, text in texts.items()}
    first_source, (first, _) = next(iter(orders.items()))
    for source, (before, after) in orders.items():
        if before != first:
            raise CoupledError(f"the {source} deck's instances before its last receiver differ from the {first_source} deck's")
        stray = [name for name, _ in after if not name.startswith("xa")]
        if stray:
            raise CoupledError(f"the {source} deck holds {', '.join(stray)} after its last receiver")
    return first


# Reading a deck

@dataclass
class SlotFigures:
    """One slot's crossings by net edge: the source's reference, the receiver's pin and its output."""
    arrival: dict = field(default_factory=dict)   # output 50% less the reference's 50%
    pin_delay: dict = field(default_factory=dict)  # output 50% less the pin's 50%
    net_slew: dict = field(default_factory=dict)
    output_slew: dict = field(default_factory=dict)
    output_time: dict = field(default_factory=dict)
    complete: bool = True


def read_slots(measures, count):
    found = []
    for k in range(count):
        slot = SlotFigures()
        for edge in EDGES:
            values = {}
            for kind in ("r", "n", "m", "o", "p"):
                name = f"{kind}_{k}_{edge}"
                if name not in measures:
                    raise CoupledError(f"measurement {name} is missing from the results")
                value = measures[name]
                if value is not None and not math.isfinite(value):
                    raise CoupledError(f"measurement {name} is {value}")
                values[kind] = value
            if any(value is None for value in values.values()):
                slot.complete = False
                continue
            slot.arrival[edge] = values["o"] - values["r"]
            slot.pin_delay[edge] = values["o"] - values["n"]
            slot.net_slew[edge] = values["m"]
            slot.output_slew[edge] = values["p"]
            slot.output_time[edge] = values["o"]
        found.append(slot)
    return found


def needed_settle(slot_figures, kit, pair, slots, settle):
    """Quiet time after each edge that the slowest slot needs: its output's crossing past the end of the source's edge,
    plus five output slews."""
    needed = decks.LEAST_SETTLE
    for slot, figures in zip(slots, slot_figures):
        stim = slot_stimulus(kit, pair, slot, settle)
        # The first edge of every source makes the net rise
        for index, (net_edge, start) in enumerate(zip(EDGES, (stim.first_start, stim.second_start))):
            if net_edge in figures.output_time:
                end = start + stim.edge_time(index)
                needed = max(needed, figures.output_time[net_edge] - end + decks.SETTLE_FACTOR * figures.output_slew[net_edge])
    return needed


# Running

@dataclass
class Runner:
    kit: object
    corner: object
    build: Path
    workers: int | None = None
    core_seconds: float = 0.0

    def __post_init__(self):
        section = f"{self.corner.process}_mm"
        folder = self.build / "models"
        self.models = kit_module.model_lines(self.kit, section, "subset", folder)
        self.models_off = kit_module.model_lines(self.kit, section, "subset", folder, mismatch=False)
        self.quiet = quiet_netlist(self.kit, folder).resolve()

    def transistors(self, pair, slots):
        return len(slots) * slot_transistors(self.kit, pair)

    def run(self, jobs):
        """Decks of (pair, slots, settle, step, seed, mismatch) jobs, each once, once more four times longer where a slot
        misses a crossing, and once more without nodesets where the operating point needed gmin stepping that failed.
        Returns the slot figures of each job."""
        results = [None] * len(jobs)
        todo = list(range(len(jobs)))
        plain, grown = set(), set()
        for _ in range(3):
            built = []
            for number in todo:
                pair, slots, settle, step, seed_value, mismatch = jobs[number]
                text = deck_text(self.kit, self.corner, pair, slots, settle, step,
                                 self.models if mismatch else self.models_off, self.quiet, seed_value,
                                 nodeset=number not in plain)
                name = f"coupled-{self.corner.name}-{number}-{hashlib.sha256(text.encode()).hexdigest()[:8]}"
                built.append(Deck(name, text, self.transistors(pair, slots)))
            outcomes = run_decks(built, workers=self.workers, run_root=self.build / "run", cache_root=self.build / "cache")
            self.core_seconds += sum(outcome.load_seconds + outcome.run_seconds for outcome in outcomes if not outcome.cached)
            again = []
            for number, deck, outcome in zip(todo, built, outcomes):
                pair, slots, settle, step, seed_value, mismatch = jobs[number]

                # Some decks find no operating point from their nodesets, and ngspice warns on its gmin stepping, so
                # such a deck runs once more without them, which changes how the operating point is found, not the answer
                if not outcome.ok and GMIN_WARNING in outcome.error and number not in plain:
                    plain.add(number)
                    again.append(number)
                    continue
                if not outcome.ok:
                    raise CoupledError(f"deck {deck.name} ({pair.label}) failed: {outcome.error}")
                figures = read_slots(outcome.measures, len(slots))
                short = not all(item.complete for item in figures) or needed_settle(figures, self.kit, pair, slots, settle) > settle
                if short and number not in grown:
                    grown.add(number)
                    jobs[number] = (pair, slots, settle * WINDOW_GROWTH, step, seed_value, mismatch)
                    again.append(number)
                    continue
                if short:
                    raise CoupledError(f"{pair.label} {slots[0].source}: a crossing is missing after a window four times longer")
                results[number] = figures
            todo = again
            if not todo:
                break
        if todo:
            raise CoupledError(f"{len(todo)} decks without figures after their reruns")
        return results


def seed(pair, first):
    text = f"{pair.corner}|{pair.label}|{first}"
    return int.from_bytes(hashlib.sha256(text.encode()).digest()[:8], "big") % montecarlo.SEED_RANGE + 1


def slot_transistors(kit, pair):
    driver = kit.transistors(pair.driver.cell) if pair.driver is not None else 0
    return driver + kit.transistors(pair.receiver.cell) + kit.transistors(ACTIVE_CELLS[pair.active_model])


def block_size(kit, pair):
    return min(BLOCK, 400 // slot_transistors(kit, pair))


def source_slots(pair):
    """The slots of each source of a pair at its point. An active driver runs one deck a net edge, each sized for its
    edge, and none where its edge lies below the floor."""
    if pair.driver is None:
        found = {"waveform": Slot("waveform", pair.calculated)}
    else:
        found = {"coupled": Slot("coupled", (pair.driver_slew, pair.driver_slew)),
                 "waveform": Slot("waveform", pair.calculated),
                 "resistance": Slot("resistance", pair.resistance_inputs, resistance=pair.resistance)}
    for position, edge in enumerate(EDGES):
        if pair.active_loads and pair.active_loads[position] is not None:
            found[f"active-{edge}"] = Slot("active", (pair.calculated[position],) * 2, pair.active_loads[position], edge=edge,
                                           model=pair.active_model)
    return found


# Nominal set-up of every pair

def nominal_jobs(pairs, slots_of, settle):
    return [(pair, [slot], settle, 0.0, 1, False) for pair in pairs for slot in slots_of(pair)]


def with_steps(jobs, kit):
    """Each job's print step from its own first window, as one stage's deck takes it."""
    found = []
    for pair, slots, settle, _, seed_value, mismatch in jobs:
        stims = [slot_stimulus(kit, pair, slot, settle) for slot in slots]
        found.append((pair, slots, settle, decks.time_step(stims), seed_value, mismatch))
    return found


def table_guess(results, pair, target, edge):
    """The active driver's net capacitance at which buf_1's committed table gives the target slew, less the pin, scaled
    by the driver's strength where the driver is another cell, which the library has no table of."""
    tables = results[ACTIVE_CELL].tables[arcs_module.cell_arcs(ACTIVE_CELL)[0].key]
    loads = tables.loads
    pin = results[pair.receiver.cell].capacitance[pair.receiver.related_pin][edge]
    slew_in = min(max(target, tables.slews[0]), tables.slews[-1])
    low, high = loads[0], loads[-1] * 4
    for _ in range(60):
        mid = math.sqrt(low * high)
        if tables.at("slew", edge, slew_in, mid) < target:
            low = mid
        else:
            high = mid
    return max(low * ACTIVE_STRENGTH[pair.active_model] - pin, 0.0)


def size_active(runner, pairs, results, settle):
    """The active driver's floor with no load of its own at each pair's pin, and the load that gives each net edge its
    target slew, by secant rounds. An edge whose target lies below the floor gets no load."""
    kit = runner.kit
    tried = {}
    for pair in pairs:
        for position, edge in enumerate(EDGES):
            tried[pair.label, edge] = [(0.0, None), (table_guess(results, pair, pair.calculated[position], edge), None)]
    for _ in range(SIZING_ROUNDS):
        jobs, keys = [], []
        for pair in pairs:
            for position, edge in enumerate(EDGES):
                for index, (load, slew) in enumerate(tried[pair.label, edge]):
                    if slew is None:
                        jobs.append((pair, [Slot("active", (pair.calculated[position],) * 2, load, edge=edge,
                                                 model=pair.active_model)], settle, 0.0, 1, False))
                        keys.append((pair.label, edge, index))
        if not jobs:
            break
        for (label, edge, index), figures in zip(keys, runner.run(with_steps(jobs, kit))):
            load, _ = tried[label, edge][index]
            tried[label, edge][index] = (load, figures[0].net_slew[edge])
        for pair in pairs:
            for position, edge in enumerate(EDGES):
                points = tried[pair.label, edge]
                target = pair.calculated[position]
                if points[0][1] >= target or any(abs(slew / target - 1) <= SIZING_SHARE for _, slew in points):
                    continue
                points.append((next_load(points, target), None))
    floors, loads, slews = {}, {}, {}
    for pair in pairs:
        for position, edge in enumerate(EDGES):
            points = tried[pair.label, edge]
            target = pair.calculated[position]
            floors[pair.label, edge] = points[0][1]
            if points[0][1] >= target:
                loads[pair.label, edge], slews[pair.label, edge] = None, None
                continue
            best = min((point for point in points if point[1] is not None), key=lambda point: abs(point[1] / target - 1))
            if abs(best[1] / target - 1) > SIZING_SHARE:
                raise CoupledError(f"{pair.label}: the active driver's {edge} edge reached {best[1] * 1e12:.1f} ps against "
                                   f"{target * 1e12:.1f} ps after {SIZING_ROUNDS} rounds")
            loads[pair.label, edge], slews[pair.label, edge] = best
    pairs = [replace(pair, floors=tuple(floors[pair.label, edge] for edge in EDGES),
                     active_loads=tuple(loads[pair.label, edge] for edge in EDGES),
                     active_slews=tuple(slews[pair.label, edge] for edge in EDGES)) for pair in pairs]

    return pairs


def windows(runner, pairs, settle):
    """One window and print step for every source of a pair, twice the slowest need of its nominal runs."""
    kit = runner.kit
    jobs = [(pair, [slot], settle, 0.0, 1, False) for pair in pairs for slot in source_slots(pair).values()]
    figures = runner.run(with_steps(jobs, kit))
    needs = {}
    for (pair, slots, run_settle, *_), found in zip(jobs, figures):
        needs[pair.label] = max(needs.get(pair.label, 0.0), needed_settle(found, kit, pair, slots, run_settle))
    final = []
    for pair in pairs:
        window = montecarlo.WINDOW_FACTOR * needs[pair.label]
        stims = [slot_stimulus(kit, pair, slot, window) for slot in source_slots(pair).values()]
        final.append(replace(pair, settle=window, step=decks.time_step(stims)))
    return final


def set_up(runner, pairs, results):
    """Calculator slews, the coupled nets' real edges, the active driver's floor and loads and the resistance source,
    each from nominal runs on the decks' own settings."""
    kit, corner = runner.kit, runner.corner
    settle = SETTLE[corner.name]
    pairs = [replace(pair, calculated=calculated_slews(pair, results)) for pair in pairs]

    # Coupled nets
    coupled = runner.run(with_steps(nominal_jobs(pairs, lambda pair: [Slot("coupled", (pair.driver_slew,) * 2)], settle), kit))
    pairs = [replace(pair, real_slews=tuple(figures[0].net_slew[edge] for edge in EDGES)) for pair, figures in zip(pairs, coupled)]

    # Active driver
    pairs = size_active(runner, pairs, results, settle)

    # Resistance source: its own edges in secant rounds
    resistances = {}
    for pair in pairs:
        pin = max(results[pair.receiver.cell].capacitance[pair.receiver.related_pin].values())
        resistances[pair.label] = RC_SHARE * min(pair.calculated) / (LN4 * pin)
    tries = {pair.label: ([], []) for pair in pairs}
    current = {pair.label: [math.sqrt(1 - RC_SHARE ** 2) * target for target in pair.calculated] for pair in pairs}
    waiting = list(pairs)
    for _ in range(SIZING_ROUNDS):
        if not waiting:
            break
        jobs = [(pair, [Slot("resistance", tuple(current[pair.label]), resistance=resistances[pair.label])], settle, 0.0, 1, False)
                for pair in waiting]
        for pair, figures in zip(waiting, runner.run(with_steps(jobs, kit))):
            for position, edge in enumerate(EDGES):
                tries[pair.label][position].append((current[pair.label][position], figures[0].net_slew[edge]))
        still = []
        for pair in waiting:
            for position, target in enumerate(pair.calculated):
                row = tries[pair.label][position]
                best = min(row, key=lambda point: abs(point[1] / target - 1))
                current[pair.label][position] = best[0] if abs(best[1] / target - 1) <= SIZING_SHARE else next_input(row, target)
            if any(abs(min(abs(reached / target - 1) for _, reached in row)) > SIZING_SHARE
                   for row, target in zip(tries[pair.label], pair.calculated)):
                still.append(pair)
        waiting = still
    sized = []
    for pair in pairs:
        chosen, reached = [], []
        for position, target in enumerate(pair.calculated):
            best = min(tries[pair.label][position], key=lambda point: abs(point[1] / target - 1))
            if abs(best[1] / target - 1) > SIZING_SHARE:
                raise CoupledError(f"{pair.label}: the resistance source's {EDGES[position]} edge reached "
                                   f"{best[1] * 1e12:.1f} ps against {target * 1e12:.1f} ps after {SIZING_ROUNDS} rounds")
            chosen.append(best[0])
            reached.append(best[1])
        sized.append(replace(pair, resistance=resistances[pair.label], resistance_inputs=tuple(chosen),
                             resistance_slews=tuple(reached)))
    pairs = sized

    return windows(runner, pairs, settle)


def next_load(points, target):
    """The next active load by the secant through the two tries nearest the target, kept between the nearest tries on
    either side of it where there are both, since the slew grows about linearly with the load."""
    done = sorted({load: slew for load, slew in points if slew is not None}.items())
    below = [point for point in done if point[1] < target]
    above = [point for point in done if point[1] >= target]
    if below and above:
        (low, slew_low), (high, slew_high) = below[-1], above[0]
        (load_a, slew_a), (load_b, slew_b) = sorted(done, key=lambda point: abs(point[1] - target))[:2]
        if slew_a != slew_b:
            estimate = load_a + (load_b - load_a) * (target - slew_a) / (slew_b - slew_a)
            if low < estimate < high:
                return estimate
        return low + (high - low) * (target - slew_low) / (slew_high - slew_low)
    if above:
        return above[0][0] / 2
    load_a, slew_a = below[-1]
    if len(below) > 1 and load_a - below[-2][0] >= 0.1e-15 and slew_a > below[-2][1]:
        slope = (slew_a - below[-2][1]) / (load_a - below[-2][0])
        return load_a + (target - slew_a) / slope
    return max(load_a, 1e-15) * 2


def next_input(row, target):
    done = sorted(row, key=lambda point: abs(math.log(point[1] / target)))
    if len(done) == 1:
        slew_in, reached = done[0]
        return slew_in * target / reached
    (in_a, out_a), (in_b, out_b) = done[0], done[1]
    if out_a == out_b:
        return in_a * target / out_a
    value = in_a + (in_b - in_a) * (target - out_a) / (out_b - out_a)
    return value if value > 0 else in_a * target / out_a / 2


# The active driver's floor

FLOOR_ROUNDS = 4
FLOOR_GENERATOR = "python -m heskew.coupled --floors (heskew/coupled.py), the active driver's fastest edge at each receiver pin"
FLOOR_COLUMNS = ("corner", "cell", "pin", "input_edge", "floor", "first_slew")
FLOOR_NUMBERS = ("floor", "first_slew")


def floor_pairs(corner, grids, results, model="active"):
    """A stand-in pair for each receiver pin, its first arc state on that pin at the grid's middle load."""
    driver = active_state(model)
    found = []
    for cell in RECEIVERS:
        grid = grids[corner, arcs_module.short_name(cell)]
        for pin in arcs_module.CELLS[cell][0]:
            receiver = next(state for state in arcs_module.cell_arcs(cell) if state.related_pin == pin)
            found.append(Pair(corner, driver, receiver, "floor", 0.0, 0.0, middle(grid[1]), grid[0][0],
                              calculated=(grid[0][0], grid[0][0]), active_model=model))
    return found


def floors_path(folder, model="active"):
    return Path(folder) / ("floors.csv" if model == "active" else f"floors__{model}.csv")


def floors(runner, corner, grids, results, model="active"):
    """The fastest 20 to 80% time that the active driver hands each receiver pin with no load of its own: the slew that
    it gives back when its input has that slew, by rounds from the grid's first slew."""
    pairs = floor_pairs(corner, grids, results, model)
    current = {(pair.receiver.cell, pair.receiver.related_pin, edge): pair.calculated[0] for pair in pairs for edge in EDGES}
    for _ in range(FLOOR_ROUNDS):
        jobs, keys = [], []
        for pair in pairs:
            for edge in EDGES:
                key = (pair.receiver.cell, pair.receiver.related_pin, edge)
                jobs.append((pair, [Slot("active", (current[key],) * 2, 0.0, edge=edge, model=model)], SETTLE[corner], 0.0, 1,
                             False))
                keys.append(key)
        for key, figures in zip(keys, runner.run(with_steps(jobs, runner.kit))):
            current[key] = figures[0].net_slew[key[2]]
    return [{"corner": corner, "cell": arcs_module.short_name(pair.receiver.cell), "pin": pair.receiver.related_pin,
             "input_edge": edge, "floor": current[pair.receiver.cell, pair.receiver.related_pin, edge],
             "first_slew": pair.calculated[0]} for pair in pairs for edge in EDGES]


# Samples

def sample_jobs(kit, pairs, samples=SAMPLES):
    jobs, keys = [], []
    for pair in pairs:
        size = block_size(kit, pair)
        for source, slot in source_slots(pair).items():
            for first in range(0, samples, size):
                count = min(size, samples - first)
                jobs.append((pair, [slot] * count, pair.settle, pair.step, seed(pair, first), True))
                keys.append((pair.label, source, first))
    return jobs, keys


def pairing_check(kit, corner, pair, runner):
    """The decks of every source of a pair's first block, checked for the same instances in the same order."""
    size = block_size(kit, pair)
    texts = {source: deck_text(kit, corner, pair, [slot] * size, pair.settle, pair.step, runner.models, runner.quiet,
                               seed(pair, 0)) for source, slot in source_slots(pair).items()}
    return check_pairing(texts)


def collect(pairs, keys, figures):
    """Samples by pair label, source and net edge: the arrival from each source's reference, and the pin delay."""
    found = {}
    for (label, source, first), slots in sorted(zip(keys, figures), key=lambda item: item[0][2]):
        entry = found.setdefault(label, {}).setdefault(source, {"arrival": {edge: [] for edge in EDGES},
                                                                 "pin": {edge: [] for edge in EDGES}})
        for slot in slots:
            for edge in EDGES:
                entry["arrival"][edge].append(slot.arrival[edge])
                entry["pin"][edge].append(slot.pin_delay[edge])
    return {label: {source: {kind: {edge: np.array(values) for edge, values in by_edge.items()} for kind, by_edge in entry.items()}
                    for source, entry in by_source.items()} for label, by_source in found.items()}


def source_arrivals(samples, source, edge):
    """A candidate's arrivals on one net edge. The active driver's come from the deck sized for that edge, and below its
    floor the waveform's stand in."""
    if source == "active":
        return samples.get(f"active-{edge}", samples["waveform"])["arrival"][edge]
    return samples[source]["arrival"][edge]


def rows(corner, pairs, samples, run, same=None):
    found = []
    for pair in pairs:
        mine = samples[pair.label]
        for position, edge in enumerate(EDGES):
            coupled = mine["coupled"]["arrival"][edge]
            row = {"corner": corner, "driver": f"{arcs_module.short_name(pair.driver.cell)}/{pair.driver.key}",
                   "receiver": f"{arcs_module.short_name(pair.receiver.cell)}/{pair.receiver.key}", "point": pair.point,
                   "input_edge": edge, "output_edge": pair.receiver.output_edge(edge), "load": pair.total, "net": pair.net,
                   "real_slew": pair.real_slews[position], "slew": pair.calculated[position],
                   "floor": pair.floors[position], "samples": len(coupled), "coupled_mean": float(coupled.mean()),
                   "coupled_sigma": float(coupled.std(ddof=1)),
                   "pin_sigma": float(mine["coupled"]["pin"][edge].std(ddof=1)), "run": run}
            for source in CANDIDATES:
                ratio, low, high = paired_ratio(source_arrivals(mine, source, edge), coupled)
                row |= {f"{source}_ratio": ratio, f"{source}_low": low, f"{source}_high": high}
            row["active_on_waveform"] = int(pair.active_loads[position] is None)
            row["same_as"] = "heavy" if pair.label in (same or {}) else ""
            found.append(row)
    return found


COLUMNS = ("corner", "driver", "receiver", "point", "input_edge", "output_edge", "load", "net", "real_slew", "slew", "floor",
           "samples", "coupled_mean", "coupled_sigma", "pin_sigma",
           *(f"{source}_{kind}" for source in CANDIDATES for kind in ("ratio", "low", "high")), "active_on_waveform", "same_as", "run")
NUMBERS = COLUMNS[6:-2]
GENERATOR = "python -m heskew.coupled (heskew/coupled.py), the stage sigma study against the coupled pair"
KEYS = ("corner", "driver", "receiver", "point", "input_edge")


def read_rows(path):
    found = moments_module.read_table(path, GENERATOR, COLUMNS, NUMBERS)
    for row in found:
        row["samples"] = int(row["samples"])
        row["active_on_waveform"] = int(row["active_on_waveform"])
    return found


def pair_record(pair):
    return {"label": pair.label, "point": pair.point, "total": pair.total, "net": pair.net, "receiver_load": pair.receiver_load,
            "driver_slew": pair.driver_slew, "calculated": pair.calculated, "floors": pair.floors,
            "active_loads": pair.active_loads, "active_slews": pair.active_slews, "resistance": pair.resistance,
            "resistance_inputs": pair.resistance_inputs, "resistance_slews": pair.resistance_slews,
            "real_slews": pair.real_slews, "settle": pair.settle, "step": pair.step}


def from_record(pair, record):
    """A pair with the set-up that a study recorded for it."""
    if record["label"] != pair.label:
        raise CoupledError(f"the record is of {record['label']}, not {pair.label}")
    fields = {name: tuple(value) if isinstance(value, list) else value for name, value in record.items()
              if name not in ("label", "point", "generator")}
    return replace(pair, **fields)


# The first blocks of one pair point that CI runs again

RERUN_CORNER = "tt_025C_0v90"
RERUN_PAIR = "nand3_2/C-Y-A1B1 into inv_8/A-Y middle"
RERUN_GENERATOR = "python -m heskew.coupled (heskew/coupled.py), the first blocks of one pair point that CI runs again"
RERUN_COLUMNS = ("corner", "pair", "source", "input_edge", "samples", "mean", "sigma", "run")
RERUN_NUMBERS = ("samples", "mean", "sigma")


def rerun_sources(model):
    return ("coupled", "active-rise", "active-fall") if model == "active" else ("coupled", model)


def rerun_rows(kit, pair, samples, run, model):
    size = block_size(kit, pair)
    found = []
    for source in rerun_sources(model):
        if source not in samples:
            continue
        for edge in EDGES:
            if source.startswith("active-") and not source.endswith(edge):
                continue
            values = samples[source]["arrival"][edge][:size]
            found.append({"corner": pair.corner, "pair": pair.label, "source": source, "input_edge": edge, "samples": size,
                          "mean": float(np.mean(values)), "sigma": float(np.std(values, ddof=1)), "run": run})
    return found


def write_rerun(kit, pair, samples, run, folder, model):
    folder = Path(folder)
    moments_module.write_table(folder / "coupled_rerun.csv", RERUN_GENERATOR, RERUN_COLUMNS,
                               rerun_rows(kit, pair, samples, run, model), ("source", "input_edge"))
    (folder / "coupled_rerun.json").write_text(json.dumps({"generator": RERUN_GENERATOR, **pair_record(pair)}, indent=1) + "\n")


def rerun_check(kit, folder, grids, committed, build, model, workers=None):
    """The committed first blocks of one pair point run again from its committed set-up. Returns the largest departure as
    a share of the allowance of 1% or 0.5 ps, with the figure that gave it."""
    folder = Path(folder)
    rows = moments_module.read_table(folder / "coupled_rerun.csv", RERUN_GENERATOR, RERUN_COLUMNS, RERUN_NUMBERS)
    path = folder / "coupled_rerun.json"
    if not path.is_file():
        raise CoupledError(f"{path} is missing")
    record = json.loads(path.read_text())
    if record.get("generator") != RERUN_GENERATOR:
        raise CoupledError(f"{path} does not name its generator")
    corner = kit_module.corner(RERUN_CORNER)
    results = committed_results(committed, RERUN_CORNER, grids)
    pair = next((pair for pair in pair_points(RERUN_CORNER, grids, results, paths_module.read_all())
                 if pair.label == RERUN_PAIR), None)
    if pair is None:
        raise CoupledError(f"{RERUN_PAIR} is not a pair point of the study")
    pair = from_record(pair, record)
    wanted = {(row["source"], row["input_edge"]): row for row in rows}
    sources = rerun_sources(model)
    expected = {(source, edge) for source in sources for edge in EDGES
                if not source.startswith("active-") or source.endswith(edge)}
    expected = {key for key in expected if key[0] in source_slots(pair)}
    if set(wanted) != expected:
        raise CoupledError(f"the committed first blocks are {sorted(wanted)}, not {sorted(expected)}")
    runner = Runner(kit, corner, Path(build), workers)
    size = block_size(kit, pair)
    slots = source_slots(pair)
    chosen = sorted({source for source, _ in wanted})
    figures = runner.run([(pair, [slots[source]] * size, pair.settle, pair.step, seed(pair, 0), True) for source in chosen])
    worst = (0.0, "")
    for source, found in zip(chosen, figures):
        for edge in EDGES:
            if (source, edge) not in wanted:
                continue
            values = np.array([slot.arrival[edge] for slot in found])
            fresh = {"mean": float(values.mean()), "sigma": float(values.std(ddof=1))}
            for name in ("mean", "sigma"):
                committed_value = wanted[source, edge][name]
                share = abs(fresh[name] - committed_value) / max(rerun_module.RERUN_SHARE * abs(committed_value),
                                                                  rerun_module.RERUN_SECONDS)
                if share > worst[0] or not worst[1]:
                    worst = (share, f"{source} {edge} input {name} {committed_value * 1e12:.3f} ps committed, "
                                    f"{fresh[name] * 1e12:.3f} ps again")
    return worst


def committed_results(committed, corner, grids):
    return {cell: flow.committed_result(Path(committed) / f"heskew__{corner}.lib", cell, corner,
                                        grids[corner, arcs_module.short_name(cell)]) for cell in CELLS}


def row_key(pair):
    return (pair.corner, f"{arcs_module.short_name(pair.driver.cell)}/{pair.driver.key}",
            f"{arcs_module.short_name(pair.receiver.cell)}/{pair.receiver.key}", pair.point)


def study(kit, corner_name, grids, committed, build, run, folder, workers=None, report=print, only=None):
    """The study of a corner, a driver cell at a time. Each driver's rows join the committed file as they finish, and a
    run goes on from the pair points that the file holds."""
    corner = kit_module.corner(corner_name)
    build = Path(build)
    path = Path(folder) / "coupled.csv"
    results = committed_results(committed, corner_name, grids)
    pairs = pair_points(corner_name, grids, results, paths_module.read_all())
    if only:
        pairs = [pair for pair in pairs if any(word in pair.label for word in only)]
    done = {tuple(row[name] for name in ("corner", "driver", "receiver", "point"))
            for row in (read_rows(path) if path.is_file() else [])} if not only else set()
    pairs = [pair for pair in pairs if row_key(pair) not in done]
    runner = Runner(kit, corner, build, workers)
    pairs = set_up(runner, pairs, results)
    report(f"{corner_name}: {len(pairs)} pair points set up in {runner.core_seconds:.0f} core-seconds, "
           f"{sum(key[0] == corner_name for key in done)} committed before", flush=True)
    store = build / "coupled"
    store.mkdir(parents=True, exist_ok=True)
    for pair in pairs:
        pairing_check(kit, corner, pair, runner)

    found = []
    for cell in CELLS:
        mine = [pair for pair in pairs if pair.driver.cell == cell]
        if not mine:
            continue
        (store / f"pairs__{corner_name}__{arcs_module.short_name(cell)}.json").write_text(
            json.dumps([pair_record(pair) for pair in mine], indent=1) + "\n")

        # A path point whose net reaches past the driver's grid is the heavy point, and repeats its figures
        same = {pair.label: pair.label[:-len("path")] + "heavy" for pair in mine
                if pair.point == "path" and any(other.label == pair.label[:-len("path")] + "heavy" and other.total == pair.total
                                                for other in mine)}
        jobs, keys = sample_jobs(kit, [pair for pair in mine if pair.label not in same])
        before = runner.core_seconds
        samples = collect(mine, keys, runner.run(jobs))
        samples |= {label: samples[other] for label, other in same.items()}
        np.savez(store / f"samples__{corner_name}__{arcs_module.short_name(cell)}.npz",
                 **{f"{label}|{source}|{kind}|{edge}": values for label, by_source in samples.items()
                    for source, by_kind in by_source.items() for kind, by_edge in by_kind.items() for edge, values in by_edge.items()})
        fresh = rows(corner_name, mine, samples, run, same)
        found += fresh
        if not only:
            kept = read_rows(path) if path.is_file() else []
            moments_module.write_table(path, GENERATOR, COLUMNS, kept + fresh, KEYS)
            rerun = next((pair for pair in mine if pair.label == RERUN_PAIR and corner_name == RERUN_CORNER), None)
            if rerun is not None:
                write_rerun(kit, rerun, samples[RERUN_PAIR], run, folder, MODEL)
        report(f"{corner_name} {arcs_module.short_name(cell)}: {len(mine)} pair points, {len(jobs)} Monte Carlo decks in "
               f"{runner.core_seconds - before:.0f} core-seconds", flush=True)
    for source in CANDIDATES:
        ratios = np.array([row[f"{source}_ratio"] for row in found])
        if len(ratios):
            report(f"{corner_name} {source}: ratio {ratios.min():.3f} to {ratios.max():.3f}, "
                   f"{int((abs(ratios - 1) > RATIO_LIMIT).sum())} past {RATIO_LIMIT:.0%} and "
                   f"{int((abs(ratios - 1) > RATIO_AIM).sum())} past {RATIO_AIM:.0%} of {len(ratios)}", flush=True)
    report(f"{corner_name}: {runner.core_seconds:.0f} core-seconds not from the cache", flush=True)
    return found


# The tables as the calculator reads them

def table_ratios(rows, folder, grids):
    """The receiver's fitted table sigma, looked up at each point's slew and the receiver's load, over the coupled
    pair's sigma, where the moments file has fitted delay figures for the receiver state. Unpaired, so it carries the
    fit's and both samples' errors."""
    from . import pocv
    frames, found = {}, []
    for row in rows:
        corner = row["corner"]
        if corner not in frames:
            frames[corner] = moments_module.read(moments_module.path_for(folder, corner))
        cell, state = row["receiver"].split("/")
        try:
            slews, loads, tables = pocv.moment_grid(frames[corner], cell, state, row["output_edge"])
        except pocv.PocvError:
            continue
        load = middle(grids[corner, cell][1])
        sigma = pocv.bilinear(slews, loads, tables["fitted_sigma_delay"], row["slew"], load)
        found.append(dict(row, table_ratio=sigma / row["coupled_sigma"]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m heskew.coupled")
    parser.add_argument("--run", default="")
    parser.add_argument("--floors", action="store_true", help="the active driver's floor at every receiver pin, into moments/floors.csv")
    parser.add_argument("--model", default="active", choices=ACTIVE_MODELS,
                        help="the active driver of --floors, whose floors of another model than buf_1's go to floors__MODEL.csv")
    parser.add_argument("--corners", nargs="*", default=["tt_025C_0v90", "tt_025C_1v80", "tt_025C_1v20"])
    parser.add_argument("--build", default="build")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--grids", default="lib/grids.toml")
    parser.add_argument("--committed", default="lib")
    parser.add_argument("--moments", default="moments")
    parser.add_argument("--tables", action="store_true", help="the fitted table sigma against the coupled pair's")
    parser.add_argument("--listing", action="store_true", help="print the pending rows of the committed misses of the model")
    parser.add_argument("--only", nargs="*", default=None, help="pairs whose label holds one of these words, not committed")
    arguments = parser.parse_args(argv)
    kit = kit_module.find()
    grids = flow.read_grids(arguments.grids)
    if arguments.tables:
        found = table_ratios(read_rows(Path(arguments.moments) / "coupled.csv"), Path(arguments.moments), grids)
        for corner in sorted({row["corner"] for row in found}):
            ratios = np.array([row["table_ratio"] for row in found if row["corner"] == corner])
            print(f"{corner}: fitted table sigma over the coupled pair's at {len(ratios)} points and edges, median "
                  f"{np.median(ratios):.3f}, {ratios.min():.3f} to {ratios.max():.3f}, "
                  f"{int((abs(ratios - 1) > RATIO_LIMIT).sum())} past {RATIO_LIMIT:.0%}")
        return 0
    if arguments.listing:
        from .accuracy import stage_misses
        misses = stage_misses(read_rows(Path(arguments.moments) / "coupled.csv"), grids, table_model)
        for (corner, name), found in sorted(misses.items()):
            cell, _, edge, interval = name.split("/")
            slews = grids[corner, cell][0]
            span = (f"below {slews[0] * 1e9:.3g} ns" if interval == "below" else f"above {slews[-1] * 1e9:.3g} ns"
                    if interval == "above" else f"{slews[int(interval)] * 1e9:.3g} to {slews[int(interval) + 1] * 1e9:.3g} ns")
            print(f"heskew-stage:{corner}:{name}  the {table_model(cell, corner, edge)} model's sigma against the coupled pair over the input slews "
                  f"{span}: {'; '.join(found)}, run {arguments.run or 'as committed'}")
        return 0
    if arguments.floors:
        found = []
        for name in arguments.corners:
            runner = Runner(kit, kit_module.corner(name), Path(arguments.build), arguments.workers)
            found += floors(runner, name, grids, committed_results(arguments.committed, name, grids), arguments.model)
            print(f"{name}: floors in {runner.core_seconds:.0f} core-seconds", flush=True)
        moments_module.write_table(floors_path(arguments.moments, arguments.model), FLOOR_GENERATOR, FLOOR_COLUMNS, found,
                                   ("corner", "cell", "pin", "input_edge"))
        return 0
    if not arguments.run:
        raise CoupledError("the study needs --run NAME")
    for name in arguments.corners:
        study(kit, name, grids, arguments.committed, arguments.build, arguments.run, arguments.moments, arguments.workers,
              only=arguments.only)
    return 0


if __name__ == "__main__":
    sys.exit(main())
