"""Case lists of the convert bench, tests/cases/convert.csv for CI and convert_all.csv for make cases.

The model converter runs with every static error of the budget at its target in every sign
combination at both ends of the gain window, and the inputs with the largest worst error at each
theta are the hard cases.

    .venv/bin/python studies/budget/cases.py
"""
import itertools
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from studies.budget.case_list import COLUMNS, ROLES  # noqa: E402
from studies.budget.design import DESIGN, gain_high, static_errors  # noqa: E402
from studies.budget.runs import CALIBRATION, converter_run  # noqa: E402
from sugarcells.estimator import estimate_radix  # noqa: E402
from sugarcells.model import BETA, LENGTH, S, THETAS, decode_radix, encode, error_of_limit  # noqa: E402

CASES = ROOT / "tests" / "cases"
COMMAND = ".venv/bin/python studies/budget/cases.py"
GRID = np.linspace(0.0, S, 30001)
CALIBRATION_LENGTH = DESIGN["calibration_bits"]

# list contents
SPACING = 0.05
CI_HARDEST = 3
ALL_HARDEST = 20
ENDS = (0.0, S)
TABLE1 = (0.2, 0.5, 0.8)

# wake inputs
WAKE_COUNT = 4
FIXED_POINTS = (9 / 8, 15 / 8)
FIXED_DISTANCE = 0.05
SWING = ((0.02, 0.3), (2.7, 2.98))

# Every theta opens with the three inputs that a convert run takes at least: a full-swing wake
# input at each end, the harder first, and the input of Table 1 with which the estimator gets
# closest to its B from the full calibration. The hardest inputs all lie near the ends, where
# the bits tell the estimator little.
OPENING = 3


# the budget converter set

def budget_runs():
    """(run, estimated B) for every sign combination of the static errors, at both ends of the gain window."""
    runs = []
    for gain in (DESIGN["gain_low"], gain_high()):
        for comparator, ota, injection, kickback, step in itertools.product((1, -1), repeat=5):
            run = converter_run(open_loop_gain=gain,
                                threshold_offset=comparator * DESIGN["comparator_offset"],
                                ota_offset=ota * DESIGN["ota_offset"],
                                **static_errors(charge=injection * DESIGN["injection"],
                                                kickback=kickback * DESIGN["kickback"],
                                                sample=step))
            radix = estimate_radix([run(CALIBRATION, theta, CALIBRATION_LENGTH) for theta in THETAS]).radix
            runs.append((run, radix))
    return runs


def budget_error(runs, inputs, theta):
    """Worst error over the set at each input, as a fraction of the limit."""
    inputs = np.asarray(inputs, dtype=float)
    errors = [error_of_limit(decode_radix(run(inputs, theta, LENGTH), radix), inputs) for run, radix in runs]
    return np.max(errors, axis=0)


# picking inputs

def grid_index(value):
    return int(round(value / S * (len(GRID) - 1)))


def pick_hardest(inputs, errors, count, spacing=SPACING):
    """Indices of the largest local maxima of errors, largest first, none within spacing of another."""
    errors = np.asarray(errors, dtype=float)
    padded = np.concatenate(([-np.inf], errors, [-np.inf]))
    peaks = np.flatnonzero((errors >= padded[:-2]) & (errors >= padded[2:]))
    picks = []
    for index in peaks[np.argsort(-errors[peaks], kind="stable")]:
        if all(abs(inputs[index] - inputs[pick]) >= spacing for pick in picks):
            picks.append(int(index))
            if len(picks) == count:
                break
    return picks


def wake_faults(value):
    """Why an input cannot be a wake input, empty when it can."""
    faults = []
    for point in FIXED_POINTS:
        if abs(value - point) < FIXED_DISTANCE:
            faults.append(f"within {FIXED_DISTANCE} of the fixed point {point}")
    for theta in THETAS:
        bits = encode(value, theta)
        if bits.min() == bits.max():
            faults.append(f"all {LENGTH} bits are {bits[0]} at theta {theta}")

    # A BIT toggling every clock must not pass wake either. A radix below 5/3 decodes these
    # streams further outside [0, 3], so 5/3 gives the widest window inside the domain.
    for stream in ("01" * LENGTH, "10" * LENGTH):
        if error_of_limit(decode_radix(stream[:LENGTH], BETA), value) <= 1:
            faults.append(f"a BIT toggling from {stream[0]} decodes within the limit")
    return faults


def swing_end(value):
    """Index of the full-swing window that holds value, or None."""
    for index, (low, high) in enumerate(SWING):
        if low <= value <= high:
            return index
    return None


