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


# Pairs that the stage sigma study lists

PAIR_PREFIX = "heskew-pair"


def pair_key(driver, receiver):
    """A pair's name on the pending list, from driver and receiver arc states."""
    return f"{short_name(driver.cell)}/{driver.key}/{short_name(receiver.cell)}/{receiver.key}"


def listed_pairs(pending_path):
    """Pairs listed as heskew-pair:CORNER:DRIVER/STATE/RECEIVER/STATE, by corner and name, with their reasons."""
    from . import pending
    try:
        rows = pending.read_rows(pending_path)
    except pending.PendingError as error:
        raise DriverModelError(str(error)) from None
    found = {}
    for number, key, reason in rows:
        parts = key.split(":")
        if parts[0] != PAIR_PREFIX:
            continue
        if len(parts) != 3 or len(parts[2].split("/")) != 4:
            raise DriverModelError(f"{pending_path}:{number}: {key} is not {PAIR_PREFIX}:CORNER:DRIVER/STATE/RECEIVER/STATE")
        found[parts[1], parts[2]] = reason
    return found


def refuse_listed(corner, driver, receiver, listed):
    """Stops a stage whose driver and receiver pair the stage sigma study lists."""
    name = pair_key(driver, receiver)
    if (corner, name) in listed:
        raise DriverModelError(f"the stage sigma study lists {name} at {corner}: {listed[corner, name]}")
