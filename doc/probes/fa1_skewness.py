import math
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy import stats

from heskew import fits, moments, raw_moments, tables

ROOT = Path(__file__).resolve().parents[2]
CORNER = "tt_025C_0v90"
NOMINAL_CORNER = "tt_025C_1v80"
CELL = "fa_1"
RUN = "2026-12-21-a"

# The last commit whose 0.9 V moments file holds run 2026-12-21-a's fa_1 rows
REVISION = "91e1109"
SLEWS, LOADS, SAMPLES = 8, 3, 200
FORMS = fits.FORMS["skewness"]

# Points past this skewness are left out of a second fit, to see whether the rest lie on a smooth surface
HEAVY = 3.0


class ProbeError(ValueError):
    pass


def committed_rows(corner):
    """Raw rows of the moments file as it stood at REVISION for the 0.9 V corner, since run 2026-12-22-b replaced fa_1's
    rows of run 2026-12-21-a state by state, and as it stands now for the other corners."""
    path = moments.path_for(ROOT / "moments", corner)
    try:
        if corner == CORNER:
            text = subprocess.run(["git", "-C", str(ROOT), "show", f"{REVISION}:moments/{path.name}"], check=True,
                                  capture_output=True, text=True).stdout
            with tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / path.name
                path.write_text(text)
                frame = moments.read(path)
        else:
            frame = moments.read(path)
    except (moments.MomentsError, subprocess.CalledProcessError) as error:
        raise ProbeError(str(error)) from None
    return raw_moments.raw_rows(moments.rows_of(frame))


def edge_rows(rows, cell, state, edge, full=True):
    found = sorted((row for row in rows if row["cell"] == cell and row["state"] == state and row["edge"] == edge),
                   key=lambda row: (row["load"], row["input_slew"]))
    if full:
        points = {(row["slew_index"], row["load_index"]) for row in found}
        if len(found) != SLEWS * LOADS or len(points) != len(found):
            raise ProbeError(f"{cell} {state} {edge}: {len(found)} rows, not one at each of {SLEWS} x {LOADS} points")
        if {row["run"] for row in found} != {RUN} or any(row["samples"] != SAMPLES for row in found):
            raise ProbeError(f"{cell} {state} {edge}: rows are not run {RUN}'s at {SAMPLES} samples")
    for row in found:
        for name in ("sigma_delay", "mean_delay", "skewness_delay", "error_skewness_delay", "mean_shift_delay"):
            if not math.isfinite(row.get(name, math.nan)):
                raise ProbeError(f"{cell} {state} {edge} at {row['input_slew']:.4g} s: {name} is missing or not finite")
    return found


def limit(freedom):
    scale, shape = fits.calibrated("skewness", freedom)
    return scale * stats.chi2.isf(fits.ALPHA / tables.FAMILY, shape)


def form_check(form, data):
    """The form's fit and check the way tables.fit_state makes them, or the reason our fitting refuses it."""
    try:
        fit = form.fit(data)
    except fits.FitError as error:
        return None, None, str(error).split(": ", 1)[-1]
    return fit, fits.residual_check(fit, tables.FAMILY), ""


def check_text(form, data):
    fit, check, refusal = form_check(form, data)
    if fit is None:
        return f"{form.name} refused ({refusal})"
    mark = "pass" if check.passed else "MISS"
    return f"{form.name} {check.statistic:.0f}/{check.degrees_of_freedom} (limit {limit(check.degrees_of_freedom):.0f}) {mark}"


def neighbour_ratio(found, index):
    """Sigma over the geometric mean of its slew neighbours' at the same load."""
    here = found[index]
    near = [row["sigma_delay"] for row in found if row["load"] == here["load"]
            and abs(row["slew_index"] - here["slew_index"]) == 1]
    return here["sigma_delay"] / math.exp(np.mean(np.log(near)))


def lighter(data):
    keep = data.values <= HEAVY
    return fits.Dataset(f"{data.name} to {HEAVY}", "skewness", data.slews[keep], data.loads[keep], data.values[keep],
                        data.errors[keep])


def summary(rows, cell, state, edge, full):
    found = edge_rows(rows, cell, state, edge, full)
    data = tables.dataset(f"{cell} {state} {edge}", "delay", "skewness", found)
    top = int(np.argmax(data.values))
    checks = [form_check(form, data)[1] for form in (fits.PLANE, fits.QUADRATIC)]
    share = max(row["sigma_delay"] / (abs(row["nominal_delay"]) + row["nominal_slew"]) for row in found)
    return (data.values[top], data.errors[top], int(np.sum(data.values > 1.5)), int(np.sum(data.values > HEAVY)), share,
            checks)