def opening_faults(rows):
    """Why a list does not open as OPENING says, empty when it does."""
    by_theta = {}
    for row in rows:
        by_theta.setdefault(row["theta"], []).append(row)
    if sorted(by_theta) != sorted(THETAS):
        return [f"the list holds the thresholds {sorted(by_theta)}, not {list(THETAS)}"]
    openings = {tuple(row["input"] for row in group[:OPENING]) for group in by_theta.values()}
    if len(openings) > 1:
        return [f"the thresholds open with different inputs {sorted(openings)}"]
    first = by_theta[THETAS[0]][:OPENING]
    if len(first) < OPENING:
        return [f"each theta lists {len(first)} inputs, fewer than {OPENING}"]
    faults = []
    for place, row in zip(("first", "second"), first):
        if swing_end(row["input"]) is None:
            faults.append(f"the {place} input {row['input']:g} lies outside the full-swing windows {SWING}")
        if not row["wake"]:
            faults.append(f"the {place} input {row['input']:g} is not a wake input")
        faults += wake_faults(row["input"])
    ends = [swing_end(row["input"]) for row in first[:2]]
    if None not in ends and ends[0] == ends[1]:
        faults.append(f"the first two inputs {first[0]['input']:g} and {first[1]['input']:g} lie at one end")
    if "table1" not in first[2]["roles"]:
        faults.append(f"the third input {first[2]['input']:g} is not one of Table 1")
    return faults


def opening(wake, worst):
    """The full-swing wake inputs that open every theta's list, the harder first, one from each end."""
    picked = []
    for value in sorted(wake, key=lambda value: worst[grid_index(value)], reverse=True):
        end = swing_end(value)
        if end is not None and end not in [swing_end(other) for other in picked]:
            picked.append(value)
    return picked


def estimator_input(candidates, cost):
    """The candidate of least cost, the first of them on a tie."""
    return min(candidates, key=cost)


def radix_error(runs, inputs):
    """Worst |B error| over the set when the estimator has only these inputs, against the full calibration."""
    inputs = np.asarray(inputs, dtype=float)
    return max(abs(estimate_radix([run(inputs, theta, CALIBRATION_LENGTH) for theta in THETAS]).radix - radix)
               for run, radix in runs)


def choose_wake(hardest, worst):
    """Wake inputs from the hardest ones, with one full-swing input near each domain end.

    hardest holds the CI list's hardest inputs, and worst gives the worst error over the
    thetas at any input of the grid. Returns the wake inputs and those added to the list.
    """
    usable = sorted((value for value in hardest if not wake_faults(value)),
                    key=lambda value: worst[grid_index(value)], reverse=True)
    wake, added = [], []
    for low, high in SWING:
        inside = [value for value in usable if low <= value <= high]
        if inside:
            wake.append(inside[0])
            continue
        window = np.flatnonzero((GRID >= low) & (GRID <= high))
        for index in window[np.argsort(-worst[window], kind="stable")]:
            value = round(float(GRID[index]), 4)
            if not wake_faults(value):
                wake.append(value)
                added.append(value)
                break
    for value in usable:
        if len(wake) == WAKE_COUNT:
            break
        if value not in wake:
            wake.append(value)
    return wake, added


# the lists

def case_rows(runs, roles, wake, opened):
    """Rows of one list, every theta with its inputs in one order.

    The inputs of opened come first, the first of them as the first conversion after PD
    release, then the hardest inputs and then the others, each group by its worst error
    over the thresholds. A bench that runs the first k rows of every theta then has
    k inputs held at all three thresholds, which the estimator needs.
    """
    inputs = sorted(roles)
    errors = {theta: dict(zip(inputs, budget_error(runs, inputs, theta))) for theta in THETAS}
    order = sorted(inputs, key=lambda value: (opened.index(value) if value in opened else len(opened),
                                              "hardest" not in roles[value],
                                              -max(errors[theta][value] for theta in THETAS)))
    rows = []
    for theta in THETAS:
        for value in order:
            bits = encode(value, theta)
            decoded = float(decode_radix(bits, BETA))
            rows.append({
                "theta": theta,
                "input": value,
                "roles": sorted(roles[value], key=ROLES.index),
                "wake": value in wake,
                "bits": "".join(str(bit) for bit in bits),
                "decoded": decoded,
                "ideal_error": float(error_of_limit(decoded, value)),
                "budget_error": float(errors[theta][value]),
            })
    return rows


def write_cases(path, rows, about):
    lines = [
        f"# {about}",
        "# Written by studies/budget/cases.py, run from the repository root:",
        f"#   {COMMAND}",
        "# Every theta lists the same inputs in the same order: a full-swing wake input first, for the first",
        "# conversion after PD release, one at the other end second, an input of Table 1 for the estimator",
        "# third, then the hardest. A bench that runs fewer conversions takes the first rows of each theta",
        "# and still has every input at all thresholds.",
        "# role says why an input is listed: hardest at some theta, end of the domain, table1, or swing",
        "# for a wake input added near an end. bits are the ideal map's and decoded their eq. (6) decode.",
        "# Errors are fractions of the decode_error limit: ideal_error of decoded, and budget_error the",
        f"# worst over the budget converter set, decoded radix-only with B from the estimator ({CALIBRATION_LENGTH} bits).",
        ",".join(COLUMNS),
    ]
    for row in rows:
        lines.append(f"{row['theta']:g},{row['input']:.10g},{' '.join(row['roles'])},{int(row['wake'])},"
                     f"\"{row['bits']}\",{row['decoded']:.14f},{row['ideal_error']:.4f},{row['budget_error']:.4f}")
    path.write_text("\n".join(lines) + "\n")


