from dataclasses import dataclass
from pathlib import Path

from . import arcs, kit, moments, montecarlo, tables

# Unseen-point bounds of the specification
MEAN_SHARE = 0.05
MEAN_SECONDS = 2e-12
SIGMA_SHARE = 0.10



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

    @property
    def mean_allowance(self):
        return max(MEAN_SHARE * abs(self.direct_mean), MEAN_SECONDS)

    @property
    def mean_share(self):
        """Miss of the fitted mean as a share of its allowance."""
        return abs(self.fitted_mean - self.direct_mean) / self.mean_allowance

    @property
    def sigma_share(self):
        return abs(self.fitted_sigma - self.direct_sigma) / (SIGMA_SHARE * self.direct_sigma)

    @property
    def passed(self):
        return self.mean_share <= 1 and self.sigma_share <= 1

    def line(self):
        low, high = self.skewness_interval
        return (f"{self.cell} {self.state} {self.corner} {self.edge} at {self.slew * 1e9:.4g} ns, {self.load * 1e15:.4g} fF: "
                f"mean {self.fitted_mean * 1e12:.2f} ps fitted, {self.direct_mean * 1e12:.2f} ps direct "
                f"({(self.fitted_mean / self.direct_mean - 1) * 100:+.2f}%, {self.mean_share:.2f} of the allowance); "
                f"sigma {self.fitted_sigma * 1e12:.2f} ps against {self.direct_sigma * 1e12:.2f} ps "
                f"({(self.fitted_sigma / self.direct_sigma - 1) * 100:+.2f}%, {self.sigma_share:.2f} of the allowance); "
                f"skewness {self.fitted_skewness:.3f} fitted, {self.direct_skewness:.3f} direct in [{low:.3f}, {high:.3f}]"
                f"{'' if self.passed else '  MISSED'}")


def held_out(row, state_fits):
    """Fitted figures at a held-out point against the direct run. The fitted mean is the nominal figure of the direct run's
    own deck less the fitted mean-shift, so that the gate holds the fits and not the nominal tables."""
    edge, slew, load = row["edge"], row["input_slew"], row["load"]
    try:
        sigma = float(state_fits[edge, "delay", "sigma"].fit.at(slew, load))
        skewness = float(state_fits[edge, "delay", "skewness"].fit.at(slew, load))
        relative = float(state_fits[edge, "delay", "mean_shift"].fit.at(slew, load))
    except KeyError as error:
        raise GateError(f"{row['cell']} {row['state']} has no fit {error}") from None
    shift = relative * (abs(row["nominal_delay"]) + row["nominal_slew"])
    return HeldOut(row["corner"], row["cell"], row["state"], edge, slew, load, row["mean_delay"], row["nominal_delay"] - shift,
                   row["sigma_delay"], sigma, row["skewness_delay"], (row["skewness_low_delay"], row["skewness_high_delay"]),
                   skewness)


def listed_fits(pending_path):
    try:
        return tables.listed_fits(pending_path)
    except tables.TableError as error:
        raise GateError(str(error)) from None


def state_fits_of(folder, corner):
    """Fits of every finished state, refitted from the committed raw rows, checked against the committed coefficients."""
    rows = montecarlo.raw_rows(moments.rows_of(moments.read(moments.path_for(folder, corner))))
    committed = tables.read_fits(tables.path_for(folder, corner))
    found = {}
    for cell, state in sorted({(row["cell"], row["state"]) for row in rows}):
        fitted = tables.fit_state(cell, state, [row for row in rows if row["cell"] == cell])
        for (edge, quantity, figure), entry in fitted.items():
            key = (cell, state, edge, quantity, figure)
            if key not in committed:
                raise GateError(f"{tables.path_for(folder, corner)} has no fit for {' '.join(key)}")
            form, coefficients, _ = committed[key]
            written = entry.fit.form.evaluate(entry.fit.dataset.slews, entry.fit.dataset.loads, coefficients)
            if form != entry.fit.form.name or not tables.numbers_match(written, entry.fit.fitted, 1e-6):
                raise GateError(f"{tables.path_for(folder, corner)}: {' '.join(key)} is not the fit of the committed moments; "
                                "run heskew montecarlo again")
        found[cell, state] = fitted
    return found, rows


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
        rows = montecarlo.raw_rows(moments.rows_of(moments.read(moments.path_for(folder, corner))))
        for cell in cells:
            short = arcs.short_name(cell)
            done = montecarlo.finished_states(rows, short, grids[corner, short])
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