def check_figures(check):
    return f"{check.statistic:4.0f}/{check.degrees_of_freedom}{'' if check.passed else '*'}"


def main():
    rows = committed_rows(CORNER)
    states = sorted({row["state"] for row in rows if row["cell"] == CELL})
    if not states:
        raise ProbeError(f"no {CELL} rows at {CORNER}")

    # Misses of the quadratic
    missing = []
    for state in states:
        for edge in tables.EDGES:
            data = tables.dataset(f"{CELL} {state} {edge}", "delay", "skewness", edge_rows(rows, CELL, state, edge))
            if not form_check(fits.QUADRATIC, data)[1].passed:
                missing.append((state, edge))
    print(f"{CELL} {CORNER}, run {RUN}: delay skewness misses of the quadratic at family {tables.FAMILY}, "
          f"alpha {fits.ALPHA}: {len(missing)} of {2 * len(states)} states and edges")

    # Points of each miss
    for state, edge in missing:
        found = edge_rows(rows, CELL, state, edge)
        data = tables.dataset(f"{CELL} {state} {edge}", "delay", "skewness", found)
        plane, quadratic = (form_check(form, data)[0] for form in (fits.PLANE, fits.QUADRATIC))
        print(f"\n{state} {edge}")
        print("  slew ns  load fF  skew  error  sigma/mean  sigma/near  shift/mean  plane  quadratic")
        for index, row in enumerate(found):
            residuals = [(fit.fitted[index] - data.values[index]) / data.errors[index] for fit in (plane, quadratic)]
            print(f"  {row['input_slew'] * 1e9:7.3f} {row['load'] * 1e15:8.2f} {row['skewness_delay']:5.2f} "
                  f"{row['error_skewness_delay']:6.2f} {row['sigma_delay'] / row['mean_delay']:11.3f} "
                  f"{neighbour_ratio(found, index):11.2f} {row['mean_shift_delay'] / row['mean_delay']:+11.3f} "
                  f"{residuals[0]:+6.1f} {residuals[1]:+10.1f}")
        high = data.values > HEAVY
        squares = ((quadratic.fitted - data.values) / data.errors) ** 2
        print(f"  skewness against its error: correlation {np.corrcoef(data.values, data.errors)[0, 1]:.2f}, "
              f"error over skewness past {HEAVY}: {', '.join(f'{value:.2f}' for value in data.errors[high] / data.values[high])}, "
              f"their share of the quadratic's statistic {squares[high].sum() / squares.sum():.3f}")
        for form in FORMS:
            print(f"  {check_text(form, data)}")
        print(f"  without the {int(np.sum(high))} points past {HEAVY}: "
              + "; ".join(check_text(form, lighter(data)) for form in (fits.PLANE, fits.QUADRATIC)))

    # Against the cell's 1.8 V state and the other cells at 0.9 V
    print("\ndelay skewness by state and edge: largest with its error, points past 1.5 and past 3, largest sigma over "
          "(|D| + S), plane and quadratic statistics (* misses)")
    for corner, found_rows in ((CORNER, rows), (NOMINAL_CORNER, committed_rows(NOMINAL_CORNER))):
        for state in sorted({row["state"] for row in found_rows if row["cell"] == CELL}):
            for edge in tables.EDGES:
                peak, error, above, heavy, share, checks = summary(found_rows, CELL, state, edge, full=True)
                print(f"  {corner} {CELL} {state:14} {edge:4} {peak:5.2f}+-{error:4.2f} {above:2} {heavy:2} {share:5.2f} "
                      + " ".join(check_figures(check) for check in checks))
    others = sorted({(row["cell"], row["state"]) for row in rows if row["cell"] != CELL})
    if not others:
        raise ProbeError(f"no other cells at {CORNER}")
    for cell in sorted({cell for cell, _ in others}):
        for edge in tables.EDGES:
            figures = [summary(rows, cell, state, edge, full=False) for entry, state in others if entry == cell]
            peak = max(figures, key=lambda entry: entry[0])
            worst = [max((entry[5][k] for entry in figures), key=lambda check: check.statistic / check.degrees_of_freedom)
                     for k in range(2)]
            misses = sum(not entry[5][0].passed for entry in figures)
            print(f"  {CORNER} {cell:8} {len(figures)} states {edge:4} {peak[0]:5.2f}+-{peak[1]:4.2f} "
                  f"{sum(entry[2] for entry in figures):2} {sum(entry[3] for entry in figures):2} "
                  f"{max(entry[4] for entry in figures):5.2f} worst {check_figures(worst[0])} {check_figures(worst[1])}, "
                  f"plane misses {misses}")


if __name__ == "__main__":
    try:
        main()
    except (ProbeError, fits.FitError, tables.TableError) as error:
        sys.exit(f"fa1_skewness: {error}")
