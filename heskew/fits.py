from dataclasses import dataclass, field

import numpy as np
from scipy import optimize, stats

from .statistics import PointMoments

FIGURES = ("sigma", "skewness", "mean_shift")
QUANTITIES = ("delay", "slew")
ALPHA = 0.01

# Surfaces work in ns and fF, so x = ln(slew / 1 ns) and y = ln(load / 1 fF).
SLEW_UNIT = 1e-9
LOAD_UNIT = 1e-15

# Quadrature fits
EVALUATIONS = 2000
STARTS = (0.1, 1.0, 10.0)
LEAST_OFFSET = 1e-6

# Signed fits
# The signed part starts from a linear fit of the share, as it is and turned over in x, and the floor at shares of it.
SIGNED_TURNS = (1.0, 0.5, -0.5)
FLOOR_SHARES = (0.1, 0.3, 1.0)

# Converged signed fits took 14 to 572 evaluations on the committed datasets, while those that crawl along a dip passing
# between two points went on past 20,000 without converging, so we stop sooner than the other forms do
SIGNED_EVALUATIONS = 600

# Where the least-cost start hasn't converged in that budget, we go on from it in rounds of this many more, each from
# where the last stopped, and take it if it converges below the best converged start. A round starts the damping afresh,
# which got the ten slew sigma datasets that no start fitted to converge, while one run of 15,000 left two crawling.
POLISH_EVALUATIONS = 3000
POLISH_ROUNDS = 5

# Newton steps on the exact Hessian after the least-squares descent. The descent stops on its cost tolerance while a fit
# in a flat valley is still some 1e-5 from the minimum, and where it stops there depends on the BLAS kernel and SIMD
# paths of the machine, so we finish each signed fit at the point where the gradient vanishes. Three steps reach it
# from the descent's end on the committed datasets.
SETTLE_STEPS = 6

# Where the starts turn the share's sign, as quantiles of the dataset's ratios, and their floor
DIP_QUANTILES = (0.15, 0.3, 0.45, 0.6, 0.75, 0.9)
DIP_FLOOR_SHARE = 0.1

# Ramp fits
# Each slope start is the share of the offset that the slope adds at the slowest slew. We start some with the offset
# crossing zero inside the grid (at the slowest slew and at a quarter of it), since a fit started flat seldom reaches
# such a dip: the way there passes through dips in the wrong place, which cost much in ln sigma.
SLOPE_STARTS = (0.0, -1.0, -4.0, 0.5)
POWER_START = 1.0
LEAST_POWER = 0.5
GREATEST_POWER = 2.0

# The tilt r turns the power with load, p + r ln(C / 1 fF), across the 0.5 to 500 fF of our grids
GREATEST_TILT = 0.3

# The scale u lets the ramp fall with load as well as grow, (C / 1 fF)^u, and across our grids the bound allows a factor of
# 1000 either way
GREATEST_SCALE = 1.0

# Residual check calibration, made by doc/probes/residual_calibration.py
# At 200 samples a point the bootstrap errors run low on skewed samples, so a correct fit's statistic runs above
# chi-square. We judge it against c chi2(nu) with c = inflation * dispersion and nu = freedom / dispersion, whose mean
# and variance match correct fits on the 7 x 3 grid at sample skewness 1.5. Heavier tails than that are not covered,
# and we have seen a slew point at 4.7. Most of the mean-shift inflation comes from equal-weight planes on errors that
# spread tenfold over the probe's grid, so that constant holds only where the cells' errors spread alike.
INFLATION = {"sigma": 1.345, "skewness": 2.384, "mean_shift": 1.536}
DISPERSION = {"sigma": 1.282, "skewness": 1.514, "mean_shift": 2.211}

# We refuse points outside the fitted span by more than this share rather than extrapolate.
SPAN_TOLERANCE = 1e-9
LEAST_CONDITION = 1e-12


class FitError(ValueError):
    pass


