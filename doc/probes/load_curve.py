import sys
from pathlib import Path

from heskew import kit as kit_module
from heskew.runner import Deck, run_decks

COUNTS = (5, 10, 25, 50, 100, 200)
CELL = "sky130_fd_sc_hd__inv_8"


def deck(kit, models, count):
    lines = [f"* load curve {count} {CELL}", models, f".include {kit.netlist}", ".temp 25", "vpwr vpwr 0 1.8", "vgnd vgnd 0 0",
             "va a vgnd 0"]
    lines += [f"x{k} a vgnd vgnd vpwr vpwr y{k} {CELL}" for k in range(count)]
    lines += [".tran 1p 2p", ".meas tran level find v(y0) at=1p", ".end"]
    return Deck(f"load-{count}", "\n".join(lines), count * kit.transistors(CELL))


def main(build="build/probes/load_curve"):
    kit = kit_module.find()
    rows = []
    for models_name in ("subset", "full"):
        models = kit_module.model_lines(kit, "tt", models_name, Path(build) / "models")
        counts = COUNTS if models_name == "subset" else COUNTS[:3]
        for count in counts:
            (result,) = run_decks([deck(kit, models, count)], workers=1, run_root=Path(build) / "run",
                                  cache_root=Path(build) / f"cache-{models_name}-{count}", transistor_cap=10_000, recycle_after=1)
            if not result.ok:
                sys.exit(f"load-{count} failed: {result.error}")
            transistors = count * kit.transistors(CELL)
            rows.append((models_name, transistors, result.load_seconds, result.load_seconds / transistors * 1e3, result.rss_mb))
    print("models,transistors,load_s,load_ms_per_transistor,rss_mb")
    for row in rows:
        print("{},{},{:.3f},{:.2f},{:.0f}".format(*row))


if __name__ == "__main__":
    main(*sys.argv[1:])
