import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from heskew import decks, flow, kit as kit_module, montecarlo, ngspice

ROOT = Path(__file__).resolve().parents[2]
CELL = "fa_1"
CORNER = "tt_025C_0v90"
STATE = "A-COUT-B0CIN1"

# Internal nodes of fa_1 and their levels at A=0 B=0 CIN=1, None where both devices on the node are off
NODES = {
    "a_76_199#": 1, "a_208_413#": 1, "a_208_47#": None, "a_382_413#": 1, "a_382_47#": None, "a_738_413#": 1,
    "a_738_47#": 0, "a_995_47#": 0, "a_1091_47#": 0, "a_1091_413#": 1, "a_1163_413#": 1, "a_1163_47#": None,
}

# Devices of fa_1 with width in microns, all at length 0.15
DEVICES = {
    "x0": ("n", 0.42), "x1": ("n", 0.42), "x2": ("p", 0.42), "x3": ("p", 0.42), "x4": ("p", 0.42), "x5": ("p", 0.42),
    "x6": ("p", 0.42), "x7": ("p", 0.42), "x8": ("p", 0.42), "x9": ("p", 0.42), "x10": ("p", 0.42), "x11": ("n", 0.42),
    "x12": ("n", 0.42), "x13": ("n", 0.42), "x14": ("p", 1.0), "x15": ("n", 0.42), "x16": ("n", 0.42), "x17": ("n", 0.42),
    "x18": ("n", 0.42), "x19": ("p", 0.42), "x20": ("n", 0.65), "x21": ("p", 0.42), "x22": ("n", 0.42), "x23": ("p", 0.42),
    "x24": ("n", 0.65), "x25": ("p", 1.0), "x26": ("n", 0.42), "x27": ("n", 0.42),
}
LENGTH = 0.15

# Lead before the first edge in the settle check, against the deck's 0.1 ns
LONG_LEAD = 20e-9
FINE_STEP = 20


def model_name(kind):
    return "msky130_fd_pr__nfet_01v8" if kind == "n" else "msky130_fd_pr__pfet_01v8_hvt"


def mismatch_sigma(kind, width, length=LENGTH):
    """One sigma of delvto as the kit's mm sections draw it. The nfet's draw is scaled by its size factors, the hvt
    pfet's is added after them."""
    area = math.sqrt(length * width)
    if kind == "p":
        return 5.5e-3 / area
    return 3.356e-3 / area * (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


# Decks in this process

def simulate(engine, text, commands=(), prints=(), vectors=(), path=None):
    engine.output.clear()
    engine.load(text)
    for command in commands:
        engine.command(command)
    engine.command("run")
    lines = [line for _, line in engine.output]
    measures = ngspice.parse_measures(lines, ngspice.measure_names(text))
    engine.output.clear()
    values = {}
    for name in prints:
        engine.command(f"print {name}")
        found = re.search(r"=\s*(\S+)\s*$", engine.output[-1][1])
        values[name] = float(found.group(1))
    if vectors:
        engine.command("set wr_singlescale")
        engine.command("set wr_vecnames")
        engine.command(f"wrdata {path} " + " ".join(f"v({vector})" for vector in vectors))
    for command in ("delete all", "remcirc", "destroy all"):
        engine.command(command)
    return measures, values


def device_probes(dut):
    return [f"@m.x{dut}.{device}.{model_name(kind)}[delvto]" for device, (kind, _) in DEVICES.items()]


def ideal_start(text, duts, vdd, floating):
    """The deck from logic levels instead of its operating point, with every node that has no level at the value given."""
    lines = []
    for dut in duts:
        lines.append(f".ic v(cout{dut})=0 v(sum{dut})={vdd:g}")
        lines += [f".ic v(x{dut}.{node})={(floating if level is None else level * vdd):g}" for node, level in NODES.items()]
    text = re.sub(r"^(\.tran .*)$", r"\1 uic", text, count=1, flags=re.M)
    return text.replace("\n.end", "\n" + "\n".join(lines) + "\n.end")


def finer(text, factor):
    found = re.search(r"^\.tran (\S+) (\S+)", text, re.M)
    step = float(found.group(1)) / factor
    return text.replace(found.group(0), f".tran {step:.4e} {found.group(2)}")


def with_lead(engine, block, lead):
    saved = decks.LEAD
    decks.LEAD = lead
    try:
        return engine.deck(block).text
    finally:
        decks.LEAD = saved


# Waveform figures

def crossings(time, values, level):
    above = values > level
    found = np.nonzero(above[1:] != above[:-1])[0]
    return [time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]) for k in found]


