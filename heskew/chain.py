import math
from dataclasses import dataclass, field

from . import arcs as arcs_module
from . import decks, kit as kit_module, paths as paths_module
from .runner import Deck, run_decks

EDGES = ("rise", "fall")

# Source charge is integrated on a 1 fF node, so the node reads in femtocoulombs
CHARGE_NODE = 1e-15
CHARGE_SHUNT = 1e12
CHARGE_SHARES = (0.2, 0.5, 0.8)

# Shares of the swing at which recorded edges are timed
LEVELS = (0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99)

# xnor2_1 into buf_1 finds no operating point in ngspice's default 100 Newton iterations even from its logic
# levels, and gmin stepping warns, so chain decks allow 300. This changes how the operating point is found, not the answer.
OPTIONS = decks.OPTIONS + " itl1=300"

# Limits by count
WINDOW_GROWTH = 4
WINDOW_RETRIES = 1
SETTLE_MARGIN = 1.25


class ChainError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    """One path instance of a deck, with its own source on the path input."""
    path: object
    slew: float
    shapes: object = None
    record: tuple = ()
    charge: bool = False
    tag: str = ""
    bands: tuple = ()  # (lower, upper) shares of the input swing by input edge, for the charge drawn across each band
    other_loads: tuple = ()  # farads on the untimed outputs of each stage, which stay open when this is empty


@dataclass
class Net:
    """Crossings of one net by its own edge: 50% time, 20 to 80% slew and the recorded levels."""
    time: dict = field(default_factory=dict)
    slew: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)
    charges: dict = field(default_factory=dict)


def net_edge(path, index, input_edge):
    return path.net_edge(index, input_edge)


def transistors(kit, path):
    return sum(kit.transistors(stage.cell) for stage in path.stages)


# Deck text

def _node(run_index, path, index):
    return f"p{run_index}_{paths_module.net(index, len(path.stages))}"


def _other_node(run_index, index, pin):
    return f"p{run_index}_s{index}_{pin.lower()}"


def _stage_line(kit, run_index, path, index):
    stage = path.stages[index]
    outputs = arcs_module.CELLS[stage.cell][1]
    nodes = {stage.related_pin: _node(run_index, path, index)}
    nodes |= {pin: _node(run_index, path, index + 1) if pin == stage.pin else _other_node(run_index, index, pin)
              for pin in outputs}
    return f"x{run_index}_{index} {decks.ports(kit.ports(stage.cell), stage.state, index, outputs, nodes)} {stage.cell}"


def _other_lines(run_index, run):
    """Capacitors on the outputs that no stage is timed through, one value a stage."""
    if not run.other_loads:
        return {}
    stages = run.path.stages
    if len(run.other_loads) != len(stages):
        raise ChainError(f"{run.path.name} has {len(stages)} stages and {len(run.other_loads)} other-output loads")
    found = {}
    for index, (stage, load) in enumerate(zip(stages, run.other_loads)):
        if not (isinstance(load, (int, float)) and math.isfinite(load) and load >= 0):
            raise ChainError(f"other-output load {load!r} of stage {index} of {run.path.name} is not a capacitance")
        found[index] = [f"c{run_index}_{index}_{pin.lower()} {_other_node(run_index, index, pin)} vgnd {load:.6e}"
                        for pin in arcs_module.CELLS[stage.cell][1] if pin != stage.pin and load > 0]
    return found


def initial_levels(path):
    """Logic level of every net before the first edge, when the path input is low."""
    levels = [0]
    for stage in path.stages:
        inputs = dict(stage.side) | {stage.related_pin: levels[-1]}
        levels.append(arcs_module.Function(arcs_module.CELLS[stage.cell][1][stage.pin])(inputs))
    return levels


def _measures(kit, corner, run_index, run):
    header, vdd, path = kit.header, corner.vdd, run.path
    lines = []
    for index in range(len(path.stages) + 1):
        node = _node(run_index, path, index)
        for edge in EDGES:
            middle = header.threshold("input" if index == 0 else "output", edge) * vdd
            lower = header.threshold("slew_lower", edge) * vdd
            upper = header.threshold("slew_upper", edge) * vdd
            first, second = (lower, upper) if edge == "rise" else (upper, lower)
            lines.append(f".meas tran t_{run_index}_{index}_{edge} when v({node})={middle:.6g} {edge}=1")
            lines.append(f".meas tran s_{run_index}_{index}_{edge} trig v({node}) val={first:.6g} {edge}=1 "
                         f"targ v({node}) val={second:.6g} {edge}=1")
            if index in run.record:
                for number, share in enumerate(LEVELS):
                    level = share if edge == "rise" else 1 - share
                    lines.append(f".meas tran l_{run_index}_{index}_{edge}_{number} when v({node})={level * vdd:.6g} {edge}=1")
    return lines


