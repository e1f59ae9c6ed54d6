import math

import numpy as np

from . import liberty, moments

# Liberty's table kind of each quantity and output edge
KINDS = {("delay", "rise"): "cell_rise", ("delay", "fall"): "cell_fall",
         ("slew", "rise"): "rise_transition", ("slew", "fall"): "fall_transition"}
QUANTITIES = ("delay", "slew")
EDGES = ("rise", "fall")


class LvfError(ValueError):
    pass


def fitted_states(folder, corner):
    """Fitted moments of every state in the moments file of a corner, by (cell, state) and Liberty table kind, on the grid of
    the file. A quantity stands only where both edges have fitted figures at every grid point. The mean-shift takes Liberty's
    sign here, the mean less the nominal, which is the opposite of the moments file's."""
    frame = moments.read(moments.path_for(folder, corner))
    found = {}
    for (cell, state), rows in frame.groupby(["cell", "state"], sort=True):
        # A state whose Monte Carlo points are not all run has raw rows alone, and no tables
        if rows["table_delay"].isna().all():
            continue
        slew_count, load_count = int(rows["slew_index"].max()) + 1, int(rows["load_index"].max()) + 1
        if len(rows) != slew_count * load_count * len(EDGES):
            raise LvfError(f"{cell} {state} at {corner} has {len(rows)} rows, not a full grid of both edges")
        kinds = {}
        for quantity in QUANTITIES:
            columns = [f"fitted_{figure}_{quantity}" for figure in ("sigma", "skewness", "mean_shift")]
            present = rows[columns].notna()
            if not present.any().any():
                continue
            if not present.all().all():
                raise LvfError(f"{cell} {state} at {corner} has fitted {quantity} figures at some grid points only")
            for edge in EDGES:
                mine = rows[rows["edge"] == edge].sort_values(["slew_index", "load_index"])
                grid = (_index(mine, "slew_index", "input_slew"), _index(mine, "load_index", "load"))

                def table(column, grid=grid, mine=mine):
                    return mine[column].to_numpy(float).reshape(len(grid[0]), len(grid[1]))

                kinds[KINDS[quantity, edge]] = dict(
                    grid=grid, mean_shift=-table(f"fitted_mean_shift_{quantity}"),
                    std_dev=table(f"fitted_sigma_{quantity}"), skewness=table(f"fitted_skewness_{quantity}"))
        if kinds:
            found[cell, state] = kinds
    return found


# A listed receiver state's sigma takes its delay table's other moments out with it, since a table's LVF groups stand
# together and skewness means nothing without its sigma
def without_sigma(fitted, corner, left_out):
    """The fitted states of a corner less the delay moments of every (corner, cell, state, output edge) given."""
    found = {key: {kind: dict(figures) for kind, figures in kinds.items()} for key, kinds in fitted.items()}
    for at, cell, state, edge in left_out:
        if at != corner or (cell, state) not in found:
            continue
        found[cell, state].pop(KINDS["delay", edge], None)
    return found


def _index(rows, position, value):
    values = {}
    for index, number in zip(rows[position], rows[value]):
        if not math.isclose(values.setdefault(int(index), float(number)), float(number), rel_tol=1e-12):
            raise LvfError(f"grid index {position} {index} has two values")
    return [values[index] for index in range(len(values))]


def liberty_groups(entry, nominal_tables, what):
    """LVF tables of one timing group in Liberty units, on the indices of its nominal tables, from the fitted moments of its
    state. The nominal tables are in nanoseconds and picofarads, the moments in seconds and farads."""
    groups = {}
    for kind, figures in (entry or {}).items():
        nominal = nominal_tables[kind]
        slews, loads = figures["grid"]
        if (not _same([value * 1e9 for value in slews], nominal.slews)
                or not _same([value * 1e12 for value in loads], nominal.loads)):
            raise LvfError(f"{what} {kind}: the moments file is not on the grid of the nominal table")
        for figure in liberty.OCV_FIGURES:
            scale = 1.0 if figure == "skewness" else 1e9
            values = np.asarray(figures[figure], float) * scale
            groups[liberty.ocv_name(figure, kind)] = liberty.Table(nominal.slews, nominal.loads, values.tolist())
    return groups


def _same(first, second):
    return len(first) == len(second) and all(math.isclose(a, b, rel_tol=1e-8) for a, b in zip(first, second))
