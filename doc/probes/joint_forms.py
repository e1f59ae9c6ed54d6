import argparse
import sys
from pathlib import Path

import numpy as np

from heskew import moments, raw_moments

ROOT = Path(__file__).resolve().parents[2]
FIGURES = ("correlation_delay_slew", "coskewness_delay_delay_slew", "coskewness_delay_slew_slew")
TERMS = {"constant": [(0, 0)], "plane": [(0, 0), (1, 0), (0, 1)],
         "quadratic": [(0, 0), (1, 0), (0, 1), (2, 0), (1, 1), (0, 2)]}

# A correlation at one falls outside Fisher's z, so we hold it just inside
LARGEST_CORRELATION = 1 - 1e-6


class ProbeError(ValueError):
    pass


def values_and_errors(rows, figure):
    values = np.array([row[figure] for row in rows], dtype=float)
    errors = np.array([row[f"error_{figure}"] for row in rows], dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(errors > 0)):
        raise ProbeError(f"{figure}: values must be finite and errors positive")
    if figure.startswith("correlation"):
        held = np.clip(values, -LARGEST_CORRELATION, LARGEST_CORRELATION)
        return np.arctanh(held), errors / (1 - held ** 2)
    return values, errors


def statistic(rows, figure, terms):
    """Squared residuals over the errors of an ordinary least-squares polynomial in ln s and ln C, over its freedom."""
    values, errors = values_and_errors(rows, figure)
    x = np.log(np.array([row["input_slew"] for row in rows]) / 1e-9)
    y = np.log(np.array([row["load"] for row in rows]) / 1e-15)
    design = np.stack([x ** i * y ** j for i, j in terms], axis=-1)
    if len(rows) <= len(terms):
        raise ProbeError(f"{len(rows)} points for {len(terms)} coefficients")
    coefficients, *_ = np.linalg.lstsq(design, values, rcond=None)
    return float(np.sum(((design @ coefficients - values) / errors) ** 2)) / (len(rows) - len(terms))


def datasets(folder):
    found = []
    for path in sorted(Path(folder).glob("heskew__*.csv")):
        rows = raw_moments.raw_rows(moments.rows_of(moments.read(path)))
        for key in sorted({(row["cell"], row["state"], row["edge"]) for row in rows}):
            mine = [row for row in rows if (row["cell"], row["state"], row["edge"]) == key]
            missing = [figure for figure in FIGURES if any(figure not in row for row in mine)]
            if missing:
                raise ProbeError(f"{path.name} {' '.join(key)} lacks {', '.join(missing)}")
            found.append(mine)
    if not found:
        raise ProbeError(f"{folder} holds no moments file")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Polynomial forms on the standardised joint figures of the moments files.")
    parser.add_argument("--folder", type=Path, default=ROOT / "moments")
    options = parser.parse_args(argv)
    found = datasets(options.folder)
    print(f"{len(found)} datasets from {options.folder}")
    for figure in FIGURES:
        for name, terms in TERMS.items():
            ratios = np.array([statistic(rows, figure, terms) for rows in found])
            print(f"{figure} {name}: statistic over freedom median {np.median(ratios):.2f}, 90th percentile "
                  f"{np.percentile(ratios, 90):.2f}, largest {ratios.max():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ProbeError, moments.MomentsError) as error:
        sys.exit(f"joint_forms: {error}")
