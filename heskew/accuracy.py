from dataclasses import dataclass
from pathlib import Path

from . import arcs, kit, moments, montecarlo, raw_moments, tables
from . import held_out as held_out_module

# Unseen-point bounds of the specification
MEAN_SHARE = 0.05
MEAN_SECONDS = 2e-12
SIGMA_SHARE = 0.10

# Output-slew and joint columns, which a cell whose load point misses on the slew leaves out
SLEW_COLUMNS = ["fitted_sigma_slew", "fitted_skewness_slew", "fitted_mean_shift_slew", "fitted_mean_slew",
                "fitted_correlation_delay_slew", "fitted_coskewness_delay_delay_slew", "fitted_coskewness_delay_slew_slew"]



class GateError(ValueError):
    pass


@dataclass
class HeldOut:
    corner: str
    cell: str
    state: str
    edge: str
    slew: float
    load: float
    direct_mean: float
    fitted_mean: float
    direct_sigma: float
    fitted_sigma: float
    direct_skewness: float
    skewness_interval: tuple
    fitted_skewness: float
    point: str = "1"
    direct_mean_slew: float = None
    fitted_mean_slew: float = None
    direct_sigma_slew: float = None
    fitted_sigma_slew: float = None

    @property
    def mean_allowance(self):
        return max(MEAN_SHARE * abs(self.direct_mean), MEAN_SECONDS)

    @property
    def holds_slew(self):
        return self.direct_sigma_slew is not None

    @property
    def slew_mean_share(self):
        if not self.holds_slew:
            return 0.0
        return abs(self.fitted_mean_slew - self.direct_mean_slew) / max(MEAN_SHARE * self.direct_mean_slew, MEAN_SECONDS)

    @property
    def slew_sigma_share(self):
        if not self.holds_slew:
            return 0.0
        return abs(self.fitted_sigma_slew - self.direct_sigma_slew) / (SIGMA_SHARE * self.direct_sigma_slew)

    @property
    def mean_share(self):
        """Miss of the fitted mean as a share of its allowance."""
        return abs(self.fitted_mean - self.direct_mean) / self.mean_allowance

    @property
    def sigma_share(self):
        return abs(self.fitted_sigma - self.direct_sigma) / (SIGMA_SHARE * self.direct_sigma)

    @property
    def passed(self):
        return max(self.mean_share, self.sigma_share, self.slew_mean_share, self.slew_sigma_share) <= 1

    def line(self):
        low, high = self.skewness_interval
        return (f"{self.cell} {self.state} {self.corner} {self.edge} at {self.slew * 1e9:.4g} ns, {self.load * 1e15:.4g} fF: "
                f"mean {self.fitted_mean * 1e12:.2f} ps fitted, {self.direct_mean * 1e12:.2f} ps direct "
                f"({(self.fitted_mean / self.direct_mean - 1) * 100:+.2f}%, {self.mean_share:.2f} of the allowance); "
                f"sigma {self.fitted_sigma * 1e12:.2f} ps against {self.direct_sigma * 1e12:.2f} ps "
                f"({(self.fitted_sigma / self.direct_sigma - 1) * 100:+.2f}%, {self.sigma_share:.2f} of the allowance); "
                f"skewness {self.fitted_skewness:.3f} fitted, {self.direct_skewness:.3f} direct in [{low:.3f}, {high:.3f}]"
                + (f"; mean slew {self.fitted_mean_slew * 1e12:.2f} ps against {self.direct_mean_slew * 1e12:.2f} ps "
                   f"({self.slew_mean_share:.2f} of the allowance); slew sigma {self.fitted_sigma_slew * 1e12:.3f} ps against "
                   f"{self.direct_sigma_slew * 1e12:.3f} ps ({(self.fitted_sigma_slew / self.direct_sigma_slew - 1) * 100:+.2f}%, "
                   f"{self.slew_sigma_share:.2f} of the allowance)" if self.holds_slew else "")
                + f"{'' if self.passed else '  MISSED'}")


def slew_fits_made(state_fits):
    """Whether our fitting made every output-slew fit of a state on both edges, so that its load point can hold them. A fit
    past its residual limit is still held there, as the delay fits of a listed state are."""
    return all(entry.fit is not None for (_, quantity, _), entry in state_fits.items() if quantity == "slew")


