import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from heskew import driver_model, waveform  # noqa: E402
from heskew.study import LADDER, PIN_MULTIPLES, RATIO_LIMIT, paired_ratio  # noqa: E402

EDGES = ("rise", "fall")
CORNERS = ("tt_025C_0v90", "tt_025C_1v20", "tt_025C_1v80")
FACTORS = tuple(sorted((1.0, *LADDER)))


def shape_of(points):
    return waveform.Shape(tuple(tuple(point) for point in points))


def ladder_ratios(samples, label, edge):
    real = samples[f"{label}|real|{edge}"]
    return np.array([paired_ratio(samples[f"{label}|{'shape' if factor == 1.0 else f'shape-x{factor:g}'}|{edge}"], real)[0]
                     for factor in FACTORS])


def at_factor(ratios, factor):
    """Sigma ratio at a multiple of the real slew, linear in log ratio against log slew, and whether the ladder holds it."""
    value = float(np.exp(np.interp(np.log(factor), np.log(FACTORS), np.log(ratios))))
    return value, FACTORS[0] <= factor <= FACTORS[-1]


def candidates(record, edge):
    """Slew of each candidate for the receiver's sigma lookup, as a multiple of the real edge's 20 to 80% time."""
    vdd, shape = record["vdd"], waveform.driver()
    real_slew = record[f"real_slews_{edge}"]
    shape_share = driver_model.input_share(record[f"shape_levels_{edge}"], vdd, edge)
    real_share = driver_model.input_share(record[f"real_levels_{edge}"], vdd, edge)
    found = {"shape": 1.0,
             "oracle": driver_model.effective_slew(shape_of(record[f"real_edges_{edge}"]), shape, real_share) / real_slew,
             "switched": driver_model.effective_slew(shape_of(record[f"switched_edges_{edge}"]), shape, shape_share) / real_slew}
    for multiple in PIN_MULTIPLES:
        edge_shape = shape_of(record[f"pin_x{multiple:g}_{edge}"])
        found[f"band-x{multiple:g}"] = driver_model.effective_slew(edge_shape, shape, shape_share) / real_slew
        found[f"slew-x{multiple:g}"] = edge_shape.span() / real_slew
    return found


def main(build="build"):
    folder = Path(build) / "study"
    for corner in CORNERS:
        if not (folder / f"pairs__{corner}.json").is_file():
            print(f"{corner}: no study in {folder}")
            continue
        records = json.loads((folder / f"pairs__{corner}.json").read_text())
        with np.load(folder / f"sigma__{corner}.npz") as data:
            samples = {name: data[name] for name in data.files}
        table, outside, check = {}, {}, []
        for record in records:
            label = record["label"]
            for edge in EDGES:
                ratios = ladder_ratios(samples, label, edge)
                for name, factor in candidates(record, edge).items():
                    value, inside = at_factor(ratios, factor)
                    table.setdefault(name, []).append(value)
                    outside[name] = outside.get(name, 0) + (not inside)

                # The lumped candidate also ran directly, which checks the interpolation along the ladder
                direct = paired_ratio(samples[f"{label}|lumped|{edge}"], samples[f"{label}|real|{edge}"])[0]
                check.append(direct - at_factor(ratios, candidates(record, edge)["band-x1"])[0])
        print(f"{corner}: sigma ratio of each candidate to the real edge over {len(table['shape'])} edges")
        for name, values in table.items():
            values = np.array(values)
            misses = np.abs(values - 1)
            print(f"  {name:9s} {values.min():.3f} to {values.max():.3f}, median {np.median(values):.3f}, "
                  f"past {RATIO_LIMIT:.0%} {int((misses > RATIO_LIMIT).sum())}, past 5% {int((misses > 0.05).sum())}, "
                  f"off the ladder {outside[name]}")
        for source in sorted({name.split("|")[1] for name in samples} - {"real", "shape", "lumped"}):
            if source.startswith("shape-x"):
                continue
            values = np.array([paired_ratio(samples[f"{record['label']}|{source}|{edge}"],
                                            samples[f"{record['label']}|real|{edge}"])[0] for record in records for edge in EDGES])
            misses = np.abs(values - 1)
            print(f"  {source:9s} {values.min():.3f} to {values.max():.3f}, median {np.median(values):.3f}, "
                  f"past {RATIO_LIMIT:.0%} {int((misses > RATIO_LIMIT).sum())}, past 5% {int((misses > 0.05).sum())}, run directly")
        check = np.array(check)
        print(f"  direct lumped run less its interpolation: {check.min():+.3f} to {check.max():+.3f}, "
              f"median {np.median(check):+.3f}")


if __name__ == "__main__":
    main(*sys.argv[1:2])
