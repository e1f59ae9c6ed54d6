import math
from dataclasses import dataclass
from pathlib import Path

from . import waveform

TEMPLATES = Path(__file__).resolve().parent.parent / "decks"
LEAD = 0.1e-9
LEAST_SETTLE = 1e-9
SETTLE_FACTOR = 5
GROUND_PORTS = ("VGND", "VNB")
POWER_PORTS = ("VPWR", "VPB")


class StimulusError(ValueError):
    pass


def template(name):
    path = TEMPLATES / name
    if not path.is_file():
        raise FileNotFoundError(f"deck template {path} is missing")
    return path.read_text()


# Stimulus timing

def ramp_time(slew, lower=0.2, upper=0.8, derate=1.0):
    """Full 0 to 100% time of a straight ramp whose thresholds sit a table slew apart."""
    if not slew > 0:
        raise StimulusError(f"slew {slew!r} must be positive")
    return slew * derate / (upper - lower)


# Windows of committed-grid runs are rounded up to one of four rungs an octave above 1 ns
RUNGS_PER_OCTAVE = 4


def rung(seconds):
    """The least rung at or above a window."""
    if not (math.isfinite(seconds) and seconds > 0):
        raise StimulusError(f"window {seconds!r} has no rung")
    steps = math.ceil(RUNGS_PER_OCTAVE * math.log2(seconds / LEAST_SETTLE) - 1e-9)
    return LEAST_SETTLE * 2 ** (steps / RUNGS_PER_OCTAVE)


def settle_time(edges):
    """Quiet time after a ramp, sized by the slower of the edges given as (delay, output slew) pairs."""
    if not edges:
        raise StimulusError("no edge to size the settling time from")
    for delay, slew in edges:
        if not (math.isfinite(delay) and math.isfinite(slew)) or slew < 0:
            raise StimulusError(f"edge ({delay!r}, {slew!r}) can't size a window")
    slower = max(edges, key=lambda edge: abs(edge[0]) + edge[1])
    return max(LEAST_SETTLE, SETTLE_FACTOR * (abs(slower[0]) + slower[1]))


@dataclass(frozen=True)
class Stimulus:
    """Two input edges, each scaled from a shape to the table slew, with a quiet time after each."""
    slew: float
    edges: tuple
    settle: float
    first_level: int

    @property
    def first_start(self):
        return LEAD

    def edge_time(self, index):
        return self.edges[index][-1][0]

    @property
    def second_start(self):
        return LEAD + self.edge_time(0) + self.settle

    @property
    def stop(self):
        return self.second_start + self.edge_time(1) + self.settle

    def points(self, vdd):
        low, high = (0.0, vdd) if self.first_level == 0 else (vdd, 0.0)
        found = [(0.0, low)]
        found += [(self.first_start + time, low + share * (high - low)) for time, share in self.edges[0]]
        found += [(self.second_start + time, high + share * (low - high)) for time, share in self.edges[1]]
        check_increasing([time for time, _ in found])
        return found

    def pwl(self, vdd):
        return " ".join(f"{time:.6e} {level:.6g}" for time, level in self.points(vdd))


def check_increasing(times):
    for before, after in zip(times, times[1:]):
        if not after > before:
            raise StimulusError(f"source time points must increase: {before:.6e} then {after:.6e}")


def stimulus(slew, settle, first_level=0, lower=0.2, upper=0.8, derate=1.0, shapes=None):
    """Edges from the driver waveform or from the shapes given. A shape or a slew may be one for both edges or a (first, second) pair."""
    slews = tuple(slew) if isinstance(slew, (tuple, list)) else (slew, slew)
    for one in slews:
        if not (isinstance(one, (int, float)) and math.isfinite(one) and one > 0):
            raise StimulusError(f"slew {one!r} must be positive")
    shapes = shapes or waveform.driver()
    if isinstance(shapes, waveform.Shape):
        shapes = (shapes, shapes)
    edges = tuple(shape.scaled(one, lower, upper, derate) for shape, one in zip(shapes, slews))
    return Stimulus(slew, edges, settle, first_level)


