import argparse
import sys
from pathlib import Path

import numpy as np
from scipy import stats

from heskew import montecarlo

SIZE = montecarlo.SAMPLES
DRAWS = 2000
SEED = 7


class ProbeError(ValueError):
    pass


def subsample_ratio(values, size=SIZE, draws=DRAWS, seed=SEED):
    """exp(mean ln s) over subsamples of size drawn without replacement, over the sigma of all the values. The fits read
    ln sigma, so this is how low a Monte Carlo point of that size puts the sigma that they fit."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ProbeError("values must be one finite row")
    if not 2 <= size < len(values):
        raise ProbeError(f"a subsample of {size} needs more than {size} values, got {len(values)}")
    full = np.std(values, ddof=1)
    if full <= 0:
        raise ProbeError("the values don't spread")
    generator = np.random.default_rng(seed)
    sigmas = np.array([np.std(generator.choice(values, size, replace=False), ddof=1) for _ in range(draws)])
    return float(np.exp(np.mean(np.log(sigmas))) / full)


def held_out_files(build):
    found = sorted(Path(build).glob("montecarlo/*/*/held-out-*.npz"))
    if not found:
        raise ProbeError(f"no held-out samples under {build}/montecarlo")
    return found


def rows(path):
    """(edge, quantity, values) of every edge of the one point in a held-out samples file."""
    with np.load(path) as data:
        names = [name for name in data.files if name.endswith(("_rise", "_fall"))]
        if len(names) != 2:
            raise ProbeError(f"{path}: expected one point of two edges, found {names}")
        for name in sorted(names):
            delays, slews = data[name]
            edge = name.rsplit("_", 1)[1]
            yield edge, "delay", delays
            yield edge, "slew", slews


def main(argv=None):
    parser = argparse.ArgumentParser(description="How low 200 of a held-out point's samples put its sigma in ln.")
    parser.add_argument("--build", type=Path, default=Path("build"))
    options = parser.parse_args(argv)
    lowest = None
    for path in held_out_files(options.build):
        corner, cell = path.parts[-3], path.parts[-2]
        for edge, quantity, values in rows(path):
            ratio = subsample_ratio(values)
            print(f"{corner} {cell} {path.stem} {edge} {quantity}: skewness {stats.skew(values, bias=False):.2f}, "
                  f"subsample sigma over whole {ratio:.4f}")
            lowest = ratio if lowest is None else min(lowest, ratio)
    print(f"lowest {lowest:.4f}, {100 * (1 - lowest):.1f}% low in ln sigma")


if __name__ == "__main__":
    try:
        main()
    except ProbeError as error:
        sys.exit(f"subsample_sigma: {error}")