def held_out(row, state_fits, hold_slew=True):
    """Fitted figures at a held-out point against the direct run. The fitted mean is the nominal figure of the direct run's
    own deck less the fitted mean-shift, so that the gate holds the fits and not the nominal tables. At the load point the
    fitted output-slew figures are held too, as shares of the direct run's nominal slew, which also gives the ratio at which
    the slew fits are read."""
    edge, slew, load = row["edge"], row["input_slew"], row["load"]
    holds_slew = hold_slew and str(row["point"]) == held_out_module.LOAD_POINT
    quantities = ("delay", "slew") if holds_slew else ("delay",)
    refused = [f"{quantity} {figure}" for (on, quantity, figure), entry in state_fits.items()
               if on == edge and quantity in quantities and entry.fit is None]
    if refused:
        raise GateError(f"{row['cell']} {row['state']} {row['corner']} {edge}: our fitting refused its {', '.join(refused)}, "
                        "so the held-out point can't be judged")
    try:
        sigma = float(state_fits[edge, "delay", "sigma"].fit.at(slew, load))
        skewness = float(state_fits[edge, "delay", "skewness"].fit.at(slew, load))
        relative = float(state_fits[edge, "delay", "mean_shift"].fit.at(slew, load))
    except KeyError as error:
        raise GateError(f"{row['cell']} {row['state']} has no fit {error}") from None
    shift = relative * (abs(row["nominal_delay"]) + row["nominal_slew"])
    found = HeldOut(row["corner"], row["cell"], row["state"], edge, slew, load, row["mean_delay"], row["nominal_delay"] - shift,
                    row["sigma_delay"], sigma, row["skewness_delay"], (row["skewness_low_delay"], row["skewness_high_delay"]),
                    skewness, str(row["point"]))
    if not holds_slew:
        return found
    nominal = row["nominal_slew"]
    try:
        shares = tables.slew_shares(state_fits, edge, slew, load, nominal)
    except KeyError as error:
        raise GateError(f"{row['cell']} {row['state']} has no fit {error}") from None
    found.direct_mean_slew, found.direct_sigma_slew = row["mean_slew"], row["sigma_slew"]
    found.fitted_mean_slew = nominal - shares["mean_shift"] * nominal
    found.fitted_sigma_slew = shares["sigma"] * nominal
    return found


def listed_fits(pending_path):
    try:
        return tables.listed_fits(pending_path)
    except tables.TableError as error:
        raise GateError(str(error)) from None


def state_fits_of(folder, corner):
    """Fits of every finished state, refitted from the committed raw rows, checked against the committed coefficients."""
    every = moments.rows_of(moments.read(moments.path_for(folder, corner)))
    rows = raw_moments.raw_rows(every)
    committed = tables.read_fits(tables.path_for(folder, corner))
    found = {}
    for cell, state in sorted(raw_moments.tabled_states(every)):
        fitted = tables.fit_state(cell, state, [row for row in rows if row["cell"] == cell])
        for (edge, quantity, figure), entry in fitted.items():
            key = (cell, state, edge, quantity, figure)
            if key not in committed:
                raise GateError(f"{tables.path_for(folder, corner)} has no fit for {' '.join(key)}")
            form, coefficients, _ = committed[key]
            if entry.fit is None or coefficients is None:
                if entry.fit is not None or coefficients is not None or form != entry.form:
                    raise GateError(f"{tables.path_for(folder, corner)}: {' '.join(key)} is not the fit of the committed "
                                    "moments; run heskew montecarlo again")
                continue
            written = entry.fit.form.evaluate(entry.fit.dataset.slews, entry.fit.dataset.loads, coefficients,
                                              entry.fit.dataset.nominals)
            if form != entry.fit.form.name or not tables.numbers_match(written, entry.fit.fitted, 1e-6):
                raise GateError(f"{tables.path_for(folder, corner)}: {' '.join(key)} is not the fit of the committed moments; "
                                "run heskew montecarlo again")
        found[cell, state] = fitted
    return found, rows


