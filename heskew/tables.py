import math
import multiprocessing
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import fits, moments, pending, runner

EDGES = ("rise", "fall")

# Every figure is fitted along slew and load, with forms chosen by the residual study in doc/method.rst. The delay's
# forms work in ln slew, and the output slew's in ln(input slew / nominal output slew), on shares of the nominal slew.
FORMS = {
    ("delay", "sigma"): "quadrature-power-scale",
    ("delay", "skewness"): "cubic",
    ("delay", "mean_shift"): "cubic",
    ("slew", "sigma"): "signed-cubic-load",
    ("slew", "skewness"): "ratio-cubic",
    ("slew", "mean_shift"): "ratio-cubic",
}
FIGURES = tuple(FORMS)
CANDIDATES = {"delay": fits.FORMS, "slew": fits.SLEW_FORMS}

# The joint figures of delay and slew stand raw at every Monte Carlo slew, which is every grid slew, with a load model
# between the Monte Carlo loads
JOINT_FIGURES = ("correlation_delay_slew", "coskewness_delay_delay_slew", "coskewness_delay_slew_slew")

# The family of the first plan, 40 arc states, two edges, six figures and three corners, which again holds the fitted
# slew figures as well as the delay's, so that no fit's level has moved.
FAMILY = 40 * 2 * 6 * 3

FIT_COLUMNS = ("cell", "state", "edge", "quantity", "figure", "form", "points", "statistic", "degrees_of_freedom",
               "probability", "level", "passed", "coefficients", "covariance", "run")
FIT_GENERATOR = "heskew montecarlo (heskew/tables.py)"


# A listed state, or with * every state of a cell at a corner, whose fitted figures the moments file leaves out
FIT_KEY = re.compile(r"heskew-fit:(?P<cell>[^/\s]+)/(?P<corner>[^/\s]+)/(?P<state>\S+)")
WHOLE = "*"


class TableError(ValueError):
    pass


def listed_rows(pending_path, pattern, fields):
    """Rows of the pending list that the pattern matches, by the named fields, read by the pending list's own reader, which
    refuses a garbled row."""
    try:
        rows = pending.read_rows(pending_path)
    except pending.PendingError as error:
        raise TableError(str(error)) from None
    return {tuple(match[name] for name in fields): f"{key}  {reason}"
            for _, key, reason in rows for match in [pattern.fullmatch(key)] if match}


def listed_fits(pending_path):
    """heskew-fit rows of the pending list by (cell, corner, state)."""
    return listed_rows(pending_path, FIT_KEY, ("cell", "corner", "state"))


# A state, or with * every state or every corner, that has no Monte Carlo tables yet
TABLES_KEY = re.compile(r"heskew-tables:(?P<cell>[^/\s]+)/(?P<corner>[^/\s]+)/(?P<state>\S+)")


def listed_unrun(pending_path):
    """heskew-tables rows of the pending list by (cell, corner, state)."""
    return listed_rows(pending_path, TABLES_KEY, ("cell", "corner", "state"))


# A cell and corner whose output-slew figures the moments file leaves out, since its load point missed. The pending
# list's reader refuses a heskew-slew row that names anything else.
SLEW_KEY = re.compile(r"heskew-slew:(?P<cell>[^/\s]+)/(?P<corner>[^/\s]+)")


def listed_slew(pending_path):
    """heskew-slew rows of the pending list by (cell, corner)."""
    return listed_rows(pending_path, SLEW_KEY, ("cell", "corner"))


def covers(listed, cell, corner, state):
    return any(entry == cell and at in (corner, WHOLE) and key in (state, WHOLE) for entry, at, key in listed)


def left_out_models(pending_path):
    """Cells whose fitted tables at a corner are left out as a whole, as (cell, corner)."""
    return {(cell, corner) for cell, corner, state in listed_fits(pending_path) if state == WHOLE}


def form_named(figure, name, quantity="delay"):
    for form in CANDIDATES[quantity][figure]:
        if form.name == name:
            return form
    raise TableError(f"no {quantity} {figure} form is called {name!r}")


def reference(row, quantity, prefix="nominal"):
    """Scale of the relative mean-shift, as in heskew.fits."""
    if quantity == "delay":
        return abs(row[f"{prefix}_delay"]) + row[f"{prefix}_slew"]
    return row[f"{prefix}_slew"]


