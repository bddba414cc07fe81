"""Reading back the convert case lists that cases.py writes (tests/cases/convert.csv and convert_all.csv)."""
import csv
import math
from pathlib import Path

import numpy as np

from sugarcells.model import LENGTH, S, THETAS

CI_LIST = Path(__file__).resolve().parents[2] / "tests" / "cases" / "convert.csv"

COLUMNS = ("theta", "input", "role", "wake", "bits", "decoded", "ideal_error", "budget_error")
ROLES = ("hardest", "end", "table1", "swing")


def parse_row(fields):
    if len(fields) != len(COLUMNS):
        raise ValueError(f"{len(fields)} fields, expected {len(COLUMNS)}")
    text = dict(zip(COLUMNS, fields))
    row = {}
    for name in ("theta", "input", "decoded", "ideal_error", "budget_error"):
        try:
            row[name] = float(text[name])
        except ValueError:
            raise ValueError(f"{name} {text[name]!r} is not a number") from None
        if not math.isfinite(row[name]):
            raise ValueError(f"{name} {text[name]!r} is not finite")
    if row["theta"] not in THETAS:
        raise ValueError(f"theta {text['theta']} is not one of {THETAS}")
    if not 0 <= row["input"] <= S:
        raise ValueError(f"input {text['input']} is outside [0, {S:g}]")
    if row["ideal_error"] < 0 or row["budget_error"] < 0:
        raise ValueError("an error is negative")
    row["roles"] = text["role"].split()
    if not row["roles"] or set(row["roles"]) - set(ROLES):
        raise ValueError(f"role {text['role']!r} is not made of {', '.join(ROLES)}")
    if text["wake"] not in ("0", "1"):
        raise ValueError(f"wake {text['wake']!r} is neither 0 nor 1")
    row["wake"] = text["wake"] == "1"
    if len(text["bits"]) != LENGTH or set(text["bits"]) - {"0", "1"}:
        raise ValueError(f"bits {text['bits']!r} are not {LENGTH} of 0 and 1")
    row["bits"] = text["bits"]
    return row


def read_cases(path):
    """Rows of a case list as dicts. A bad line raises ValueError naming the file and line."""
    path = Path(path)
    rows = []
    header = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = next(csv.reader([line]))
        if not header:
            if tuple(fields) != COLUMNS:
                raise ValueError(f"{path}:{number}: header {','.join(fields)} is not {','.join(COLUMNS)}")
            header = True
            continue
        try:
            rows.append(parse_row(fields))
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def case_inputs(path=CI_LIST, count=3):
    """The first count inputs that every theta of a case list runs, as the CI convert bench takes them."""
    rows = read_cases(path)
    inputs = [row["input"] for row in rows if row["theta"] == THETAS[0]][:count]
    if len(inputs) < count:
        raise ValueError(f"{path}: {len(inputs)} inputs at theta {THETAS[0]}, fewer than {count}")
    return np.array(inputs)
