import math

from .arcs import short_name

EDGES = ("rise", "fall")

# Half width of the band of the input swing about the receiver's switching level, as a share of the swing
BAND = 0.1

# Shares of the swing that a band may reach, inside the recorded levels of an edge
FIRST_SHARE = 0.02
LAST_SHARE = 0.98


class DriverModelError(ValueError):
    pass


# Effective slew

def band_edges(share, band=BAND):
    """The band about a switching share, moved inwards where it would pass the first or last share."""
    if not (math.isfinite(share) and 0.0 <= share <= 1.0):
        raise DriverModelError(f"switching share {share!r} lies outside the swing")
    if not 0.0 < band < (LAST_SHARE - FIRST_SHARE) / 2:
        raise DriverModelError(f"band {band!r} does not fit inside the swing")
    centre = min(max(share, FIRST_SHARE + band), LAST_SHARE - band)
    return centre - band, centre + band


def effective_slew(edge, shape, share, band=BAND):
    """The table slew at which the shape crosses the band about the switching share in the time that the edge takes.
    The edge is a shape in seconds, or normalised to its own 20 to 80% time and then scaled by its slew."""
    low, high = band_edges(share, band)
    taken = edge.time_at(high) - edge.time_at(low)
    unit = shape.normalised().time_at(high) - shape.normalised().time_at(low)
    if not (taken > 0 and unit > 0):
        raise DriverModelError(f"no time across the band {low:.3g} to {high:.3g}")
    return taken / unit


def input_share(level, vdd, input_edge):
    """Share of the input's own swing at a switching level in volts."""
    if input_edge not in EDGES:
        raise DriverModelError(f"input edge {input_edge!r} is neither rise nor fall")
    if not (math.isfinite(level) and 0.0 <= level <= vdd):
        raise DriverModelError(f"switching level {level!r} V lies outside the {vdd} V swing")
    return level / vdd if input_edge == "rise" else 1.0 - level / vdd


# Receiver states that the stage sigma study lists

STAGE_PREFIX = "heskew-stage"


def slew_interval(slews, slew):
    """The receiver grid's slew interval that holds a slew, by its first point's index, or below or above the grid."""
    if not (math.isfinite(slew) and slew > 0):
        raise DriverModelError(f"slew {slew!r} is not a positive number")
    if slew < slews[0]:
        return "below"
    if slew > slews[-1]:
        return "above"
    for index in range(len(slews) - 1):
        if slew <= slews[index + 1]:
            return str(index)
    return str(len(slews) - 2)


def stage_name(cell, state, output_edge, interval):
    return f"{cell}/{state}/{output_edge}/{interval}"


def prefixed_rows(pending_path, prefix):
    """Rows of the pending list under one prefix, as (line number, key, the key's fields, reason)."""
    from . import pending
    try:
        rows = pending.read_rows(pending_path)
    except pending.PendingError as error:
        raise DriverModelError(str(error)) from None
    return [(number, key, key.split(":"), reason) for number, key, reason in rows if key.split(":")[0] == prefix]


def listed_stages(pending_path):
    """Receiver states listed as heskew-stage:CORNER:CELL/STATE/EDGE/INTERVAL, by corner and name, with their reasons."""
    found = {}
    for number, key, parts, reason in prefixed_rows(pending_path, STAGE_PREFIX):
        names = parts[2].split("/") if len(parts) == 3 else []
        if (len(names) != 4 or names[2] not in EDGES
                or not (names[3] in ("below", "above") or names[3].isdigit())):
            raise DriverModelError(f"{pending_path}:{number}: {key} is not {STAGE_PREFIX}:CORNER:CELL/STATE/EDGE/INTERVAL")
        found[parts[1], parts[2]] = reason
    return found


STUDY_PREFIX = "heskew-study"


def listed_partial(pending_path):
    """Corners whose stage sigma study is not finished, listed as heskew-study:CORNER."""
    found = {}
    for number, key, parts, reason in prefixed_rows(pending_path, STUDY_PREFIX):
        if len(parts) != 2:
            raise DriverModelError(f"{pending_path}:{number}: {key} is not {STUDY_PREFIX}:CORNER")
        found[parts[1]] = reason
    return found


def sigma_left_out(listed):
    """The (corner, cell, state, output edge) of every listed receiver state, whose sigma groups leave the library."""
    return {(corner, *name.split("/")[:3]) for corner, name in listed}


def refuse_stage(corner, state, output_edge, slew, slews, listed):
    """Stops a stage whose receiver state the stage sigma study lists over the slew interval that the stage falls in."""
    name = stage_name(short_name(state.cell), state.key, output_edge, slew_interval(slews, slew))
    if (corner, name) in listed:
        raise DriverModelError(f"the stage sigma study lists {name} at {corner}: {listed[corner, name]}")
