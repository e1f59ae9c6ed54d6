import argparse
import re
import sys
from pathlib import Path

KEY = re.compile(r"[\w-]+:[\w-]+(:[\w/*.-]+)?", re.ASCII)

# Left-out arc states, Monte Carlo fits and states without Monte Carlo tables, as the README gives them, put the cell, corner
# and arc in the second field. A fit row may name every arc of the cell with *, and a tables row every corner as well. A
# slew row names a cell and corner whose output-slew figures are left out.
ARC_KEY = re.compile(r"heskew-arc:[\w-]+/[\w.-]+/[\w-]+|heskew-fit:[\w-]+/[\w.-]+/([\w-]+|\*)"
                     r"|heskew-tables:[\w-]+/([\w.-]+|\*)/([\w-]+|\*)|heskew-slew:[\w-]+/[\w.-]+", re.ASCII)

ARC_PREFIXES = ("heskew-arc:", "heskew-fit:", "heskew-tables:", "heskew-slew:")

# Accuracy gates, first match wins. signoff narrows a row to a variant as heskew-VARIANT, so the kit median is a gate under
# any name of that form, our own prefixes among them.
GATES = (
    (re.compile(r"heskew(-[\w.]+)?:reference(:.*)?"), "kit median error against the kit's tables"),
    (re.compile(r"heskew-gate:path-opensta(:.*)?"), "10% per-path comparison of OpenSTA with the transistor-level path"),
    (re.compile(r"heskew-gate:held-out(:.*)?"), "unseen-point bound on the fitted mean and sigma at the held-out points"),
    (re.compile(r"heskew-gate:.*"), "our own gate, not yet named here"),
)


class PendingError(ValueError):
    pass


def read_rows(pending_path):
    """Rows of a pending list as (line number, key, reason)."""
    path = Path(pending_path)
    if not path.is_file():
        raise PendingError(f"{path}: pending list is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split(None, 1)
        if len(fields) < 2:
            raise PendingError(f"{path}:{number}: row {fields[0]} has no reason")
        key, reason = fields
        if not (KEY.fullmatch(key) or ARC_KEY.fullmatch(key)):
            raise PendingError(f"{path}:{number}: key {key} is not NAME:CHECK or NAME:CHECK:ITEM")
        if key.startswith(ARC_PREFIXES) and not ARC_KEY.fullmatch(key):
            raise PendingError(f"{path}:{number}: key {key} does not name the cell and corner, and the arc where it needs one, "
                               "that its prefix asks for")
        rows.append((number, key, reason))
    return rows


def gate_rows(rows):
    """Rows that name an accuracy gate, as (line number, key, reason, gate)."""
    found = []
    for number, key, reason in rows:
        for pattern, gate in GATES:
            if pattern.fullmatch(key):
                found.append((number, key, reason, gate))
                break
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m heskew.pending",
                                     description="Fail when an accuracy gate stands on the pending list.")
    parser.add_argument("path", nargs="?", default="signoff/pending")
    arguments = parser.parse_args(argv)

    try:
        rows = read_rows(arguments.path)
    except PendingError as error:
        print(f"heskew: {error}", file=sys.stderr)
        return 1

    found = gate_rows(rows)
    for number, key, _, gate in found:
        print(f"{arguments.path}:{number}: {key} is an accuracy gate ({gate}) and may never be pending", file=sys.stderr)
    if found:
        return 1
    print(f"no accuracy gate stands on {arguments.path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
