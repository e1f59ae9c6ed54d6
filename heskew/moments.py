import csv
import math
from pathlib import Path

import pandas as pd

KEYS = ("cell", "state", "edge", "slew_index", "load_index", "input_slew", "load")
RAW = ("samples", "failed", "nominal_delay", "nominal_slew",
       "mean_delay", "sigma_delay", "skewness_delay", "mean_shift_delay",
       "mean_slew", "sigma_slew", "skewness_slew", "mean_shift_slew",
       "covariance_delay_slew", "third_delay_delay_slew", "third_delay_slew_slew",
       "correlation_delay_slew", "coskewness_delay_delay_slew", "coskewness_delay_slew_slew",
       "error_mean_delay", "error_sigma_delay", "error_skewness_delay",
       "error_mean_slew", "error_sigma_slew", "error_skewness_slew",
       "error_correlation_delay_slew", "error_coskewness_delay_delay_slew", "error_coskewness_delay_slew_slew", "run")
FITTED = ("table_delay", "table_slew",
          "fitted_sigma_delay", "fitted_skewness_delay", "fitted_mean_shift_delay", "fitted_mean_delay",
          "fitted_sigma_slew", "fitted_skewness_slew", "fitted_mean_shift_slew", "fitted_mean_slew",
          "fitted_correlation_delay_slew", "fitted_coskewness_delay_delay_slew", "fitted_coskewness_delay_slew_slew")
COLUMNS = KEYS + RAW + FITTED

# Files written before the standardised joint figures lack their columns until they are rederived from the samples
STANDARDISED = ("correlation_delay_slew", "coskewness_delay_delay_slew", "coskewness_delay_slew_slew",
                "error_correlation_delay_slew", "error_coskewness_delay_delay_slew", "error_coskewness_delay_slew_slew")
EARLIER_COLUMNS = tuple(name for name in COLUMNS if name not in STANDARDISED and name not in FITTED[-3:])

INTEGERS = ("slew_index", "load_index", "samples", "failed")
TEXT = ("cell", "state", "edge", "run")

GENERATOR = "heskew montecarlo (heskew/montecarlo.py)"


class MomentsError(ValueError):
    pass


def path_for(folder, corner):
    return Path(folder) / f"heskew__{corner}.csv"


DIGITS = 9


def rounded(value):
    """A figure at the precision the file keeps, so that fits made before and after a write see the same numbers."""
    return float(f"{value:.{DIGITS}g}")


def raw_row(cell, state, edge, slew_index, load_index, slew, load, point, run):
    """Raw moments of one Monte Carlo point and output edge, with the lead document's sign of mean-shift."""
    row = dict(cell=cell, state=state, edge=edge, slew_index=slew_index, load_index=load_index, input_slew=slew, load=load,
               samples=point.samples, failed=0, nominal_delay=point.delay.nominal, nominal_slew=point.slew.nominal,
               covariance_delay_slew=point.covariance, third_delay_delay_slew=point.delay_delay_slew,
               third_delay_slew_slew=point.delay_slew_slew, run=run)
    for quantity in ("delay", "slew"):
        figures = getattr(point, quantity)
        row |= {f"mean_{quantity}": figures.mean, f"sigma_{quantity}": figures.sigma,
                f"skewness_{quantity}": figures.skewness, f"mean_shift_{quantity}": figures.mean_shift,
                f"error_mean_{quantity}": figures.mean_error, f"error_sigma_{quantity}": figures.sigma_error,
                f"error_skewness_{quantity}": figures.skewness_error}
    joint = point.standardised
    if joint is not None:
        row |= {"correlation_delay_slew": joint.correlation, "coskewness_delay_delay_slew": joint.delay_delay_slew,
                "coskewness_delay_slew_slew": joint.delay_slew_slew, "error_correlation_delay_slew": joint.correlation_error,
                "error_coskewness_delay_delay_slew": joint.delay_delay_slew_error,
                "error_coskewness_delay_slew_slew": joint.delay_slew_slew_error}
    return {name: rounded(value) if isinstance(value, float) and name not in KEYS else value for name, value in row.items()}