def covariance_gate(folder, corners):
    """Each committed covariance row stands on a raw moments row of the same point with the same samples, and every
    finished state is covered at all its points or at none. The states without them are named, for the path sigma
    bound that will need them."""
    from . import covariance
    lines, failed = [], []
    for corner in corners:
        rows = raw_moments.raw_rows(moments.rows_of(moments.read(moments.path_for(folder, corner))))
        path = covariance.path_for(folder, corner)
        errors = covariance.read(path) if path.is_file() else []
        points = {(row["cell"], row["state"], row["edge"], int(row["slew_index"]), int(row["load_index"])): row for row in rows}
        for row in errors:
            key = tuple(row[name] for name in covariance.KEYS)
            if key not in points:
                failed.append(f"{corner}: covariance of {' '.join(map(str, key))} without a moments row")
            elif int(points[key]["samples"]) != int(row["samples"]):
                failed.append(f"{corner}: covariance of {' '.join(map(str, key))} on {row['samples']} samples against "
                              f"{points[key]['samples']} in the moments file")
        tabled = raw_moments.tabled_states(moments.rows_of(moments.read(moments.path_for(folder, corner))))
        uncovered = {key[:2] for key in covariance.uncovered_points(rows, errors)}
        covered = {(row["cell"], row["state"]) for row in errors}
        for cell, state in sorted(uncovered & covered & tabled):
            failed.append(f"{corner}: {cell} {state} has covariance rows at some of its points only")
        without = sorted(tabled & uncovered)
        lines.append(f"{corner}: {len(tabled) - len(without)} of {len(tabled)} tabled states with the covariance of their raw "
                     f"figures" + (f", none for {', '.join(f'{cell} {state}' for cell, state in without)}" if without else ""))
    return lines, failed


def tables_gate(folder, corners, grids, pending_path, cells):
    """Every arc state of the cells has finished Monte Carlo tables at every corner, or stands on the pending list by name.
    A row that names a finished state, or a cell, corner or state that does not exist, is stale."""
    try:
        unrun = tables.listed_unrun(pending_path)
    except tables.TableError as error:
        raise GateError(str(error)) from None
    failed_runs = listed_fits(pending_path)
    lines, failed = [], []
    known = {(arcs.short_name(cell), state.key) for cell in arcs.CELLS for state in arcs.cell_arcs(cell)}
    corner_names = {entry.name for entry in kit.CORNERS}
    for cell, corner, state in sorted(unrun):
        if (not any(short == cell and state in (key, tables.WHOLE) for short, key in known)
                or corner not in corner_names | {tables.WHOLE}):
            failed.append(f"heskew-tables:{cell}/{corner}/{state} names no arc state of the library")
    for corner in corners:
        rows = raw_moments.raw_rows(moments.rows_of(moments.read(moments.path_for(folder, corner))))
        for cell in cells:
            short = arcs.short_name(cell)
            done = raw_moments.finished_states(rows, short, grids[corner, short])
            keys = [state.key for state in arcs.cell_arcs(cell)]
            for key in keys:
                listed = tables.covers(unrun, short, corner, key)
                if key in done and listed:
                    failed.append(f"{short} {key} {corner}: listed as without Monte Carlo tables, but its tables are finished")
                elif key not in done and not listed and (short, corner, key) not in failed_runs:
                    failed.append(f"{short} {key} {corner}: no finished Monte Carlo tables and not on the pending list")
            lines.append(f"{short} {corner}: {sum(key in done for key in keys)} of {len(keys)} arc states with Monte Carlo tables")
    return lines, failed


def residual_gate(folder, corners, pending_path):
    """Every fit passes its residual check, or its arc state is listed by name. A listed state whose fits all pass is stale.
    A listed state with no moments is one whose Monte Carlo run failed, which the run itself holds to the list."""
    listed = listed_fits(pending_path)
    whole = {(cell, corner) for cell, corner, state in listed if state == tables.WHOLE}
    lines, failed = [], []
    fits_by_corner = {}
    for corner in corners:
        found, _ = state_fits_of(folder, corner)
        fits_by_corner[corner] = found
        for (cell, state), fitted in found.items():
            misses = [f"{edge} {quantity} {figure} {entry.check.statistic:.1f} on {entry.check.degrees_of_freedom}"
                      for (edge, quantity, figure), entry in fitted.items() if not entry.check.passed]
            key = (cell, corner, state)
            if (cell, corner) in whole:
                lines.append(f"{cell} {state} {corner}: left out with every state of its cell at this corner")
                continue
            if misses and key not in listed:
                failed.append(f"{cell} {state} {corner}: residuals past the limit ({'; '.join(misses)}) and not listed")
            elif not misses and key in listed:
                failed.append(f"{cell} {state} {corner}: listed in the pending list but every fit passes")
            lines.append(f"{cell} {state} {corner}: {len(fitted) - len(misses)} of {len(fitted)} fits within their residual limit"
                         + (f", past it: {'; '.join(misses)}" if misses else ""))
    return lines, failed, fits_by_corner


