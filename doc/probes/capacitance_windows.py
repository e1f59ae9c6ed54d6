import sys
from pathlib import Path

import pandas

from heskew import cli, nominal, pathcheck

WINDOWS = ("full", "half", "span", "output")


def main(build="build", workers=None):
    """Characterise again with each capacitance window at the middle point and compare the probe paths.
    The timing decks come from the shared cache, so only the capacitance decks run."""
    summary = []
    for window in WINDOWS:
        folder = Path(build) / "probes" / "capacitance_windows" / window
        folder.mkdir(parents=True, exist_ok=True)
        for shared in ("cache", "models"):
            link = folder / shared
            if not link.exists():
                link.symlink_to((Path(build) / shared).resolve())
        nominal.CAPACITANCE_WINDOW = window
        options = ["--workers", str(workers)] if workers else []
        if cli.main(["--build", str(folder), "characterize", *options]) != 0:
            return 1
        pathcheck.main(["--build", str(folder), *options])
        rows = pandas.read_csv(folder / "paths" / "compare.csv")
        for corner, group in rows.groupby("corner", sort=False):
            summary.append((window, corner, group.error_pct.abs().max(), group.error_pct.abs().mean()))
        summary.append((window, "paths past 3%", int((rows.error_pct.abs() > 3).sum()), len(rows)))
    for row in summary:
        print(*row)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