def header(corner, runs):
    return (f"# {GENERATOR}, {corner}, runs {', '.join(sorted(runs))}. Times in seconds, loads in farads. "
            "mean_shift is nominal minus mean.")


def _text(name, value):
    """Grid indices keep every digit, since fits refuse a point a hair outside their span."""
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return ""
    if isinstance(value, float):
        return repr(value if name in KEYS else rounded(value))
    return str(value)


def write(path, corner, rows):
    rows = sorted(rows, key=lambda row: tuple(row[key] for key in KEYS[:5]))
    seen = set()
    for row in rows:
        unknown = set(row) - set(COLUMNS)
        if unknown:
            raise MomentsError(f"row of {row.get('cell')} {row.get('state')} has unknown columns {sorted(unknown)}")
        key = tuple(row[name] for name in KEYS[:5])
        if key in seen:
            raise MomentsError(f"two rows for {key}")
        seen.add(key)
    runs = {row["run"] for row in rows if row.get("run")}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(header(corner, runs) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([_text(name, row.get(name)) for name in COLUMNS])
    return path


def read(path):
    """The rows of a moments file as a DataFrame, refusing a file without its header line or with columns missing. A file
    of the earlier layout reads with its standardised joint columns empty, as rows without those figures write them."""
    path = Path(path)
    if not path.is_file():
        raise MomentsError(f"{path} is missing")
    with path.open() as handle:
        first = handle.readline()
    if not first.startswith(f"# {GENERATOR}"):
        raise MomentsError(f"{path} does not begin with the line naming its run")
    try:
        frame = pd.read_csv(path, comment="#", dtype={name: str for name in TEXT}, keep_default_na=False, na_values=[""])
    except (ValueError, pd.errors.ParserError) as error:
        raise MomentsError(f"{path} is garbled: {error}") from None
    if tuple(frame.columns) == EARLIER_COLUMNS:
        frame = frame.reindex(columns=list(COLUMNS))
    if tuple(frame.columns) != COLUMNS:
        raise MomentsError(f"{path} has columns {list(frame.columns)}, not those of a moments file")
    for name in KEYS[3:] + RAW[:-1] + FITTED:
        if not pd.api.types.is_numeric_dtype(frame[name]):
            raise MomentsError(f"{path}: column {name} holds text")
    return frame


def rows_of(frame):
    rows = []
    for record in frame.to_dict("records"):
        row = {}
        for name, value in record.items():
            if isinstance(value, float) and math.isnan(value):
                continue
            row[name] = int(value) if name in INTEGERS else value
        rows.append(row)
    return rows


# Small tables beside the moments file

def write_table(path, generator, columns, rows, sort_keys):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# {generator}. Times in seconds, loads in farads.\n")
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in sorted(rows, key=lambda row: tuple(str(row[key]) for key in sort_keys)):
            writer.writerow({name: repr(value) if isinstance(value, float) else value for name, value in row.items()})
    return path


def read_table(path, generator, columns, numbers=()):
    """Rows of a table whose first line names its generator, with the given columns read as finite numbers."""
    path = Path(path)
    if not path.is_file():
        raise MomentsError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(f"# {generator}"):
        raise MomentsError(f"{path} does not begin with the line naming its generator")
    reader = csv.DictReader(lines[1:])
    if tuple(reader.fieldnames or ()) != tuple(columns):
        raise MomentsError(f"{path} has columns {reader.fieldnames}, not {list(columns)}")
    rows = []
    for number, row in enumerate(reader, start=3):
        try:
            for name in numbers:
                row[name] = float(row[name])
                if not math.isfinite(row[name]):
                    raise ValueError(f"{name} is {row[name]}")
        except (TypeError, ValueError) as error:
            raise MomentsError(f"{path} line {number}: {error}") from None
        rows.append(row)
    return rows