def held_out_gate(folder, corners, fits_by_corner, cells, left_out=(), slew_left_out=()):
    """Every cell with committed moments of its fixed state has its held-out runs at every corner, within the unseen-point
    bounds. A cell left out at a corner as a whole must miss there, and the moments file must hold none of its fitted
    figures. A cell whose output-slew figures are left out at a corner must miss on the slew at its load point, and the
    moments file must hold none of its slew figures there, while its delay figures stay held."""
    rows = moments.read_table(Path(folder) / "held_out.csv", held_out_module.HELD_OUT_GENERATOR,
                              held_out_module.HELD_OUT_COLUMNS, held_out_module.HELD_OUT_NUMBERS)
    results, failed, held = [], [], set()
    for corner in corners:
        for cell in cells:
            state = held_out_module.held_out_state(cell).key
            short = cell.split("__", 1)[-1]
            fitted = fits_by_corner[corner].get((short, state))
            mine = [row for row in rows if row["corner"] == corner and row["cell"] == short and row["state"] == state]
            if fitted is None:
                if mine:
                    failed.append(f"{short} {state} {corner}: a held-out run but no committed moments")
                continue
            labels = held_out_module.held_out_labels(cell)
            wanted = sorted((label, edge) for label in labels for edge in montecarlo.EDGES)
            if sorted((str(row["point"]), row["edge"]) for row in mine) != wanted:
                failed.append(f"{short} {state} {corner}: no held-out run of both edges at each of its points "
                              f"({', '.join(labels)})")
                continue
            # A held-out state whose slew fit our fitting refused can't hold the cell's slew figures, which must then be
            # left out
            holds_slew = slew_fits_made(fitted)
            found = [held_out(row, fitted, holds_slew) for row in mine]
            results += found
            held.add((short, corner))
            if not holds_slew and (short, corner) not in slew_left_out and (short, corner) not in left_out:
                failed.append(f"{short} {state} {corner}: our fitting refused one of its slew fits, so its load point can't "
                              "hold the cell's slew figures, and the cell is not listed as heskew-slew")
            if (short, corner) in slew_left_out and (short, corner) not in left_out:
                failed += slew_left_out_misses(folder, corner, short, found, holds_slew)
                continue
            missed = [result.line() for result in found if not result.passed]
            if (short, corner) not in left_out:
                failed += missed
                continue
            if not missed:
                failed.append(f"{short} {corner}: left out as a whole on the pending list, but its held-out points pass")
            frame = moments.read(moments.path_for(folder, corner))
            if frame.loc[frame["cell"] == short, list(moments.FITTED[2:])].notna().any().any():
                failed.append(f"{short} {corner}: left out as a whole, but the moments file holds its fitted figures")
    return results, failed + stale_slew_rows(slew_left_out, corners, cells, left_out, held)


def stale_slew_rows(slew_left_out, corners, cells, left_out, held):
    """A heskew-slew row must name a cell and corner of the library that the gate held at a load point, and not one that is
    left out as a whole already."""
    failed = []
    shorts = {arcs.short_name(cell) for cell in cells}
    for cell, corner in sorted(slew_left_out):
        name = f"heskew-slew:{cell}/{corner}"
        if corner not in {entry.name for entry in kit.CORNERS} or cell not in {arcs.short_name(c) for c in arcs.CELLS}:
            failed.append(f"{name} names no cell and corner of the library")
        elif corner not in corners or cell not in shorts:
            continue
        elif (cell, corner) in left_out:
            failed.append(f"{name}: the cell is left out as a whole at that corner already")
        elif (cell, corner) not in held:
            failed.append(f"{name}: the cell has no load point at that corner to miss")
    return failed