def held_out_gate(folder, corners, fits_by_corner, cells, left_out=()):
    """Every cell with committed moments of its fixed state has its held-out runs at every corner, within the unseen-point
    bounds. A cell left out at a corner as a whole must miss there, and the moments file must hold none of its fitted
    figures."""
    rows = moments.read_table(Path(folder) / "held_out.csv", montecarlo.HELD_OUT_GENERATOR, montecarlo.HELD_OUT_COLUMNS,
                              montecarlo.HELD_OUT_NUMBERS)
    results, failed = [], []
    for corner in corners:
        for cell in cells:
            state = montecarlo.held_out_state(cell).key
            short = cell.split("__", 1)[-1]
            fitted = fits_by_corner[corner].get((short, state))
            mine = [row for row in rows if row["corner"] == corner and row["cell"] == short and row["state"] == state]
            if fitted is None:
                if mine:
                    failed.append(f"{short} {state} {corner}: a held-out run but no committed moments")
                continue
            count = montecarlo.held_out_points(cell)
            wanted = sorted((str(point), edge) for point in range(1, count + 1) for edge in montecarlo.EDGES)
            if sorted((row["point"], row["edge"]) for row in mine) != wanted:
                failed.append(f"{short} {state} {corner}: no held-out run of both edges at each of its "
                              f"{count} points")
                continue
            found = [held_out(row, fitted) for row in mine]
            results += found
            missed = [result.line() for result in found if not result.passed]
            if (short, corner) not in left_out:
                failed += missed
                continue
            if not missed:
                failed.append(f"{short} {corner}: left out as a whole on the pending list, but its held-out points pass")
            frame = moments.read(moments.path_for(folder, corner))
            if frame.loc[frame["cell"] == short, list(moments.FITTED[2:])].notna().any().any():
                failed.append(f"{short} {corner}: left out as a whole, but the moments file holds its fitted figures")
    return results, failed


def false_failure_note(results):
    worst_mean = max(results, key=lambda result: result.mean_share, default=None)
    worst_sigma = max(results, key=lambda result: result.sigma_share, default=None)
    if worst_mean is None:
        return "no held-out comparison"
    return (f"largest mean miss {worst_mean.mean_share:.2f} of its allowance ({worst_mean.cell} {worst_mean.corner} "
            f"{worst_mean.edge}), largest sigma miss {worst_sigma.sigma_share:.2f} ({worst_sigma.cell} {worst_sigma.corner} "
            f"{worst_sigma.edge})")


def form_gate(folder, corners):
    """The forms in heskew/tables.py are those that the study of the committed moments chooses."""
    rows = {corner: montecarlo.raw_rows(moments.rows_of(moments.read(moments.path_for(folder, corner)))) for corner in corners}
    lines, failed = [], []
    for (quantity, figure), (chosen, found) in tables.study(rows).items():
        for name, parameters, passed, total, median, worst, _ in found:
            lines.append(f"{quantity} {figure} {name} ({parameters}): {passed} of {total} within the limit, "
                         f"statistic over freedom median {median:.2f}, largest {worst:.2f}")
        if chosen != tables.FORMS[quantity, figure]:
            failed.append(f"{quantity} {figure}: the study chooses {chosen}, heskew/tables.py has {tables.FORMS[quantity, figure]}")
    return lines, failed


# Paired stage sigma study

def pair_gate(rows, corners, listed, limit=None):
    """Each pair's sigma ratio of the driver model to the real edge within the limit on both input edges, or the pair listed
    by name. A listed pair that passes, or that the study does not hold, is stale. Every corner holds both edges of the same
    number of pairs, one receiver state of each cell of the specification for every driver."""
    from . import study
    limit = study.RATIO_LIMIT if limit is None else limit
    lines, failed = [], []
    by_pair = {}
    known = {corner.name for corner in kit.CORNERS}

    # Rows and listings of a known corner that was not asked for are left to a run that asks for it
    rows = [row for row in rows if row["corner"] in corners or row["corner"] not in known]
    listed = {key: reason for key, reason in listed.items() if key[0] in corners or key[0] not in known}
    for row in rows:
        key = (row["corner"], f"{row['driver']}/{row['receiver']}")
        if row["input_edge"] in by_pair.setdefault(key, {}):
            failed.append(f"{key[0]} {key[1]}: {row['input_edge']} input edge twice")
        by_pair[key][row["input_edge"]] = row
    wanted = len(study.CELLS) * len(study.RECEIVERS)
    for corner in corners:
        pairs = [key for key in by_pair if key[0] == corner]
        if len(pairs) != wanted:
            failed.append(f"{corner}: {len(pairs)} pairs in the study, not {wanted}")
    for key, edges in sorted(by_pair.items()):
        corner, name = key
        if corner not in corners:
            failed.append(f"{corner} {name}: a corner outside the study")
            continue
        if sorted(edges) != sorted(study.EDGES):
            failed.append(f"{corner} {name}: not both input edges")
            continue
        misses = [f"{edge} input {row['ratio']:.3f} ({row['low']:.3f} to {row['high']:.3f})"
                  for edge, row in sorted(edges.items()) if abs(row["ratio"] - 1) > limit]
        figures = ", ".join(f"{edge} input {row['ratio']:.3f} ({row['low']:.3f} to {row['high']:.3f}), mean delay "
                            f"{row['delay_error'] * 100:+.1f}%" for edge, row in sorted(edges.items()))
        lines.append(f"{corner} {name}: sigma ratio {figures}" + ("  MISSED" if misses else ""))
        if misses and key not in listed:
            failed.append(f"{corner} {name}: sigma ratio past {limit:.0%} ({'; '.join(misses)}) and not listed")
        elif not misses and key in listed:
            failed.append(f"{corner} {name}: listed in the pending list but within {limit:.0%} on both edges")
    for key in sorted(set(listed) - set(by_pair)):
        failed.append(f"{key[0]} {key[1]}: listed in the pending list but not in the study")
    return lines, failed