def _charge_lines(kit, corner, run_index, run, stim):
    """Source charge at the start and end of each input edge, at its 20, 50 and 80% crossings and at the first output's 50% crossing."""
    vdd, path = corner.vdd, run.path
    source, integral = f"v{run_index}", f"q{run_index}"
    node, output = _node(run_index, path, 0), _node(run_index, path, 1)
    lines = [f"f{run_index} 0 {integral} {source} 1", f"cq{run_index} {integral} 0 {CHARGE_NODE:.3e}",
             f"rq{run_index} {integral} 0 {CHARGE_SHUNT:.3e}"]
    for index, (edge, start) in enumerate(zip(EDGES, (stim.first_start, stim.second_start))):
        end = start + stim.edge_time(index) + stim.settle
        lines.append(f".meas tran q_{run_index}_{edge}_start find v({integral}) at={start:.6e}")
        lines.append(f".meas tran q_{run_index}_{edge}_end find v({integral}) at={end:.6e}")
        for share in CHARGE_SHARES:
            level = share if edge == "rise" else 1 - share
            lines.append(f".meas tran q_{run_index}_{edge}_{round(share * 100)} find v({integral}) "
                         f"when v({node})={level * vdd:.6g} {edge}=1")
        for number, share in enumerate(run.bands[index] if run.bands else ()):
            level = share if edge == "rise" else 1 - share
            lines.append(f".meas tran q_{run_index}_{edge}_band{number} find v({integral}) "
                         f"when v({node})={level * vdd:.6g} {edge}=1")
        output_edge = path.stages[0].state.output_edge(edge)
        middle = kit.header.threshold("output", output_edge) * vdd
        lines.append(f".meas tran q_{run_index}_{edge}_out find v({integral}) when v({output})={middle:.6g} {output_edge}=1")
        lines.append(f".meas tran v_{run_index}_{edge}_out find v({node}) when v({output})={middle:.6g} {output_edge}=1")
    return lines


def read_charges(measures, run_index, bands=False):
    """Charges in coulombs and the input voltage at the output's crossing, by input edge. With bands, the charge at each
    end of the input edge's band as well."""
    found = {}
    for edge in EDGES:
        names = ("start", "end", *(str(round(share * 100)) for share in CHARGE_SHARES), "out", *(("band0", "band1") if bands else ()))
        values = {name: _value(measures, f"q_{run_index}_{edge}_{name}") for name in names}
        if any(value is None for value in values.values()):
            raise ChainError(f"charge of run {run_index} on the {edge} edge was not measured")
        start = values.pop("start")
        found[edge] = {name: (value - start) * CHARGE_NODE for name, value in values.items()}
        found[edge]["input_at_out"] = _value(measures, f"v_{run_index}_{edge}_out")
        if found[edge]["input_at_out"] is None:
            raise ChainError(f"input voltage of run {run_index} at the output crossing on the {edge} edge was not measured")
    return found


def capacitances(charges, vdd):
    """Input capacitance by each charge window of one input edge: the whole window, up to the input's 50% crossing,
    between its 20 and 80% crossings, and up to the output's 50% crossing over the input's travel by then."""
    travel = charges["input_at_out"]
    if not (math.isfinite(travel) and travel > 0):
        raise ChainError(f"input travel {travel!r} at the output crossing gives no capacitance")
    return {
        "full": abs(charges["end"]) / vdd,
        "half": abs(charges["50"]) / (0.5 * vdd),
        "span": abs(charges["80"] - charges["20"]) / (0.6 * vdd),
        "output": abs(charges["out"]) / travel,
    }


def travelled(charges, edge, vdd):
    """The charges of an input edge with the input voltage at the output crossing turned into the travel since the edge began."""
    if edge == "rise":
        return charges
    return dict(charges, input_at_out=vdd - charges["input_at_out"])


def deck_text(kit, corner, runs, settle, models, options=OPTIONS, title="chain"):
    header = kit.header
    lower, upper = header.threshold("slew_lower", "rise"), header.threshold("slew_upper", "rise")
    derate = float(header.conventions["slew_derate_from_library"])
    body, measures, stims = [], [], []
    for run_index, run in enumerate(runs):
        stim = decks.stimulus(run.slew, settle, 0, lower, upper, derate, run.shapes)
        stims.append(stim)
        body.append(f"v{run_index} {_node(run_index, run.path, 0)} vgnd pwl({stim.pwl(corner.vdd)})")
        others = _other_lines(run_index, run)
        for index, stage in enumerate(run.path.stages):
            body.append(_stage_line(kit, run_index, run.path, index))
            if stage.extra > 0:
                body.append(f"c{run_index}_{index} {_node(run_index, run.path, index + 1)} vgnd {stage.extra:.6e}")
            body += others.get(index, [])
        # Some xnor2_1 and fa_1 chains need source stepping to reach their operating point, and ngspice warns when
        # they do, so every net starts from its logic level
        body.append(".nodeset " + " ".join(f"v({_node(run_index, run.path, index)})={level * corner.vdd:g}"
                                           for index, level in enumerate(initial_levels(run.path)) if index))
        measures += _measures(kit, corner, run_index, run)
        if run.charge:
            lines = _charge_lines(kit, corner, run_index, run, stim)
            body += [line for line in lines if not line.startswith(".meas")]
            measures += [line for line in lines if line.startswith(".meas")]
    # The charge window of the second edge ends at the stimulus stop, so the run goes a little past it
    stop = max(stim.stop for stim in stims) + decks.LEAD
    return decks.template("nominal.sp").format(
        purpose=title, cell=" ".join(sorted({run.path.name for run in runs})), corner=corner.name, part="",
        models=models, netlist=kit.netlist, temp=f"{corner.temp:g}", options=options, vdd=f"{corner.vdd:g}",
        instances="\n".join(body), step=f"{decks.time_step(stims):.4e}", stop=f"{stop:.6e}", measures="\n".join(measures))