# Deck assembly

@dataclass(frozen=True)
class Point:
    """One DUT: an arc state at a table point, with its own stimulus."""
    state: object
    slew: float
    load: float
    settle: float
    tag: str = ""


def ports(cell_ports, state, dut, outputs, nodes=None):
    """Nodes of the cell's ports in order. The related input and the outputs take the nodes given, by default a{dut}
    and the output's own name with {dut}."""
    nodes = nodes or {state.related_pin: f"a{dut}", **{pin: f"{pin.lower()}{dut}" for pin in outputs}}
    side = dict(state.side)
    mapping = {}
    for port in cell_ports:
        if port in GROUND_PORTS:
            mapping[port] = "vgnd"
        elif port in POWER_PORTS:
            mapping[port] = "vpwr"
        elif port in nodes:
            mapping[port] = nodes[port]
        elif port in side:
            mapping[port] = "vpwr" if side[port] else "vgnd"
        else:
            raise StimulusError(f"port {port} of {state.cell} is neither supply, input of the arc nor output")
    return " ".join(mapping[port] for port in cell_ports)


def timing_measures(state, dut, header, vdd):
    lines = []
    output = f"{state.pin.lower()}{dut}"
    for input_edge in ("rise", "fall"):
        output_edge = state.output_edge(input_edge)
        lower = header.threshold("slew_lower", output_edge) * vdd
        upper = header.threshold("slew_upper", output_edge) * vdd
        first, second = (lower, upper) if output_edge == "rise" else (upper, lower)
        lines.append(template("timing.meas").format(
            dut=dut, output=output, input_edge=input_edge, output_edge=output_edge,
            input_level=f"{header.threshold('input', input_edge) * vdd:.6g}",
            output_level=f"{header.threshold('output', output_edge) * vdd:.6g}",
            first_level=f"{first:.6g}", second_level=f"{second:.6g}").strip())
    return lines


def instance(cell, cell_ports, outputs, point, dut, stim, vdd):
    loads = "\n".join(f"c{dut}{pin.lower()} {pin.lower()}{dut} vgnd {point.load:.6e}" for pin in outputs)
    return template("dut.sp").format(dut=dut, ports=ports(cell_ports, point.state, dut, outputs), cell=cell,
                                     source=stim.pwl(vdd), loads=loads).strip()


def time_step(stims):
    """The print step, which ngspice also takes as its largest step. The tight trtol in the options resolves the edges."""
    return max(stim.stop for stim in stims) / 200


OPTIONS = ".options klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"


def deck_text(kit, corner, cell, outputs, points, purpose, part, models, options=OPTIONS, shape=None, step=None):
    header = kit.header
    lower, upper = header.threshold("slew_lower", "rise"), header.threshold("slew_upper", "rise")
    derate = float(header.conventions["slew_derate_from_library"])
    cell_ports = kit.ports(cell)
    instances, measures, stims = [], [], []
    for dut, point in enumerate(points):
        # The related input starts low, so the first edge rises
        stim = stimulus(point.slew, point.settle, 0, lower, upper, derate, shape)
        stims.append(stim)
        instances.append(instance(cell, cell_ports, outputs, point, dut, stim, corner.vdd))
        measures += timing_measures(point.state, dut, header, corner.vdd)
    stop = max(stim.stop for stim in stims)
    step = step or time_step(stims)
    return template("nominal.sp").format(
        purpose=purpose, cell=cell, corner=corner.name, part=part, models=models, netlist=kit.netlist,
        temp=f"{corner.temp:g}", options=options, vdd=f"{corner.vdd:g}", instances="\n".join(instances),
        step=f"{step:.4e}", stop=f"{stop:.6e}", measures="\n".join(measures))


def split(points, transistors_per_dut, cap):
    """Consecutive groups of points, each within the transistor cap."""
    if transistors_per_dut > cap:
        raise StimulusError(f"one DUT of {transistors_per_dut} transistors is over the cap of {cap}")
    size = cap // transistors_per_dut
    return [points[start:start + size] for start in range(0, len(points), size)]