def dataset(name, quantity, figure, rows):
    """One figure over the Monte Carlo points, with the nominal output slew of each. The output slew's sigma is taken
    as a share of that nominal, as its mean-shift is."""
    slews = [row["input_slew"] for row in rows]
    loads = [row["load"] for row in rows]
    nominals = np.array([row["nominal_slew"] for row in rows])
    if figure == "mean_shift":
        scales = np.array([reference(row, quantity) for row in rows])
        values = np.array([row[f"mean_shift_{quantity}"] for row in rows]) / scales
        errors = np.array([row[f"error_mean_{quantity}"] for row in rows]) / scales
    else:
        scales = nominals if (quantity, figure) == ("slew", "sigma") else 1.0
        values = np.array([row[f"{figure}_{quantity}"] for row in rows]) / scales
        errors = np.array([row[f"error_{figure}_{quantity}"] for row in rows]) / scales
    return fits.Dataset(name, figure, np.array(slews), np.array(loads), values, errors, nominals)


@dataclass
class StateFit:
    fit: object  # None where our fitting refused the dataset
    check: object
    run: str
    form: str = ""
    points: int = 0
    refusal: str = ""


def fit_state(cell, state, rows, forms=None, family=FAMILY):
    """Fits of every figure of one arc state by edge, from its raw rows."""
    forms = forms or FORMS
    found = {}
    for edge in EDGES:
        simulated = [row for row in rows if row["state"] == state and row["edge"] == edge and row.get("samples")]
        if not simulated:
            raise TableError(f"{cell} {state} has no raw {edge} rows")
        runs = sorted({row["run"] for row in simulated})
        for quantity, figure in FIGURES:
            data = dataset(f"{cell} {state} {edge} {quantity} {figure}", quantity, figure, simulated)
            form = form_named(figure, forms[quantity, figure], quantity)

            # A dataset that our fitting refuses misses its residual check with an infinite statistic, as in the form
            # study, so that the state's figures of that quantity leave the tables and the state must be listed
            try:
                fit = form.fit(data)
            except fits.FitError as error:
                check = fits.Check(math.inf, data.points - form.parameters, 0.0, fits.ALPHA / family, False)
                found[edge, quantity, figure] = StateFit(None, check, ", ".join(runs), form.name, data.points, str(error))
                continue
            found[edge, quantity, figure] = StateFit(fit, fits.residual_check(fit, family), ", ".join(runs), form.name,
                                                     data.points)
    return found


def fitted_columns(state_fits, edge, slew, load, table_delay, table_slew):
    """Fitted delay figures at one grid point. The mean is the nominal table less the fitted mean-shift."""
    scale = abs(table_delay) + table_slew
    sigma = state_fits[edge, "delay", "sigma"].fit.at(slew, load)
    skewness = state_fits[edge, "delay", "skewness"].fit.at(slew, load)
    shift = state_fits[edge, "delay", "mean_shift"].fit.at(slew, load) * scale
    return {"fitted_sigma_delay": float(sigma), "fitted_skewness_delay": float(skewness),
            "fitted_mean_shift_delay": float(shift), "fitted_mean_delay": float(table_delay - shift)}


def passed_quantities(state_fits):
    """Each quantity, delay or slew, whose every fit passes on both edges."""
    return {quantity for quantity in ("delay", "slew")
            if all(entry.check.passed for (_, kind, _), entry in state_fits.items() if kind == quantity)}


# Output-slew figures

def slew_shares(state_fits, edge, slew, load, nominal_slew):
    """Fitted output-slew figures at one point, sigma and mean-shift as shares of the nominal output slew there."""
    return {figure: float(state_fits[edge, "slew", figure].fit.at(slew, load, nominal_slew))
            for figure in ("sigma", "skewness", "mean_shift")}


def _raw(row, name):
    try:
        return row[name]
    except KeyError:
        raise TableError(f"{row['cell']} {row['state']} {row['edge']} at {row['input_slew']:.4g} s, {row['load']:.4g} F "
                         f"has no {name}") from None


def load_model(rows, edge, slew, load):
    """Joint figures at one Monte Carlo slew and a load between the Monte Carlo loads, interpolated in ln C between the
    raw figures of the two loads around it."""
    at = sorted((row for row in rows if row["edge"] == edge and math.isclose(row["input_slew"], slew, rel_tol=1e-9)),
                key=lambda row: row["load"])
    if len(at) < 2:
        raise TableError(f"{len(at)} Monte Carlo loads at {slew:.4g} s on the {edge} edge, where the load model needs two")
    loads = [row["load"] for row in at]
    if not loads[0] * (1 - 1e-9) <= load <= loads[-1] * (1 + 1e-9):
        raise TableError(f"load {load:.4g} F is outside the Monte Carlo loads {loads[0]:.4g} to {loads[-1]:.4g} F")
    position = min(max(k for k in range(len(loads) - 1) if loads[k] <= load * (1 + 1e-9)), len(loads) - 2)
    low, high = at[position], at[position + 1]
    share = min(max(math.log(load / low["load"]) / math.log(high["load"] / low["load"]), 0.0), 1.0)
    return {name: (1 - share) * _raw(low, name) + share * _raw(high, name) for name in JOINT_FIGURES}


