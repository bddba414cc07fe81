"""Share of the decode limit taken by the OTA's gain curve, from the points that ota_dc printed.

1/A of each corner, linear between the points and scaled to the integrator's real feedback factor,
goes into Converter's gain_curve, and the share is the worst error after estimation less that with
1/A fixed at its value at Vod = 0.

    .venv/bin/python studies/budget/gain_curve.py [SPECDIR] [--vr V] [--spread S]
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from studies.budget.design import DESIGN, budget_converter  # noqa: E402
from studies.budget.runs import options, worst  # noqa: E402
from studies.budget.logs import CORNERS, SPEC, LogError, matches  # noqa: E402
from sugarcells.model import feedback_factor  # noqa: E402

LOG = "ota_dc/{corner}/command.log"
POINT = re.compile(r"gain at Vod ([+-]?\d+(?:\.\d+)?) V: ([+-]?\d+(?:\.\d+)?) dB")
LEAST_POINTS = 3
# the domain's range in Vod, as a multiple of Vr
RANGE = 1.5


class CurveError(LogError):
    pass


def read_points(path):
    """(Vod, 1/A) pairs of one ota_dc log, sorted by Vod."""
    points = {}
    for number, match in matches(path, "gain at", POINT, CurveError):
        vod, decibels = float(match.group(1)), float(match.group(2))
        if vod in points:
            raise CurveError(f"{path}:{number}: a second gain at Vod {vod:+.2f} V")
        points[vod] = 10 ** (-decibels / 20)
    if len(points) < LEAST_POINTS:
        raise CurveError(f"{path}: {len(points)} gain points, fewer than {LEAST_POINTS}")
    return sorted(points.items())


def read_corners(spec=SPEC, corners=CORNERS):
    return {corner: read_points(Path(spec) / LOG.format(corner=corner)) for corner in corners}


def curve(points, vr, spread=None):
    """1/A against Vod, linear between the points, checked to cover the domain's range.

    With spread given, the change from the value at Vod = 0 is scaled so that 1/A changes
    by spread over the domain's range.
    """
    vods = np.array([vod for vod, _ in points])
    inverse = np.array([value for _, value in points])
    edge = RANGE * vr
    if vods[0] > -edge + 1e-9 or vods[-1] < edge - 1e-9:
        raise CurveError(f"the gain points span Vod {vods[0]:+.2f} to {vods[-1]:+.2f} V,"
                         f" not the domain's range of +-{edge:.2f} V")
    middle = float(np.interp(0.0, vods, inverse))
    if spread is not None:
        inside = np.interp(np.linspace(-edge, edge, 1001), vods, inverse)
        if inside.max() == inside.min():
            raise CurveError("1/A does not change over the domain's range, so it cannot be scaled")
        inverse = middle + (inverse - middle) * spread / (inside.max() - inside.min())
    return (lambda vod: np.interp(vod, vods, inverse)), middle


def range_spread(points, vr):
    """Greatest less least 1/A over the domain's range, with the curve interpolated."""
    function, _ = curve(points, vr)
    edge = RANGE * vr
    values = function(np.linspace(-edge, edge, 1001))
    return float(values.max() - values.min())


def converter_runs(points, vr, spread=None):
    """(run with the curve, run with 1/A fixed at its value at Vod = 0), 1/A scaled to the real feedback factor."""
    function, middle = curve(points, vr, spread)
    scale = feedback_factor() / DESIGN["feedback_real"]

    def make(**settings):
        converter = budget_converter(open_loop_gain=1 / (scale * middle), **settings)

        def run(inputs, theta, length):
            return converter.convert(inputs, theta, length, allowed=(1.0, 2.0))
        return run

    return make(gain_curve=lambda vod: scale * function(vod)), make()


def share(points, vr, spread=None):
    """(share, worst with the curve, worst with a flat gain), fractions of the limit."""
    curved, flat = converter_runs(points, vr, spread)
    with_curve, without = worst(curved)[0], worst(flat)[0]
    return with_curve - without, with_curve, without


def main(argv):
    options(argv)
    arguments = [argument for index, argument in enumerate(argv[1:], start=1)
                 if not argument.startswith("--") and not argv[index - 1] in ("--vr", "--side", "--spread")]
    spec = Path(arguments[0]) if arguments else SPEC
    line = float(argv[argv.index("--spread") + 1]) if "--spread" in argv else DESIGN["gain_spread"]
    vr = DESIGN["vr"]
    try:
        corners = read_corners(spec)
        print(f"gain points from {spec}, Vr = {vr} V (Vod over +-{RANGE * vr:.2f} V),"
              f" 1/A scaled by f = {feedback_factor():.4f} over {DESIGN['feedback_real']}")
        print(f"{'corner':<8} {'gain at 0':>10} {'1/A change':>11} {'share':>7} {'with curve':>11} {'flat':>7}"
              f" {'share at ' + format(line, '.0e'):>14}")
        for corner, points in corners.items():
            change = range_spread(points, vr)
            _, middle = curve(points, vr)
            result = share(points, vr)
            scaled = share(points, vr, line)
            print(f"{corner:<8} {-20 * math.log10(middle):7.2f} dB {change:11.3e} {result[0]:7.3f}"
                  f" {result[1]:11.3f} {result[2]:7.3f} {scaled[0]:14.3f}")
    except CurveError as error:
        print(f"gain_curve: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
