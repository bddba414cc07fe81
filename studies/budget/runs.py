"""The budget's converter runs and the worst decode error over its grid, shared by the budget's scripts."""
import numpy as np

from studies.budget.design import DESIGN, budget_converter, unit_capacitance
from sugarcells.estimator import estimate_radix
from sugarcells.model import S, THETAS, decode_radix, error_of_limit

GRID = np.linspace(0.0, S, 3001)

# the end of the gain window that errors.shares() is working at, taken by every converter_run
# that does not set its own open_loop_gain
GAIN = [DESIGN["gain_low"]]
CALIBRATION = np.random.default_rng(11).uniform(0.2, 2.8, 30)


def worst(run, radix=None, calibration=CALIBRATION):
    """Worst error over the grid and thresholds, as a fraction of the limit, with its theta and x."""
    if radix is None:
        bits = DESIGN["calibration_bits"]
        radix = estimate_radix([run(calibration, theta, bits) for theta in THETAS]).radix
    result = (0.0, None, None)
    for theta in THETAS:
        error = error_of_limit(decode_radix(run(GRID, theta, 13), radix), GRID)
        where = int(np.argmax(error))
        if error[where] > result[0]:
            result = (float(error[where]), theta, float(GRID[where]))
    return result


def converter_run(**settings):
    settings.setdefault("open_loop_gain", GAIN[0])
    converter = budget_converter(**settings)

    def run(inputs, theta, length):
        return converter.convert(inputs, theta, length, allowed=(1.0, 2.0))
    return run


def both_signs(make, value):
    return max((worst(make(sign * value)) for sign in (1, -1)), key=lambda item: item[0])


def options(argv):
    """--side N runs the budget with N um units, --vr V with V volts a domain unit."""
    if "--side" in argv:
        side = float(argv[argv.index("--side") + 1])
        DESIGN["unit_side"] = side
        DESIGN["unit_f"] = unit_capacitance(side)
    if "--vr" in argv:
        DESIGN["vr"] = float(argv[argv.index("--vr") + 1])
