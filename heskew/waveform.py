import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

DRIVER_FILE = Path(__file__).resolve().parent.parent / "decks" / "driver.toml"


class ShapeError(ValueError):
    pass


@dataclass(frozen=True)
class Shape:
    """An input edge as (time, share of swing) points, with the share rising from 0 to 1."""
    points: tuple

    def __post_init__(self):
        if any(isinstance(value, bool) for point in self.points for value in point):
            raise ShapeError("a shape point is a number, not true or false")
        points = tuple((float(time), float(share)) for time, share in self.points)
        if len(points) < 2:
            raise ShapeError("a shape needs two points or more")
        for time, share in points:
            if not (math.isfinite(time) and math.isfinite(share)):
                raise ShapeError(f"shape point ({time}, {share}) is not finite")
        if points[0][1] != 0.0 or points[-1][1] != 1.0:
            raise ShapeError("a shape starts at share 0 and ends at share 1")
        for (t0, s0), (t1, s1) in zip(points, points[1:]):
            if not t1 > t0:
                raise ShapeError(f"shape times must increase: {t0} then {t1}")
            if not s1 > s0:
                raise ShapeError(f"shape shares must increase: {s0} then {s1}")
        object.__setattr__(self, "points", points)

    def time_at(self, share):
        """When the edge crosses a share of its swing, by linear interpolation."""
        if not 0.0 <= share <= 1.0:
            raise ShapeError(f"share {share} lies outside the swing")
        for (t0, s0), (t1, s1) in zip(self.points, self.points[1:]):
            if s0 <= share <= s1:
                return t0 + (share - s0) * (t1 - t0) / (s1 - s0)
        raise ShapeError(f"share {share} not found")

    def share_at(self, time):
        if time <= self.points[0][0]:
            return 0.0
        for (t0, s0), (t1, s1) in zip(self.points, self.points[1:]):
            if time <= t1:
                return s0 + (time - t0) * (s1 - s0) / (t1 - t0)
        return 1.0

    def span(self, lower=0.2, upper=0.8):
        return self.time_at(upper) - self.time_at(lower)

    def scaled(self, slew, lower=0.2, upper=0.8, derate=1.0):
        """Points from time zero whose lower to upper threshold time is the table slew times the derate."""
        for name, value in (("slew", slew), ("derate", derate)):
            if not (math.isfinite(value) and value > 0):
                raise ShapeError(f"{name} {value!r} must be a finite positive number")
        if not 0.0 <= lower < upper <= 1.0:
            raise ShapeError(f"thresholds {lower} and {upper} must rise within the swing")
        factor = slew * derate / self.span(lower, upper)
        start = self.points[0][0]
        return tuple(((time - start) * factor, share) for time, share in self.points)

    def normalised(self, lower=0.2, upper=0.8):
        """The same edge with its 50% crossing at time zero and unit lower to upper time."""
        middle, span = self.time_at(0.5), self.span(lower, upper)
        return Shape(tuple(((time - middle) / span, share) for time, share in self.points))


RAMP = Shape(((0.0, 0.0), (1.0, 1.0)))


def read(path=DRIVER_FILE):
    path = Path(path)
    if not path.is_file():
        raise ShapeError(f"driver waveform {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
        return Shape(tuple(tuple(point) for point in data["points"]))
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise ShapeError(f"driver waveform {path} is garbled: {error}") from None


_driver = None


def driver():
    global _driver
    if _driver is None:
        _driver = read()
    return _driver


# Shapes from measured edges

def from_levels(times, levels):
    """A shape through crossing times at rising shares, extended linearly to share 0 and share 1."""
    if len(times) != len(levels) or len(levels) < 3:
        raise ShapeError("a measured edge needs a time for each of three or more levels")
    if any(time is None or not math.isfinite(time) for time in times):
        raise ShapeError("a measured edge has a missing crossing")
    if not (0.0 < levels[0] and levels[-1] < 1.0):
        raise ShapeError("measured levels lie strictly inside the swing")
    first = times[0] - levels[0] * (times[1] - times[0]) / (levels[1] - levels[0])
    last = times[-1] + (1 - levels[-1]) * (times[-1] - times[-2]) / (levels[-1] - levels[-2])
    points = [(first, 0.0), *zip(times, levels), (last, 1.0)]
    return Shape(tuple(points))


def median_shape(shapes, shares, lower=0.2, upper=0.8):
    """One shape through the median normalised time of the given edges at each share."""
    if not shapes:
        raise ShapeError("no edge to take a median of")
    if shares[0] != 0.0 or shares[-1] != 1.0:
        raise ShapeError("the shares of a shape run from 0 to 1")
    normalised = [shape.normalised(lower, upper) for shape in shapes]
    points = []
    for share in shares:
        times = sorted(shape.time_at(share) for shape in normalised)
        middle = len(times) // 2
        points.append((times[middle] if len(times) % 2 else (times[middle - 1] + times[middle]) / 2, share))
    return Shape(tuple(points)).normalised(lower, upper)


def blend(first, second, weight, shares):
    """A shape whose normalised time at each share lies a weight of the way from the first shape to the second."""
    if not 0.0 <= weight <= 1.0:
        raise ShapeError(f"blend weight {weight} lies outside 0 to 1")
    first, second = first.normalised(), second.normalised()
    return Shape(tuple(((1 - weight) * first.time_at(share) + weight * second.time_at(share), share) for share in shares))