def waveform_figures(data, names, dut, vdd, second_edge):
    time = data[:, 0]
    column = {name: data[:, k + 1] for k, name in enumerate(names)}
    half = vdd / 2
    first = time < second_edge
    output = crossings(time, column[f"cout{dut}"], half)
    internal = crossings(time[first], column[f"x{dut}.a_76_199#"][first], half)
    at_output = np.interp(output[0], time, column[f"x{dut}.a_76_199#"]) if output else math.nan
    before = time < decks.LEAD
    drift = max(np.ptp(column[f"x{dut}.{node}"][before]) for node in NODES)
    return {
        "output crossings": len(output),
        "output crossings before the second edge": sum(t < second_edge for t in output),
        "a_76_199# 50% after the edge (ns)": (internal[0] - decks.LEAD) * 1e9 if internal else math.nan,
        "a_76_199# when COUT is at 50% (V)": at_output,
        "largest drift of an internal node before the edge (V)": drift,
        "start": {node: column[f"x{dut}.{node}"][0] for node in NODES},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/probes/fa1_tail.py")
    parser.add_argument("--build", default=str(ROOT / "build" / "probe_tail"))
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    build = Path(arguments.build)
    kit = kit_module.find()
    cell = kit.cell_name(CELL)
    corner = kit_module.corner(CORNER)
    grid = flow.read_grids(ROOT / "lib" / "grids.toml")[CORNER, CELL]
    tables = flow.committed_result(ROOT / "lib" / f"heskew__{CORNER}.lib", cell, CORNER, grid).tables[STATE]
    slew, load = grid[0][0], grid[1][0]

    # The run's blocks at the lightest point
    runner = montecarlo.Engine.for_corner(kit, corner, build / "models", workers=arguments.workers, run_root=build / "run",
                                          cache_root=build / "cache")
    block_list = montecarlo.state_blocks(cell, CORNER, tables, [(slew, load)], montecarlo.SAMPLES,
                                         size=montecarlo.block_size(runner, cell))
    outcomes = montecarlo.run_blocks(runner, block_list)
    samples = [(outcome.block, dut, record) for outcome in outcomes for dut, record in enumerate(outcome.records)]
    delays = np.array([record.delay["rise"] for _, _, record in samples])
    order = np.argsort(delays)
    median = np.median(delays)
    robust = 1.4826 * np.median(np.abs(delays - median))
    print(f"{CELL} {STATE} {CORNER} slew {slew * 1e9:g} ns load {load * 1e15:g} fF, {len(delays)} samples")
    print(f"rising delay median {median * 1e9:.3f} ns, robust sigma {robust * 1e9:.3f} ns")
    print("slowest " + ", ".join(f"#{k} {delays[k] * 1e9:.3f} ns" for k in order[::-1][:5]))
    for outcome in outcomes:
        if outcome.reran or outcome.failure:
            print(f"block {outcome.block.first}: reran {outcome.reran} {outcome.failure}")
    chosen = [int(order[-1]), int(order[-2]), int(order[len(order) // 2])]
    labels = {chosen[0]: "far", chosen[1]: "far", chosen[2]: "median"}

    # Each chosen sample again in this process, with its deck's thresholds and waveforms
    engine = ngspice.engine()
    by_block = {}
    for index in chosen:
        block, dut, _ = samples[index]
        by_block.setdefault(block.first, (block, []))[1].append((index, dut))
    for block, picked in by_block.values():
        duts = [dut for _, dut in picked]
        text = runner.deck(block).text
        off_text = runner.deck(block, mismatch=False).text
        vectors = [f"a{dut}" for dut in duts] + [f"cout{dut}" for dut in duts] + [f"sum{dut}" for dut in duts]
        vectors += [f"x{dut}.{node}" for dut in duts for node in NODES]
        path = build / f"waveforms-{block.first}.dat"
        measures, shifted = simulate(engine, text, prints=[probe for dut in duts for probe in device_probes(dut)],
                                     vectors=vectors, path=path)
        _, nominal = simulate(engine, off_text, prints=[probe for dut in duts for probe in device_probes(dut)])
        data = np.loadtxt(path, skiprows=1)
        np.savez(build / f"waveforms-{block.first}.npz", data=data, names=np.array(vectors))
        stimulus = decks.stimulus(block.slew, block.settle, 0, 0.2, 0.8, float(kit.header.conventions["slew_derate_from_library"]))
        for index, dut in picked:
            print(f"\nsample #{index} ({labels[index]}), block {block.first} seed {block.seed} DUT {dut}: "
                  f"rise {measures[f'delay_{dut}_rise'] * 1e9:.3f} ns, slew {measures[f'slew_{dut}_rise'] * 1e9:.3f} ns, "
                  f"fall {measures[f'delay_{dut}_fall'] * 1e9:.3f} ns")
            figures = waveform_figures(data, vectors, dut, corner.vdd, stimulus.second_start)
            start = figures.pop("start")
            for name, value in figures.items():
                print(f"  {name}: {value:.4g}")
            print("  start (V): " + ", ".join(f"{node} {value:.3f}" + ("" if NODES[node] is None or
                                              abs(value - NODES[node] * corner.vdd) < 0.05 else " (off level)")
                                              for node, value in start.items()))
            moved = []
            for device, (kind, width) in DEVICES.items():
                probe = f"@m.x{dut}.{device}.{model_name(kind)}[delvto]"
                shift = shifted[probe] - nominal[probe]
                moved.append((abs(shift) / mismatch_sigma(kind, width), device, kind, shift / mismatch_sigma(kind, width), shift))
            print("  thresholds moved most: " + ", ".join(f"{device.upper()} ({kind}) {shift * 1e3:+.0f} mV {z:+.1f} sigma"
                                                          for _, device, kind, z, shift in sorted(moved, reverse=True)[:5]))
            print("  pull-down stack and COUT inverter: " + ", ".join(
                f"{device.upper()} {next(z for _, one, _, z, _ in moved if one == device):+.1f} sigma"
                for device in ("x12", "x17", "x24", "x25")))

        # Same draws under other conditions
        variants = {
            "as run": (text, ()),
            f"lead {LONG_LEAD * 1e9:g} ns": (with_lead(runner, block, LONG_LEAD), ()),
            f"lead {LONG_LEAD * 1e9:g} ns, logic-level start, floating nodes at 0": (
                ideal_start(with_lead(runner, block, LONG_LEAD), range(block.count), corner.vdd, 0.0), ()),
            f"lead {LONG_LEAD * 1e9:g} ns, logic-level start, floating nodes at VDD": (
                ideal_start(with_lead(runner, block, LONG_LEAD), range(block.count), corner.vdd, corner.vdd), ()),
            f"print step / {FINE_STEP}": (finer(text, FINE_STEP), ()),
        }
        for dut in duts:
            for devices in (("x12", "x17"), ("x25",), ("x24", "x25")):
                probes = [f"@m.x{dut}.{device}.{model_name(DEVICES[device][0])}[delvto]" for device in devices]
                variants[f"DUT {dut} {' '.join(device.upper() for device in devices)} at nominal threshold"] = (
                    text, tuple(f"alter {probe}={nominal[probe]:.10g}" for probe in probes))
        print(f"\nblock {block.first}, rising delay (ns) of DUTs {', '.join(str(dut) for dut in duts)}")
        for name, (variant, commands) in variants.items():
            measures, _ = simulate(engine, variant, commands)
            print(f"  {name:64s} " + " ".join(f"{measures[f'delay_{dut}_rise'] * 1e9:7.3f}" for dut in duts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