def joint_model(rows, edge, slew, load):
    """Joint figures at any point of the Monte Carlo span: the load model at the two Monte Carlo slews around the point,
    linear in slew between them, as the calculator and OpenSTA interpolate."""
    slews = sorted({row["input_slew"] for row in rows if row["edge"] == edge})
    if not slews:
        raise TableError(f"no raw {edge} rows")
    if not slews[0] * (1 - 1e-9) <= slew <= slews[-1] * (1 + 1e-9):
        raise TableError(f"slew {slew:.4g} s is outside the Monte Carlo slews {slews[0]:.4g} to {slews[-1]:.4g} s")
    if len(slews) == 1:
        return load_model(rows, edge, slews[0], load)
    position = min(max(k for k in range(len(slews) - 1) if slews[k] <= slew * (1 + 1e-9)), len(slews) - 2)
    low, high = slews[position], slews[position + 1]
    share = min(max((slew - low) / (high - low), 0.0), 1.0)
    first, second = load_model(rows, edge, low, load), load_model(rows, edge, high, load)
    return {name: (1 - share) * first[name] + share * second[name] for name in JOINT_FIGURES}


def slew_columns(state_fits, rows, edge, slew, load, table_slew):
    """Fitted output-slew figures and the joint figures at one grid point, whose slew is a Monte Carlo slew. The fits are
    evaluated at the ratio of the grid slew to the table's own output slew there."""
    if not any(row["edge"] == edge and math.isclose(row["input_slew"], slew, rel_tol=1e-9) for row in rows):
        raise TableError(f"grid slew {slew:.4g} s is not a Monte Carlo slew of the {edge} edge")
    shares = slew_shares(state_fits, edge, slew, load, table_slew)
    joint = load_model(rows, edge, slew, load)
    shift = shares["mean_shift"] * table_slew
    return {"fitted_sigma_slew": shares["sigma"] * table_slew, "fitted_skewness_slew": shares["skewness"],
            "fitted_mean_shift_slew": shift, "fitted_mean_slew": table_slew - shift,
            "fitted_correlation_delay_slew": joint["correlation_delay_slew"],
            "fitted_coskewness_delay_delay_slew": joint["coskewness_delay_delay_slew"],
            "fitted_coskewness_delay_slew_slew": joint["coskewness_delay_slew_slew"]}


def grid_rows(cell, state, grid, nominal_tables, raw_rows, state_fits, with_slew=True):
    """One row per edge and grid point: raw moments where simulated, the fitted delay figures where every delay fit passed,
    and, unless with_slew is false, the fitted output-slew figures where every slew fit passed, with the joint figures of
    the load model. A state left out as a whole (state_fits None) gets neither."""
    slews, loads = grid
    mine = [row for row in raw_rows if row["state"] == state]
    raw = {(row["edge"], row["slew_index"], row["load_index"]): row for row in mine}
    kept = passed_quantities(state_fits) if state_fits is not None else set()
    rows = []
    for edge in EDGES:
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                row = dict(raw.get((edge, i, j), {"cell": cell, "state": state, "edge": edge, "slew_index": i,
                                                  "load_index": j, "input_slew": slew, "load": load}))
                table_delay = float(nominal_tables.values["delay", edge][i][j])
                table_slew = float(nominal_tables.values["slew", edge][i][j])
                row |= {"table_delay": table_delay, "table_slew": table_slew}
                if "delay" in kept:
                    row |= fitted_columns(state_fits, edge, slew, load, table_delay, table_slew)
                if "slew" in kept and with_slew:
                    row |= slew_columns(state_fits, [entry for entry in mine if entry["edge"] == edge], edge, slew, load,
                                        table_slew)
                rows.append(row)
    return rows


# Fit coefficients on disk

def _numbers(values):
    return " ".join(repr(float(value)) for value in np.ravel(values))


def fit_rows(cell, state_fits_by_state):
    rows = []
    for state, state_fits in state_fits_by_state.items():
        for (edge, quantity, figure), entry in state_fits.items():
            check = entry.check
            refused = entry.fit is None
            rows.append(dict(cell=cell, state=state, edge=edge, quantity=quantity, figure=figure, form=entry.form,
                             points=entry.points, statistic=repr(check.statistic),
                             degrees_of_freedom=check.degrees_of_freedom, probability=repr(check.probability),
                             level=repr(check.level), passed="yes" if check.passed else "no",
                             coefficients="" if refused else _numbers(entry.fit.coefficients),
                             covariance="" if refused else _numbers(entry.fit.covariance), run=entry.run))
    return rows