def few_input_estimates(runs, rows, count=3):
    """Worst |B error| over the set when the estimator has only each theta's first count rows, and
    the worst error over runs.GRID with that B and with the B of the full calibration."""
    inputs = np.array([row["input"] for row in rows if row["theta"] == THETAS[0]][:count])
    grid = np.linspace(0.0, S, 3001)
    largest, few, full = 0.0, 0.0, 0.0
    for run, radix in runs:
        estimate = estimate_radix([run(inputs, theta, CALIBRATION_LENGTH) for theta in THETAS]).radix
        largest = max(largest, abs(estimate - radix))
        for theta in THETAS:
            bits = run(grid, theta, LENGTH)
            few = max(few, error_of_limit(decode_radix(bits, estimate), grid).max())
            full = max(full, error_of_limit(decode_radix(bits, radix), grid).max())
    return inputs, largest, few, full


def list_roles(hardest_by_theta, added):
    """Roles of every input of a list."""
    roles = {}
    for values in hardest_by_theta.values():
        for value in values:
            roles.setdefault(value, set()).add("hardest")
    for value in ENDS:
        roles.setdefault(value, set()).add("end")
    for value in TABLE1:
        roles.setdefault(value, set()).add("table1")
    for value in added:
        roles.setdefault(value, set()).add("swing")
    return roles


def main():
    start = time.process_time()
    runs = budget_runs()
    grid_errors = {theta: budget_error(runs, GRID, theta) for theta in THETAS}
    worst = np.max(list(grid_errors.values()), axis=0)

    picks = {theta: [round(float(GRID[index]), 4) for index in pick_hardest(GRID, grid_errors[theta], ALL_HARDEST)]
             for theta in THETAS}

    # for CI the hardest of each theta in turn, none near one taken at another theta
    ci_picks, taken = {}, []
    for theta in THETAS:
        ci_picks[theta] = [value for value in picks[theta]
                           if all(abs(value - other) >= SPACING for other in taken)][:CI_HARDEST]
        taken += ci_picks[theta]
    wake, added = choose_wake(sorted({value for values in ci_picks.values() for value in values}), worst)
    swing = opening(wake, worst)
    opened = swing + [estimator_input(TABLE1, lambda value: radix_error(runs, swing + [value]))]

    lists = (
        ("convert.csv", ci_picks, f"Convert cases for CI at L = {LENGTH}, centred mapping: the {CI_HARDEST} hardest"
                                  " inputs of each theta, both domain ends and Table 1, each at every theta."),
        ("convert_all.csv", picks, f"Convert cases for make cases at L = {LENGTH}, centred mapping: the {ALL_HARDEST}"
                                   " hardest inputs of each theta, both domain ends and Table 1, each at every theta."),
    )
    for name, hardest, about in lists:
        rows = case_rows(runs, list_roles(hardest, added), wake, opened)
        faults = opening_faults(rows)
        if faults:
            raise ValueError(f"{name}: {'; '.join(faults)}")
        write_cases(CASES / name, rows, about)
        print(f"wrote tests/cases/{name}, {len(rows)} rows")
        if name == "convert.csv":
            inputs, largest, few, full = few_input_estimates(runs, rows)

    print(f"budget set of {len(runs)} converters, worst {worst.max():.3f} of the limit"
          f" at x = {GRID[np.argmax(worst)]:.4f}")
    for theta in THETAS:
        shown = ", ".join(f"{value:.4f} ({grid_errors[theta][grid_index(value)]:.3f})" for value in ci_picks[theta])
        print(f"theta {theta}: hardest {shown}")
    print(f"wake inputs {', '.join(f'{value:g}' for value in wake)},"
          f" every theta opens with {' and '.join(f'{value:g}' for value in opened)}")
    if added:
        print(f"added to both lists as wake inputs near the ends: {', '.join(f'{value:g}' for value in added)}")
    print(f"estimator on the first {len(inputs)} inputs of convert.csv ({', '.join(f'{value:g}' for value in inputs)}),"
          f" {CALIBRATION_LENGTH} bits: B within {largest:.1e} of that from {len(CALIBRATION)} inputs,"
          f" worst error {few:.3f} of the limit over the set against {full:.3f}")
    print(f"{time.process_time() - start:.1f} s of CPU")


if __name__ == "__main__":
    main()
