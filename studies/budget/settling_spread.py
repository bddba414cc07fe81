"""Share of the decode limit taken by a settling error that changes with the step, from ota_settling's two steps.

Each transfer settles to 1 - eps(step) of its step, with eps linear in |step| through the
largest step (u from -3/2 to +3/2) and the small one (u from -1/2 to -1/6) that ota_settling
printed at each corner, and the share is taken after estimation against a constant eps.
Run from the repository root after signoff: .venv/bin/python studies/budget/settling_spread.py [SPECDIR]
"""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from studies.budget.design import budget_converter  # noqa: E402
from studies.budget.errors import options, worst  # noqa: E402
from studies.budget.logs import CORNERS, NUMBER, SPEC, LogError, matches  # noqa: E402
from sugarcells.model import MIDDLE, check_length, check_theta  # noqa: E402

LOG = "ota_settling/{corner}/command.log"
FIGURE = re.compile(rf"(settling_error_signed|settling_error_small) = ({NUMBER})")

# the two steps of the bench, in domain units
LARGE_STEP = 3.0
SMALL_STEP = 1 / 3


class SpreadError(LogError):
    pass


def read_errors(path):
    """(error of the largest step, error of the small one), signed, from one ota_settling log."""
    found = {}
    for number, match in matches(path, ("settling_error_signed", "settling_error_small"), FIGURE, SpreadError):
        if match.group(1) in found:
            raise SpreadError(f"{path}:{number}: a second {match.group(1)}")
        found[match.group(1)] = float(match.group(2))
    for name in ("settling_error_signed", "settling_error_small"):
        if name not in found:
            raise SpreadError(f"{path}: no {name}")
    return found["settling_error_signed"], found["settling_error_small"]


def settled_run(large, small):
    """A run of the budget's converter with each transfer short of its step by eps(|step|).

    eps is the negated signed error, so an undershoot of the bench (a negative error) leaves
    the transfer short of its target.
    """
    converter = budget_converter()
    low, high = converter.reference_terms
    radix = converter.radix

    def shortfall(step):
        slope = (large - small) / (LARGE_STEP - SMALL_STEP)
        return -(small + slope * (np.abs(step) - SMALL_STEP))

    def run(inputs, theta, length):
        length = check_length(length)
        level = check_theta(theta, (1.0, 2.0)) - MIDDLE
        target = converter.trajectory(inputs, MIDDLE, length=1)[1][0] - MIDDLE
        u = target * (1 - shortfall(target))
        bits = np.empty((length,) + u.shape, dtype=np.int8)
        for n in range(length):
            bits[n] = u >= level
            target = np.where(bits[n] == 1, high, low) - radix * u
            u = u + (target - u) * (1 - shortfall(target - u))
        return bits
    return run


def share(large, small):
    """(share, worst with the spread, worst with the largest step's error for every step)."""
    spread = worst(settled_run(large, small))[0]
    constant = worst(settled_run(large, large))[0]
    return spread - constant, spread, constant


def main(argv):
    options(argv)
    arguments = [argument for index, argument in enumerate(argv[1:], start=1)
                 if not argument.startswith("--") and argv[index - 1] not in ("--vr", "--side")]
    spec = Path(arguments[0]) if arguments else SPEC
    try:
        errors = {corner: read_errors(Path(spec) / LOG.format(corner=corner)) for corner in CORNERS}
    except SpreadError as error:
        print(f"settling_spread: {error}", file=sys.stderr)
        return 1
    print(f"settling errors from {spec}, each transfer short by eps linear in its step")
    print(f"{'corner':<8} {'largest':>10} {'small':>10} {'spread':>9} {'share':>7} {'with':>7} {'constant':>9}")
    for corner, (large, small) in errors.items():
        result = share(large, small)
        print(f"{corner:<8} {large:10.3e} {small:10.3e} {abs(large - small):9.2e} {result[0]:7.3f}"
              f" {result[1]:7.3f} {result[2]:9.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