def write_fits(path, corner, rows):
    return moments.write_table(path, f"{FIT_GENERATOR}, {corner}, coefficients in SI units and their covariance row by row",
                               FIT_COLUMNS, rows, FIT_COLUMNS[:5])


def read_fits(path):
    try:
        rows = moments.read_table(path, FIT_GENERATOR, FIT_COLUMNS)
    except moments.MomentsError as error:
        raise TableError(str(error)) from None
    found = {}
    for number, row in enumerate(rows, start=3):
        key = (row["cell"], row["state"], row["edge"], row["quantity"], row["figure"])

        # A refused fit has no coefficients and misses its check
        if not row["coefficients"] and not row["covariance"]:
            if row["passed"] != "no" or row["statistic"] != "inf":
                raise TableError(f"{path} line {number}: a fit without coefficients must be a refused one that missed")
            if key in found:
                raise TableError(f"{path} line {number}: {key} appears twice")
            found[key] = (row["form"], None, None)
            continue
        try:
            coefficients = np.array([float(value) for value in row["coefficients"].split()])
            covariance = np.array([float(value) for value in row["covariance"].split()])
            if covariance.size != coefficients.size ** 2 or not coefficients.size:
                raise ValueError("covariance does not match the coefficients")
            if not (np.all(np.isfinite(coefficients)) and np.all(np.isfinite(covariance))):
                raise ValueError("a coefficient is not finite")
        except (ValueError, AttributeError) as error:
            raise TableError(f"{path} line {number}: {error}") from None
        if key in found:
            raise TableError(f"{path} line {number}: {key} appears twice")
        found[key] = (row["form"], coefficients, covariance.reshape(coefficients.size, coefficients.size))
    return found


def path_for(folder, corner):
    return Path(folder) / f"fits__{corner}.csv"


def numbers_match(first, second, share=1e-9):
    return all(math.isclose(a, b, rel_tol=share, abs_tol=0.0) for a, b in zip(first, second)) and len(first) == len(second)


# Form study

def study_datasets(rows_by_corner):
    """Every dataset of every finished state and edge, by quantity and figure."""
    found = {key: [] for key in FIGURES}
    for corner, rows in rows_by_corner.items():
        for cell, state in sorted({(row["cell"], row["state"]) for row in rows}):
            mine = [row for row in rows if row["cell"] == cell and row["state"] == state]
            for edge in EDGES:
                simulated = [row for row in mine if row["edge"] == edge]
                for quantity, figure in FIGURES:
                    found[quantity, figure].append(dataset(f"{corner} {cell} {state} {edge} {quantity} {figure}", quantity,
                                                           figure, simulated))
    return found


def study(rows_by_corner, family=FAMILY, workers=None):
    """For every quantity and figure, each candidate form's misses, and the form that fits.choose_form would take. The forms
    are fitted in a pool, one task a figure and form."""
    groups = study_datasets(rows_by_corner)
    tasks = [(quantity, figure, form.name, groups[quantity, figure], family) for quantity, figure in groups
             for form in CANDIDATES[quantity][figure]]
    workers = min(workers or runner.usable_cores(), len(tasks))
    if workers > 1:
        with multiprocessing.get_context("spawn").Pool(workers) as pool:
            choices = pool.starmap(_candidate, tasks)
    else:
        choices = [_candidate(*task) for task in tasks]

    report, position = {}, 0
    for (quantity, figure), datasets in groups.items():
        mine = choices[position:position + len(CANDIDATES[quantity][figure])]
        position += len(mine)
        lines = []
        for choice in mine:
            ratios = sorted(check.statistic / check.degrees_of_freedom for check in choice.checks.values())
            lines.append((choice.form.name, choice.form.parameters, len(datasets) - len(choice.misses), len(datasets),
                          ratios[len(ratios) // 2], ratios[-1], sorted(choice.misses)))
        report[quantity, figure] = (min(mine, key=fits.ranking).form.name, lines)
    return report


def _candidate(quantity, figure, name, datasets, family):
    """Checks of one form on every dataset, without the fits, which are large to send back."""
    choice = fits.candidate(figure, form_named(figure, name, quantity), datasets, family)
    return fits.Choice(figure, choice.form, {}, choice.checks, choice.misses)