# Reading results

def read_run(measures, run_index, run):
    nets = []
    for index in range(len(run.path.stages) + 1):
        net = Net()
        for edge in EDGES:
            net.time[edge] = _value(measures, f"t_{run_index}_{index}_{edge}")
            net.slew[edge] = _value(measures, f"s_{run_index}_{index}_{edge}")
            if index in run.record:
                net.levels[edge] = [_value(measures, f"l_{run_index}_{index}_{edge}_{number}") for number in range(len(LEVELS))]
        nets.append(net)
    if run.charge:
        nets[0].charges = read_charges(measures, run_index, bool(run.bands))
    return nets


def _value(measures, name):
    if name not in measures:
        raise ChainError(f"measurement {name} is missing from the results")
    value = measures[name]
    if value is not None and not math.isfinite(value):
        raise ChainError(f"measurement {name} is {value}")
    return value


def complete(nets):
    return all(value is not None for net in nets for edge in EDGES
               for value in [net.time[edge], net.slew[edge], *net.levels.get(edge, [])])


def settle_needed(nets, path, stimulus):
    """Quiet time after each input edge: the latest net's 50% crossing plus five of its slews, as for one stage."""
    needed = decks.LEAST_SETTLE
    for index, start in enumerate((stimulus.first_start, stimulus.second_start)):
        end = start + stimulus.edge_time(index)
        for position, net in enumerate(nets[1:], 1):
            edge = net_edge(path, position, EDGES[index])
            if net.time[edge] is not None and net.slew[edge] is not None:
                needed = max(needed, net.time[edge] - end + decks.SETTLE_FACTOR * net.slew[edge])
    return needed


def delays(nets, path):
    """Whole-path delay for a rising and a falling input edge."""
    found = {}
    for input_edge in EDGES:
        output_edge = path.output_edge(input_edge)
        start, end = nets[0].time[input_edge], nets[-1].time[output_edge]
        found[input_edge] = None if start is None or end is None else end - start
    return found


# Running

def run(kit, corner, runs, settle, models, run_root, cache_root, workers=None, transistor_cap=400, title="chain"):
    """Results of runs packed into decks under the cap, each deck rerun once with a longer window where it needs one."""
    groups, current, size = [], [], 0
    for item in runs:
        count = transistors(kit, item.path)
        if count > transistor_cap:
            raise ChainError(f"{item.path.name} holds {count} transistors, over the cap of {transistor_cap}")
        if current and size + count > transistor_cap:
            groups.append(current)
            current, size = [], 0
        current.append(item)
        size += count
    if current:
        groups.append(current)

    header = kit.header
    lower, upper = header.threshold("slew_lower", "rise"), header.threshold("slew_upper", "rise")
    derate = float(header.conventions["slew_derate_from_library"])
    results, windows = {}, [settle] * len(groups)
    todo = list(range(len(groups)))
    for attempt in range(WINDOW_RETRIES + 1):
        if not todo:
            break
        built = [Deck(f"{title}-{corner.name}-{number}",
                      deck_text(kit, corner, groups[number], windows[number], models, title=title),
                      sum(transistors(kit, item.path) for item in groups[number])) for number in todo]
        outcomes = run_decks(built, workers=workers, run_root=run_root, cache_root=cache_root, transistor_cap=transistor_cap)
        again = []
        for number, deck, outcome in zip(todo, built, outcomes):
            if not outcome.ok:
                raise ChainError(f"deck {deck.name} failed: {outcome.error}")
            results[number] = [read_run(outcome.measures, run_index, item) for run_index, item in enumerate(groups[number])]
            grown = windows[number]
            for item, nets in zip(groups[number], results[number]):
                stimulus = decks.stimulus(item.slew, windows[number], 0, lower, upper, derate, item.shapes)
                if not complete(nets):
                    grown = max(grown, windows[number] * WINDOW_GROWTH)
                elif settle_needed(nets, item.path, stimulus) > windows[number]:
                    grown = max(grown, windows[number] * WINDOW_GROWTH, settle_needed(nets, item.path, stimulus) * SETTLE_MARGIN)
            if grown > windows[number]:
                again.append(number)
                windows[number] = grown
        todo = again
    if todo:
        names = ", ".join(item.path.name for number in todo for item in groups[number])
        raise ChainError(f"no complete crossing, or too short a window, after {WINDOW_RETRIES} longer rerun for {names}")
    return [nets for number in range(len(groups)) for nets in results[number]]


def model_lines(kit, corner, models="subset", folder="build/models"):
    return kit_module.model_lines(kit, corner.process, models, folder)