def slew_left_out_misses(folder, corner, short, found, holds_slew=True):
    """A cell whose slew figures are left out still holds its delay figures at every point, misses on the slew at its load
    point or has a held-out state whose slew fit was refused, and has no slew figures in the moments file."""
    failed = [result.line() for result in found if result.mean_share > 1 or result.sigma_share > 1]
    if holds_slew and not any(max(result.slew_mean_share, result.slew_sigma_share) > 1 for result in found):
        failed.append(f"{short} {corner}: its output-slew figures are left out on the pending list, but its load point passes")
    frame = moments.read(moments.path_for(folder, corner))
    if frame.loc[frame["cell"] == short, SLEW_COLUMNS].notna().any().any():
        failed.append(f"{short} {corner}: output-slew figures left out, but the moments file holds them")
    return failed


def false_failure_note(results):
    worst_mean = max(results, key=lambda result: result.mean_share, default=None)
    worst_sigma = max(results, key=lambda result: result.sigma_share, default=None)
    if worst_mean is None:
        return "no held-out comparison"
    note = (f"largest mean miss {worst_mean.mean_share:.2f} of its allowance ({worst_mean.cell} {worst_mean.corner} "
            f"{worst_mean.edge}), largest sigma miss {worst_sigma.sigma_share:.2f} ({worst_sigma.cell} {worst_sigma.corner} "
            f"{worst_sigma.edge})")
    with_slew = [result for result in results if result.holds_slew]
    if not with_slew:
        return note
    mean_slew = max(with_slew, key=lambda result: result.slew_mean_share)
    sigma_slew = max(with_slew, key=lambda result: result.slew_sigma_share)
    return (f"{note}, largest mean slew miss {mean_slew.slew_mean_share:.2f} ({mean_slew.cell} {mean_slew.corner} "
            f"{mean_slew.edge}), largest slew sigma miss {sigma_slew.slew_sigma_share:.2f} ({sigma_slew.cell} "
            f"{sigma_slew.corner} {sigma_slew.edge})")


def form_gate(folder, corners):
    """The forms in heskew/tables.py are those that the study of the committed moments chooses."""
    rows = {}
    for corner in corners:
        every = moments.rows_of(moments.read(moments.path_for(folder, corner)))
        tabled = raw_moments.tabled_states(every)
        rows[corner] = [row for row in raw_moments.raw_rows(every) if (row["cell"], row["state"]) in tabled]
    lines, failed = [], []
    for (quantity, figure), (chosen, found) in tables.study(rows).items():
        for name, parameters, passed, total, median, worst, _ in found:
            lines.append(f"{quantity} {figure} {name} ({parameters}): {passed} of {total} within the limit, "
                         f"statistic over freedom median {median:.2f}, largest {worst:.2f}")
        if chosen != tables.FORMS[quantity, figure]:
            failed.append(f"{quantity} {figure}: the study chooses {chosen}, heskew/tables.py has {tables.FORMS[quantity, figure]}")
    return lines, failed


# Paired stage sigma study

def stage_misses(rows, grids, model, limit=None):
    """Points past the limit by (corner, receiver state name with edge and slew interval), each as a line of its figures.
    The model is a candidate's name, or a function of the receiver cell, corner and output edge that gives the model of its
    tables."""
    from . import driver_model, study
    limit = study.RATIO_LIMIT if limit is None else limit
    model_of = model if callable(model) else (lambda cell, corner, edge: model)
    misses = {}
    for row in rows:
        model = model_of(row["receiver"].split("/")[0], row["corner"], row["output_edge"])
        ratio = row[f"{model}_ratio"]
        if abs(ratio - 1) > limit:
            cell, state = row["receiver"].split("/")
            interval = driver_model.slew_interval(grids[row["corner"], cell][0], row["slew"])
            name = driver_model.stage_name(cell, state, row["output_edge"], interval)
            found = misses.setdefault((row["corner"], name), [])
            if row.get("same_as"):
                continue
            found.append(
                f"{row['driver']} {row['point']} {row['input_edge']} input at {row['slew'] * 1e9:.3g} ns, {ratio:.3f} "
                f"({row[f'{model}_low']:.3f} to {row[f'{model}_high']:.3f})")
    return misses