def finite_row(values, name, length=None):
    try:
        values = np.array(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise FitError(f"{name}: not a list of numbers ({error})") from None
    if values.ndim != 1 or len(values) == 0:
        raise FitError(f"{name}: expected a non-empty row, got shape {values.shape}")
    if length is not None and len(values) != length:
        raise FitError(f"{name}: {len(values)} values against {length} points")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{name}: {np.count_nonzero(~np.isfinite(values))} values are not finite")
    return values


def check_errors(errors, name):
    if not np.all(np.isfinite(errors)) or np.any(errors <= 0):
        raise FitError(f"{name}: standard errors must be finite and positive, got {errors[~(errors > 0)]!r}")


@dataclass(frozen=True, eq=False)
class Dataset:
    name: str
    figure: str
    slews: np.ndarray  # seconds
    loads: np.ndarray  # farads
    values: np.ndarray
    errors: np.ndarray  # standard error of each value
    nominals: np.ndarray = None  # nominal output slew of each point, seconds, which ratio forms need

    def __post_init__(self):
        if self.figure not in FIGURES:
            raise FitError(f"{self.name}: unknown figure {self.figure!r}")
        slews = finite_row(self.slews, f"{self.name} slews")
        for label in ("slews", "loads", "values", "errors"):
            object.__setattr__(self, label, finite_row(getattr(self, label), f"{self.name} {label}", len(slews)))
        if np.any(self.slews <= 0) or np.any(self.loads <= 0):
            raise FitError(f"{self.name}: slews and loads must be positive")
        check_errors(self.errors, self.name)
        if self.nominals is not None:
            object.__setattr__(self, "nominals", finite_row(self.nominals, f"{self.name} nominals", len(slews)))
            if np.any(self.nominals <= 0):
                raise FitError(f"{self.name}: nominal output slews must be positive")
        if self.figure == "sigma" and np.any(self.values <= 0):
            raise FitError(f"{self.name}: sigma must be positive")

    @property
    def points(self):
        return len(self.values)


def reference(moments, quantity):
    """Scale of the relative mean-shift: abs(nominal delay) + nominal slew stays clear of zero."""
    if quantity == "delay":
        return abs(moments.delay.nominal) + moments.slew.nominal
    return moments.slew.nominal


def dataset_of(name, figure, quantity, slews, loads, points):
    """One figure of delay or slew over the Monte Carlo points of an arc state and edge."""
    if quantity not in QUANTITIES:
        raise FitError(f"{name}: unknown quantity {quantity!r}")
    if len(points) == 0 or not all(isinstance(point, PointMoments) for point in points):
        raise FitError(f"{name}: expected point moments, got {points!r}")

    own = [getattr(point, quantity) for point in points]
    if figure == "sigma":
        values = [moments.sigma for moments in own]
        errors = [moments.sigma_error for moments in own]
    elif figure == "skewness":
        values = [moments.skewness for moments in own]
        errors = [moments.skewness_error for moments in own]
    elif figure == "mean_shift":
        scales = np.array([reference(point, quantity) for point in points])
        values = np.array([moments.mean_shift for moments in own]) / scales
        errors = np.array([moments.mean_error for moments in own]) / scales
    else:
        raise FitError(f"{name}: unknown figure {figure!r}")
    return Dataset(name, figure, slews, loads, values, errors)


def coordinates(slews, loads):
    return np.log(slews / SLEW_UNIT), np.log(loads / LOAD_UNIT)


def ratio_coordinates(slews, loads, nominals):
    """x = ln(input slew / nominal output slew), along which the output slew's dips lie, and y = ln(load / 1 fF)."""
    if nominals is None:
        raise FitError("a ratio form needs the nominal output slew of every point")
    slews, loads, nominals = np.broadcast_arrays(*(np.asarray(values, dtype=float) for values in (slews, loads, nominals)))
    if not np.all(np.isfinite(nominals)) or np.any(nominals <= 0):
        raise FitError("nominal output slews must be finite and positive")
    return np.log(slews / nominals), np.log(loads / LOAD_UNIT)


def sandwich(jacobian, variances):
    """(J^T J)^-1 J^T diag(variances) J (J^T J)^-1, with the columns scaled to unit length first."""
    norms = np.linalg.norm(jacobian, axis=0)

    # A coefficient held at its bound, such as k = 0 when the slew adds nothing, has a zero column.
    # We give it no variance, since the bound fixes it rather than the points.
    held = norms == 0
    scaled = jacobian[:, ~held] / norms[~held]
    normal = scaled.T @ scaled
    if 1 / np.linalg.cond(normal) < LEAST_CONDITION:
        raise FitError("the coefficients are not determined by the points")
    inverse = np.linalg.inv(normal)
    middle = scaled.T @ (scaled * variances[:, None])
    inner = inverse @ middle @ inverse / np.outer(norms[~held], norms[~held])

    covariance = np.zeros((len(norms), len(norms)))
    covariance[np.ix_(~held, ~held)] = inner
    return covariance


@dataclass(frozen=True, eq=False)
class Fit:
    form: object
    dataset: Dataset
    coefficients: np.ndarray
    covariance: np.ndarray = field(default=None)

    @property
    def fitted(self):
        return self.form.evaluate(self.dataset.slews, self.dataset.loads, self.coefficients, self.dataset.nominals)

    def span(self, slews, loads):
        slews, loads = np.broadcast_arrays(np.asarray(slews, dtype=float), np.asarray(loads, dtype=float))
        if not (np.all(np.isfinite(slews)) and np.all(np.isfinite(loads))):
            raise FitError(f"{self.dataset.name}: slews and loads must be finite")
        for label, asked, fitted in (("slew", slews, self.dataset.slews), ("load", loads, self.dataset.loads)):
            low, high = fitted.min() * (1 - SPAN_TOLERANCE), fitted.max() * (1 + SPAN_TOLERANCE)
            if np.any(asked < low) or np.any(asked > high):
                raise FitError(f"{self.dataset.name}: {label} outside the fitted span {fitted.min():g} to {fitted.max():g}")
        return slews, loads

    def at(self, slews, loads, nominals=None):
        """The fitted figure at points of the fitted span. A ratio form needs the nominal output slew there too."""
        slews, loads = self.span(slews, loads)
        return self.form.evaluate(slews, loads, self.coefficients, nominals)

    def error_at(self, slews, loads, nominals=None):
        """Standard error of the fitted figure from the coefficient covariance."""
        if self.covariance is None:
            raise FitError(f"{self.dataset.name}: the fit carries no covariance")
        slews, loads = self.span(slews, loads)
        shape = slews.shape
        if nominals is not None:
            nominals = np.broadcast_to(np.asarray(nominals, dtype=float), shape).ravel()
        gradient = self.form.gradient(slews.ravel(), loads.ravel(), self.coefficients, nominals)
        spread = np.sqrt(np.einsum("ij,jk,ik->i", gradient, self.covariance, gradient))
        return spread.reshape(shape)


# Polynomial forms

class Polynomial:
    """Skewness or relative mean-shift as a polynomial in x and y, by ordinary least squares on the raw values."""
    figures = ("skewness", "mean_shift")

    def __init__(self, name, terms):
        self.name = name
        self.terms = tuple(terms)
        self.parameters = len(self.terms)

    def __repr__(self):
        return f"<form {self.name}>"

    ratio = False

    def design(self, slews, loads, nominals=None):
        slews, loads = np.asarray(slews, dtype=float), np.asarray(loads, dtype=float)
        x, y = ratio_coordinates(slews, loads, nominals) if self.ratio else coordinates(slews, loads)
        return np.stack([x ** i * y ** j for i, j in self.terms], axis=-1)

    def evaluate(self, slews, loads, coefficients, nominals=None):
        return self.design(slews, loads, nominals) @ coefficients

    def gradient(self, slews, loads, coefficients, nominals=None):
        return self.design(slews, loads, nominals)

    def target(self, dataset):
        return dataset.values, dataset.errors ** 2

    def solve(self, dataset, target):
        design = self.design(dataset.slews, dataset.loads, dataset.nominals)
        coefficients, _, rank, _ = np.linalg.lstsq(design, target, rcond=None)
        if rank < self.parameters:
            raise FitError(f"{dataset.name}: {self.name} is not determined by the points")
        return coefficients, design

    def fit(self, dataset):
        admit(self, dataset)
        target, variances = self.target(dataset)
        coefficients, design = self.solve(dataset, target)
        return Fit(self, dataset, coefficients, sandwich(design, variances))


class RatioPolynomial(Polynomial):
    """A polynomial in x = ln(input slew / nominal output slew) and y, for the figures of the output slew."""
    ratio = True


class LogPolynomial(Polynomial):
    """Sigma as the exponential of a polynomial in x and y, by least squares on ln sigma."""
    figures = ("sigma",)

    def evaluate(self, slews, loads, coefficients, nominals=None):
        return np.exp(self.design(slews, loads, nominals) @ coefficients)

    def gradient(self, slews, loads, coefficients, nominals=None):
        return self.design(slews, loads, nominals) * self.evaluate(slews, loads, coefficients, nominals)[..., None]

    def target(self, dataset):
        return np.log(dataset.values), (dataset.errors / dataset.values) ** 2


# Quadrature forms

class Quadrature:
    """Sigma^2 = (a + b C)^2 + ((k + m C) s)^2, a threshold shift seen through the input ramp.

    Without the cross term m it has three coefficients. The fit minimises the squared ln sigma residuals."""
    figures = ("sigma",)

    def __init__(self, name, cross):
        self.name = name
        self.cross = cross
        self.parameters = 4 if cross else 3

    def __repr__(self):
        return f"<form {self.name}>"

    def parts(self, slews, loads, coefficients):
        a, b, k = coefficients[:3]
        m = coefficients[3] if self.cross else 0.0
        offset = a + b * loads
        ramp = (k + m * loads) * slews
        return offset, ramp, offset ** 2 + ramp ** 2

    def evaluate(self, slews, loads, coefficients, nominals=None):
        slews, loads = np.asarray(slews, dtype=float), np.asarray(loads, dtype=float)
        return np.sqrt(self.parts(slews, loads, coefficients)[2])

    def log_gradient(self, slews, loads, coefficients):
        offset, ramp, square = self.parts(slews, loads, coefficients)
        columns = [offset / square, offset * loads / square, ramp * slews / square]
        if self.cross:
            columns.append(ramp * slews * loads / square)
        return np.stack(columns, axis=-1)

    def gradient(self, slews, loads, coefficients, nominals=None):
        slews, loads = np.asarray(slews, dtype=float), np.asarray(loads, dtype=float)
        return self.log_gradient(slews, loads, coefficients) * self.evaluate(slews, loads, coefficients)[..., None]

    def fit(self, dataset):
        admit(self, dataset)

        # Scaled units
        unit = float(np.median(dataset.values))
        slews, loads = dataset.slews / SLEW_UNIT, dataset.loads / LOAD_UNIT
        target = np.log(dataset.values / unit)
        scales = np.array([unit, unit / LOAD_UNIT, unit / SLEW_UNIT, unit / (SLEW_UNIT * LOAD_UNIT)])[:self.parameters]

        def residuals(scaled):
            return 0.5 * np.log(self.parts(slews, loads, scaled)[2]) - target

        def jacobian(scaled):
            return self.log_gradient(slews, loads, scaled)

        # We hold a above a millionth of the median sigma so that ln sigma stays finite at every point.
        low = [LEAST_OFFSET, 0.0, 0.0, -np.inf][:self.parameters]
        high = [np.inf] * self.parameters
        offset = max(float(np.min(dataset.values)) / unit, 10 * LEAST_OFFSET)

        # Deterministic starts
        starts = [[offset, offset / loads.max(), share * offset / slews.max(), 0.0][:self.parameters]
                  for share in STARTS]
        coefficients = descend(dataset, self, residuals, jacobian, starts, low, high) * scales
        variances = (dataset.errors / dataset.values) ** 2
        covariance = sandwich(self.log_gradient(dataset.slews, dataset.loads, coefficients), variances)
        return Fit(self, dataset, coefficients, covariance)


class Ramp:
    """Sigma^2 = (a + b C + m s + n s C)^2 + ((k + q C) s^p)^2, where the slew shifts the offset as well as adding a ramp term.

    The slopes m and n take either sign: at heavy load sigma can fall slightly with slew, and output-slew sigma dips
    where the terms inside the first square cancel. Without the power, p is 1, without the cross, n is 0, and without
    the load term, q is 0. With it the ramp term grows with load, as the delay sigma of slow inputs does at 1.8 V. With the
    scale the ramp also takes a factor (C / 1 fF)^u of either sign, since at light load the threshold shift reaches the
    output undamped and inv_8's slow-input sigma falls by a fifth from 0.5 to 14 fF."""
    figures = ("sigma",)

    def __init__(self, name, power, cross, load=False, tilt=False, scale=False):
        self.name = name
        self.power = power
        self.cross = cross
        self.names = (("a", "b", "m") + (("n",) if cross else ()) + ("k",) + (("q",) if load else ()) + (("p",) if power else ())
                      + (("r",) if tilt else ()) + (("u",) if scale else ()))
        self.parameters = len(self.names)

    def __repr__(self):
        return f"<form {self.name}>"

    def parts(self, slews, loads, coefficients, slew_unit=SLEW_UNIT, load_unit=LOAD_UNIT):
        named = dict(zip(self.names, coefficients))
        offset = named["a"] + named["b"] * loads + named["m"] * slews + named.get("n", 0.0) * slews * loads

        # With the power, k is the ramp sigma at a slew of one slew_unit (1 ns), so p carries no unit and
        # k has the unit of sigma. Without it, k s is the plain ramp of the quadrature form.
        if self.power:
            shape = (slews / slew_unit) ** (named["p"] + named.get("r", 0.0) * np.log(loads / load_unit))
        else:
            shape = slews
        if "u" in named:
            shape = shape * (loads / load_unit) ** named["u"]
        ramp = (named["k"] + named.get("q", 0.0) * loads) * shape
        return offset, ramp, shape, offset ** 2 + ramp ** 2

    def evaluate(self, slews, loads, coefficients, nominals=None):
        slews, loads = np.asarray(slews, dtype=float), np.asarray(loads, dtype=float)
        return np.sqrt(self.parts(slews, loads, coefficients)[3])

    def log_gradient(self, slews, loads, coefficients, slew_unit=SLEW_UNIT, load_unit=LOAD_UNIT):
        offset, ramp, shape, square = self.parts(slews, loads, coefficients, slew_unit, load_unit)
        columns = {"a": offset / square, "b": offset * loads / square, "m": offset * slews / square,
                   "n": offset * slews * loads / square, "k": ramp * shape / square, "q": ramp * shape * loads / square,
                   "p": ramp ** 2 * np.log(slews / slew_unit) / square,
                   "r": ramp ** 2 * np.log(slews / slew_unit) * np.log(loads / load_unit) / square,
                   "u": ramp ** 2 * np.log(loads / load_unit) / square}
        return np.stack([columns[name] for name in self.names], axis=-1)

    def gradient(self, slews, loads, coefficients, nominals=None):
        slews, loads = np.asarray(slews, dtype=float), np.asarray(loads, dtype=float)
        return self.log_gradient(slews, loads, coefficients) * self.evaluate(slews, loads, coefficients)[..., None]

    def fit(self, dataset, starts=None):
        """Least squares on ln sigma from our fixed starts, or from the given SI coefficients instead."""
        admit(self, dataset)

        # Scaled units
        unit = float(np.median(dataset.values))
        slews, loads = dataset.slews / SLEW_UNIT, dataset.loads / LOAD_UNIT
        target = np.log(dataset.values / unit)
        units = {"a": unit, "b": unit / LOAD_UNIT, "m": unit / SLEW_UNIT, "n": unit / (SLEW_UNIT * LOAD_UNIT),
                 "k": unit if self.power else unit / SLEW_UNIT, "p": 1.0}
        units["q"] = units["k"] / LOAD_UNIT
        units["r"] = units["u"] = 1.0
        scales = np.array([units[name] for name in self.names])

        def residuals(scaled):
            return 0.5 * np.log(self.parts(slews, loads, scaled, 1.0, 1.0)[3]) - target

        def jacobian(scaled):
            return self.log_gradient(slews, loads, scaled, 1.0, 1.0)

        # Bounds
        lows = {"a": LEAST_OFFSET, "b": 0.0, "m": -np.inf, "n": -np.inf, "k": 0.0, "q": 0.0, "p": LEAST_POWER,
                "r": -GREATEST_TILT, "u": -GREATEST_SCALE}
        highs = {"p": GREATEST_POWER, "r": GREATEST_TILT, "u": GREATEST_SCALE}
        low = [lows[name] for name in self.names]
        high = [highs.get(name, np.inf) for name in self.names]

        if starts is None:
            starts = self.starts(dataset.values / unit, slews, loads)
        else:
            starts = [np.clip(np.asarray(start, dtype=float) / scales, low, high) for start in starts]
        coefficients = descend(dataset, self, residuals, jacobian, starts, low, high) * scales
        variances = (dataset.errors / dataset.values) ** 2
        covariance = sandwich(self.log_gradient(dataset.slews, dataset.loads, coefficients), variances)
        return Fit(self, dataset, coefficients, covariance)

    def starts(self, values, slews, loads):
        offset = max(float(np.min(values)), 10 * LEAST_OFFSET)
        power = POWER_START if self.power else 1.0
        crosses = SLOPE_STARTS if self.cross else (0.0,)
        starts = []
        for share in STARTS:
            for slope in SLOPE_STARTS:
                for cross in crosses:
                    named = {"a": offset, "b": offset / loads.max(), "m": slope * offset / slews.max(),
                             "n": cross * offset / (slews.max() * loads.max()),
                             "k": share * offset / slews.max() ** power, "q": 0.0, "p": power, "r": 0.0, "u": 0.0}
                    starts.append([named[name] for name in self.names])
        return starts


class Signed:
    """Sigma^2 = P^2 + Q^2, with P and Q polynomials in x = ln(input slew / nominal output slew) and y, for the sigma of
    the output slew as a share of its nominal. P takes either sign, so the share dips where it crosses zero, as it does
    where the slow input's part of the output slew's spread cancels the drive's, and Q keeps the dip above zero. The
    fit minimises the squared ln sigma residuals."""
    figures = ("sigma",)
    ratio = True

    def __init__(self, name, signed_terms, floor_terms):
        self.name = name
        self.signed = Polynomial(f"{name} signed part", signed_terms)
        self.floor = Polynomial(f"{name} floor", floor_terms)
        self.signed.ratio = self.floor.ratio = True
        self.parameters = self.signed.parameters + self.floor.parameters

    def __repr__(self):
        return f"<form {self.name}>"

    def parts(self, slews, loads, coefficients, nominals):
        signed_design = self.signed.design(slews, loads, nominals)
        floor_design = self.floor.design(slews, loads, nominals)
        signed = signed_design @ coefficients[:self.signed.parameters]
        floor = floor_design @ coefficients[self.signed.parameters:]
        return signed_design, floor_design, signed, floor, signed ** 2 + floor ** 2

    def evaluate(self, slews, loads, coefficients, nominals=None):
        return np.sqrt(self.parts(slews, loads, coefficients, nominals)[4])

    def log_gradient(self, slews, loads, coefficients, nominals):
        signed_design, floor_design, signed, floor, square = self.parts(slews, loads, coefficients, nominals)
        return np.concatenate([signed_design * (signed / square)[..., None], floor_design * (floor / square)[..., None]], axis=-1)

    def gradient(self, slews, loads, coefficients, nominals=None):
        return self.log_gradient(slews, loads, coefficients, nominals) * self.evaluate(slews, loads, coefficients, nominals)[..., None]

    def hessian(self, slews, loads, coefficients, nominals, residuals):
        """The exact Hessian of half the summed squared residuals, for residuals of ln sigma."""
        signed_design, floor_design, signed, floor, square = self.parts(slews, loads, coefficients, nominals)
        jacobian = self.log_gradient(slews, loads, coefficients, nominals)
        designs = np.concatenate([signed_design, np.zeros_like(floor_design)], axis=-1), \
            np.concatenate([np.zeros_like(signed_design), floor_design], axis=-1)
        weights = residuals / square
        signed_weight = weights * (1 - 2 * signed ** 2 / square)
        floor_weight = weights * (1 - 2 * floor ** 2 / square)
        cross_weight = -2 * weights * signed * floor / square
        curvature = designs[0].T @ (designs[0] * signed_weight[:, None]) + designs[1].T @ (designs[1] * floor_weight[:, None])
        mixed = designs[0].T @ (designs[1] * cross_weight[:, None])
        return jacobian.T @ jacobian + curvature + mixed + mixed.T

    def settle(self, coefficients, where, nominals, residuals):
        """Newton steps from the descent's end, each kept only where the Hessian is positive definite and the cost
        does not rise past rounding."""
        cost = 0.5 * np.sum(residuals(coefficients) ** 2)
        for _ in range(SETTLE_STEPS):
            errors = residuals(coefficients)
            gradient = self.log_gradient(*where, coefficients, nominals).T @ errors
            hessian = self.hessian(*where, coefficients, nominals, errors)
            try:
                factor = np.linalg.cholesky(hessian)
            except np.linalg.LinAlgError:
                break
            step = -np.linalg.solve(factor.T, np.linalg.solve(factor, gradient))
            moved = coefficients + step
            moved_cost = 0.5 * np.sum(residuals(moved) ** 2)
            if not np.isfinite(moved_cost) or moved_cost > cost * (1 + 1e-12):
                break
            coefficients, cost = moved, moved_cost
        return coefficients

    def fit(self, dataset):
        admit(self, dataset)
        target = np.log(dataset.values)
        where = (dataset.slews, dataset.loads)

        def residuals(coefficients):
            square = self.parts(*where, coefficients, dataset.nominals)[4]
            return 0.5 * np.log(np.maximum(square, np.finfo(float).tiny)) - target

        def jacobian(coefficients):
            return self.log_gradient(*where, coefficients, dataset.nominals)

        # Deterministic starts from linear fits of the share, with the floor at shares of it and the signed part turned.
        # A start from the share alone seldom finds a dip that lies between two points, so more starts take the share
        # with its sign turned past a ratio, which puts the signed part's zero near there.
        signed_design = self.signed.design(*where, dataset.nominals)
        floor_design = self.floor.design(*where, dataset.nominals)
        signed, *_ = np.linalg.lstsq(signed_design, dataset.values, rcond=None)
        floor, *_ = np.linalg.lstsq(floor_design, dataset.values, rcond=None)
        starts = [np.concatenate([turn * signed, share * floor]) for turn in SIGNED_TURNS for share in FLOOR_SHARES]
        ratios = np.log(dataset.slews / dataset.nominals)
        for turn_at in np.quantile(ratios, DIP_QUANTILES):
            turned, *_ = np.linalg.lstsq(signed_design, np.where(ratios < turn_at, 1.0, -1.0) * dataset.values, rcond=None)
            starts.append(np.concatenate([turned, DIP_FLOOR_SHARE * floor]))

        def descend_from(start, evaluations):
            try:
                result = optimize.least_squares(residuals, start, jac=jacobian, method="lm", x_scale="jac", ftol=1e-12,
                                                xtol=1e-12, gtol=1e-12, max_nfev=evaluations)
            except (ValueError, np.linalg.LinAlgError):
                return None
            return result if np.all(np.isfinite(result.x)) and np.isfinite(result.cost) else None

        variances = (dataset.errors / dataset.values) ** 2

        # A polished result whose coefficients the points don't determine is passed over for the converged ones
        def polish(result):
            polished = result
            for _ in range(POLISH_ROUNDS):
                polished = descend_from(polished.x, POLISH_EVALUATIONS)
                if polished is None or polished.status > 0:
                    break
            try:
                if polished is not None:
                    sandwich(self.log_gradient(*where, polished.x, dataset.nominals), variances)
            except FitError:
                return None
            return polished

        results = [result for result in (descend_from(start, SIGNED_EVALUATIONS) for start in starts) if result is not None]
        best = least_cost(results, polish)
        if best is None:
            raise FitError(f"{dataset.name}: {self.name} did not converge in {SIGNED_EVALUATIONS} evaluations from any start "
                           f"nor in {POLISH_ROUNDS} rounds of {POLISH_EVALUATIONS} more from the least-cost one")
        coefficients = self.settle(best.x, where, dataset.nominals, residuals)
        covariance = sandwich(self.log_gradient(*where, coefficients, dataset.nominals), variances)
        return Fit(self, dataset, coefficients, covariance)


def least_cost(results, polish):
    """The least-cost converged result, or the least-cost unfinished one once polished, where that converges lower."""
    converged = [result for result in results if result.status > 0]
    best = min(converged, key=lambda result: result.cost, default=None)
    unfinished = min((result for result in results if result.status <= 0), key=lambda result: result.cost, default=None)
    if unfinished is None or (best is not None and unfinished.cost >= best.cost):
        return best
    polished = polish(unfinished)
    if polished is not None and polished.status > 0 and (best is None or polished.cost < best.cost):
        return polished
    return best


def descend(dataset, form, residuals, jacobian, starts, low, high):
    """The least-cost converged result over the starts, in scaled coefficients."""
    best = None
    for start in starts:
        result = optimize.least_squares(residuals, start, jac=jacobian, bounds=(low, high), method="trf",
                                        x_scale="jac", ftol=1e-12, xtol=1e-12, gtol=1e-12, max_nfev=EVALUATIONS)
        if result.status > 0 and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise FitError(f"{dataset.name}: {form.name} did not converge in {EVALUATIONS} evaluations from any start")
    return best.x


def admit(form, dataset):
    if not isinstance(dataset, Dataset):
        raise FitError(f"{form.name}: expected a dataset, got {dataset!r}")
    if dataset.figure not in form.figures:
        raise FitError(f"{dataset.name}: {form.name} does not fit {dataset.figure}")
    if dataset.points <= form.parameters:
        raise FitError(f"{dataset.name}: {dataset.points} points for {form.parameters} coefficients of {form.name}")


QUADRATURE = Quadrature("quadrature", cross=False)
QUADRATURE_CROSS = Quadrature("quadrature-cross", cross=True)
QUADRATURE_RAMP = Ramp("quadrature-ramp", power=False, cross=False)
QUADRATURE_POWER = Ramp("quadrature-power", power=True, cross=False)
QUADRATURE_POWER_CROSS = Ramp("quadrature-power-cross", power=True, cross=True)
QUADRATURE_POWER_LOAD = Ramp("quadrature-power-load", power=True, cross=False, load=True)
QUADRATURE_POWER_TILT = Ramp("quadrature-power-tilt", power=True, cross=False, load=True, tilt=True)
QUADRATURE_POWER_SCALE = Ramp("quadrature-power-scale", power=True, cross=False, tilt=True, scale=True)
LOG_QUADRATIC = LogPolynomial("log-quadratic", [(0, 0), (1, 0), (0, 1), (2, 0), (1, 1), (0, 2)])
CONSTANT = Polynomial("constant", [(0, 0)])
PLANE = Polynomial("plane", [(0, 0), (1, 0), (0, 1)])
PLANE_BEND = Polynomial("plane-bend", [(0, 0), (1, 0), (0, 1), (2, 0)])
QUADRATIC = Polynomial("quadratic", [(0, 0), (1, 0), (0, 1), (2, 0), (1, 1), (0, 2)])
CUBIC = Polynomial("cubic", [(0, 0), (1, 0), (0, 1), (2, 0), (1, 1), (0, 2), (3, 0), (2, 1), (1, 2), (0, 3)])

# Output-slew forms, in the coordinate of the input slew over the nominal output slew, on figures that are shares of the
# nominal output slew where they are sigma or mean-shift
SIGNED_QUADRATIC = Signed("signed-quadratic", [(0, 0), (1, 0), (0, 1), (2, 0), (1, 1), (0, 2)], [(0, 0), (1, 0), (0, 1)])
SIGNED_CUBIC = Signed("signed-cubic", [(0, 0), (1, 0), (0, 1), (2, 0), (1, 1), (0, 2), (3, 0), (2, 1)],
                      [(0, 0), (1, 0), (0, 1), (2, 0)])
SIGNED_CUBIC_TILT = Signed("signed-cubic-tilt", [(0, 0), (1, 0), (0, 1), (2, 0), (1, 1), (0, 2), (3, 0), (2, 1), (3, 1)],
                           [(0, 0), (1, 0), (0, 1), (2, 0)])
SIGNED_CUBIC_LOAD = Signed("signed-cubic-load", [(i, j) for i in range(4) for j in range(3)],
                           [(0, 0), (1, 0), (0, 1), (2, 0), (1, 1), (0, 2)])
RATIO_CONSTANT = RatioPolynomial("ratio-constant", [(0, 0)])
RATIO_PLANE = RatioPolynomial("ratio-plane", [(0, 0), (1, 0), (0, 1)])
RATIO_QUADRATIC = RatioPolynomial("ratio-quadratic", [(0, 0), (1, 0), (0, 1), (2, 0), (1, 1), (0, 2)])
RATIO_CUBIC = RatioPolynomial("ratio-cubic", [(0, 0), (1, 0), (0, 1), (2, 0), (1, 1), (0, 2), (3, 0), (2, 1)])

SLEW_FORMS = {
    "sigma": (SIGNED_QUADRATIC, SIGNED_CUBIC, SIGNED_CUBIC_TILT, SIGNED_CUBIC_LOAD),
    "skewness": (RATIO_CONSTANT, RATIO_PLANE, RATIO_QUADRATIC, RATIO_CUBIC),
    "mean_shift": (RATIO_CONSTANT, RATIO_PLANE, RATIO_QUADRATIC, RATIO_CUBIC),
}

FORMS = {
    "sigma": (QUADRATURE, QUADRATURE_RAMP, QUADRATURE_CROSS, QUADRATURE_POWER, QUADRATURE_POWER_CROSS,
              QUADRATURE_POWER_LOAD, QUADRATURE_POWER_TILT, QUADRATURE_POWER_SCALE, LOG_QUADRATIC),
    "skewness": (CONSTANT, PLANE, PLANE_BEND, QUADRATIC, CUBIC),
    "mean_shift": (CONSTANT, PLANE, PLANE_BEND, QUADRATIC, CUBIC),
}


# Residual check

@dataclass(frozen=True)
class Check:
    statistic: float
    degrees_of_freedom: int
    probability: float
    level: float
    passed: bool


def residual_statistic(fit):
    """Sum of squared residuals over the standard errors, in the figure's own terms, and its freedom."""
    if not isinstance(fit, Fit) or not isinstance(fit.dataset, Dataset):
        raise FitError(f"expected a fit of a dataset, got {fit!r}")
    dataset = fit.dataset
    check_errors(dataset.errors, dataset.name)
    if dataset.points <= fit.form.parameters:
        raise FitError(f"{dataset.name}: {dataset.points} points leave no freedom for {fit.form.parameters} coefficients")
    fitted = fit.fitted
    if not (np.all(np.isfinite(fitted)) and np.all(np.isfinite(dataset.values))):
        raise FitError(f"{dataset.name}: fitted or raw values are not finite")

    normalised = (fitted - dataset.values) / dataset.errors
    return float(np.sum(normalised ** 2)), dataset.points - fit.form.parameters


def calibrated(figure, freedom):
    """Scale and degrees of freedom of the scaled chi-square that a correct fit's statistic follows."""
    if figure not in FIGURES:
        raise FitError(f"unknown figure {figure!r}")
    inflation, dispersion = INFLATION[figure], DISPERSION[figure]
    return inflation * dispersion, freedom / dispersion


def residual_check(fit, tests, alpha=ALPHA):
    if isinstance(tests, bool) or not isinstance(tests, (int, np.integer)) or tests < 1:
        raise FitError(f"tests {tests!r} must be a whole number of at least 1")
    if not 0 < alpha < 1:
        raise FitError(f"alpha {alpha!r} must lie between 0 and 1")
    statistic, freedom = residual_statistic(fit)
    scale, shape = calibrated(fit.dataset.figure, freedom)
    probability = float(stats.chi2.sf(statistic / scale, shape))
    level = alpha / tests
    return Check(statistic, freedom, probability, level, probability >= level)


# Form choice

@dataclass(frozen=True, eq=False)
class Choice:
    figure: str
    form: object
    fits: dict  # by dataset name
    checks: dict  # by dataset name
    misses: tuple  # dataset names that fail the chosen form

    @property
    def passed(self):
        return not self.misses


def choose_form(figure, datasets, tests, alpha=ALPHA, forms=None):
    """The smallest form that passes on every dataset, or else the one that passes on most, with its misses."""
    if figure not in FIGURES:
        raise FitError(f"unknown figure {figure!r}")
    datasets = list(datasets)
    if not datasets:
        raise FitError(f"{figure}: no datasets to choose a form on")
    names = [dataset.name for dataset in datasets]
    if len(set(names)) != len(names):
        raise FitError(f"{figure}: dataset names repeat")
    for dataset in datasets:
        if not isinstance(dataset, Dataset) or dataset.figure != figure:
            raise FitError(f"{figure}: {dataset!r} is not a {figure} dataset")
    forms = list(FORMS[figure] if forms is None else forms)
    if not forms:
        raise FitError(f"{figure}: no forms to choose from")

    return min((candidate(figure, form, datasets, tests, alpha) for form in forms), key=ranking)


def candidate(figure, form, datasets, tests, alpha=ALPHA):
    """One form fitted to every dataset, with its residual checks. A form that our fitting refuses on a dataset misses
    there with an infinite statistic, so that a study of the candidates goes on and never chooses it."""
    fits, checks = {}, {}
    for dataset in datasets:
        try:
            fits[dataset.name] = form.fit(dataset)
        except FitError:
            checks[dataset.name] = Check(np.inf, dataset.points - form.parameters, 0.0, alpha / tests, False)
            continue
        checks[dataset.name] = residual_check(fits[dataset.name], tests, alpha)
    misses = tuple(dataset.name for dataset in datasets if not checks[dataset.name].passed)
    return Choice(figure, form, fits, checks, misses)


def ranking(choice):
    """Fewest misses, then the least information criterion, then the fewest coefficients."""
    return (len(choice.misses), information(choice.figure, choice.checks.values(), choice.form.parameters),
            choice.form.parameters, choice.form.name)


def information(figure, checks, parameters):
    """Akaike's criterion summed over the datasets, with each statistic scaled by the figure's inflation. The pass or fail
    of the residual check is set for the whole library and passes a form that misses a few points by three or four
    errors, so among forms that pass we weigh the residuals against the coefficients."""
    checks = list(checks)
    return sum(check.statistic / INFLATION[figure] for check in checks) + 2 * parameters * len(checks)