def join_gate(rows, table_models, limit=None):
    """Tables on an active driver stand only where both sources agree within the limit at every join point of their
    input edge, and they need join points at all."""
    from . import arcs, coupled, study
    limit = study.RATIO_LIMIT if limit is None else limit
    lines, failed = [], []
    for row in rows:
        lines.append(f"{row['corner']} {row['cell']} {row['state']} join on the {row.get('model', 'active')} driver, "
                     f"{row['input_edge']} input at "
                     f"{row['input_slew'] * 1e9:.4g} ns, {row['load'] * 1e15:.4g} fF: active against waveform sigma "
                     f"{row['ratio']:.3f} ({row['low']:.3f} to {row['high']:.3f})")
    for (cell, corner, output_edge), model in sorted(table_models.items()):
        if model not in coupled.ACTIVE_MODELS:
            continue
        mine = [row for row in rows if row["cell"] == cell and row["corner"] == corner and row.get("model", "active") == model
                and arcs.output_edge_of(cell, row["state"], row["input_edge"]) == output_edge]
        if not mine:
            failed.append(f"{cell} at {corner}: {output_edge} output on the {model} driver without join points")
        for row in mine:
            if abs(row["ratio"] - 1) > limit:
                failed.append(f"{cell} {row['state']} at {corner}: {output_edge} output on the {model} driver, but the join "
                              f"at {row['input_slew'] * 1e9:.4g} ns and {row['load'] * 1e15:.4g} fF is {row['ratio']:.3f}")
    return lines, failed


def stage_gate(rows, corners, listed, grids, model, limit=None, partial=()):
    """Each point's sigma ratio of the Monte Carlo driver model to the coupled pair within the limit, or its receiver state
    listed by output edge and slew interval. A listing without a miss at its corner, or outside the study, is stale. Every
    corner holds both input edges of the four points of every pair, except a corner listed as partial, which must hold
    fewer."""
    from . import coupled, driver_model, study
    limit = study.RATIO_LIMIT if limit is None else limit
    lines, failed = [], []
    known = {corner.name for corner in kit.CORNERS}
    rows = [row for row in rows if row["corner"] in corners or row["corner"] not in known]
    listed = {key: reason for key, reason in listed.items() if key[0] in corners or key[0] not in known}
    seen = set()
    for row in rows:
        key = tuple(row[name] for name in coupled.KEYS)
        if key in seen:
            failed.append(f"{' '.join(key)}: in the study twice")
        seen.add(key)
        if row["corner"] not in corners:
            failed.append(f"{row['corner']} {row['driver']} into {row['receiver']}: a corner outside the study")
        elif row["samples"] != coupled.SAMPLES:
            failed.append(f"{' '.join(key)}: {row['samples']} samples, not {coupled.SAMPLES}")
    misses = stage_misses([row for row in rows if row["corner"] in corners], grids, model, limit)
    wanted = len(study.CELLS) * len(study.RECEIVERS) * len(coupled.POINTS) * len(coupled.EDGES)
    for corner in corners:
        count = sum(row["corner"] == corner for row in rows)
        if corner in partial and count >= wanted:
            failed.append(f"{corner}: listed as partial but the study holds all {wanted} points and edges")
        elif corner in partial:
            lines.append(f"{corner}: partial, {count} of {wanted} points and edges")
        elif count != wanted:
            failed.append(f"{corner}: {count} points and edges in the study, not {wanted}")
        mine = [row for row in rows if row["corner"] == corner]
        for source in coupled.CANDIDATES:
            ratios = [row[f"{source}_ratio"] for row in mine]
            if ratios:
                worst = max(ratios, key=lambda ratio: abs(ratio - 1))
                lines.append(f"{corner} {source}: worst ratio {worst:.3f}, {sum(abs(r - 1) > limit for r in ratios)} past "
                             f"{limit:.0%} and {sum(abs(r - 1) > study.RATIO_AIM for r in ratios)} past {study.RATIO_AIM:.0%} "
                             f"of {len(ratios)}")
    for key, found in sorted(misses.items()):
        lines.append(f"{key[0]} {key[1]}: {'; '.join(found)}  MISSED")
        if key not in listed:
            failed.append(f"{key[0]} {key[1]}: sigma ratio past {limit:.0%} ({'; '.join(found)}) and not listed")
    for key in sorted(set(listed) - set(misses)):
        failed.append(f"{key[0]} {key[1]}: listed in the pending list but no point of the study misses there")
    return lines, failed
