"""Share of the decode limit taken by the sample's error line.

The error of x(0) is taken as a straight line in x, run in both signs and scaled with Vr, and the
share is taken after estimation at both ends of the gain window.

    .venv/bin/python studies/budget/sample_step.py [--line OFFSET SLOPE | --from OUTPUT | --per-volt K] [--vr V]
"""
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from studies.budget.design import DESIGN, gain_high, sample_line  # noqa: E402
from studies.budget.runs import converter_run, options, worst  # noqa: E402
from studies.budget.logs import NUMBER, LogError, matches  # noqa: E402

LINE = re.compile(rf"straight line: error = ({NUMBER}) ({NUMBER}) x(?:,.*)?")


class StepError(LogError):
    pass


def read_line(path):
    """(offset, slope) of the one straight-line fit in a sample_common_mode output."""
    found = [(float(match.group(1)), float(match.group(2)))
             for _, match in matches(path, "straight line:", LINE, StepError)]
    if len(found) != 1:
        raise StepError(f"{path}: {len(found)} straight-line fits, not one")
    return found[0]


def shares(lines):
    """Worse share over lines at each end of the gain window, as (gain, share, worst, theta, x)."""
    result = []
    for gain in (DESIGN["gain_low"], gain_high()):
        floor = worst(converter_run(open_loop_gain=gain))[0]
        errors = [worst(converter_run(open_loop_gain=gain, sample_error=line)) for line in lines]
        error = max(errors, key=lambda item: item[0])
        result.append((gain, error[0] - floor, *error))
    return result


def arguments(argv):
    """The line at Vr = 0.2 V and what it is, from the options."""
    try:
        if "--line" in argv:
            index = argv.index("--line")
            return (float(argv[index + 1]), float(argv[index + 2])), "given line"
        if "--from" in argv:
            path = argv[argv.index("--from") + 1]
            return read_line(path), f"line from {path}"
        if "--per-volt" in argv:
            per_volt = float(argv[argv.index("--per-volt") + 1])
            return (per_volt * 0.2 / 4, -per_volt * 0.2 / 2), f"{per_volt:g} units a volt of the Cs plates' step"
    except (IndexError, ValueError):
        raise StepError("--line needs OFFSET and SLOPE, --per-volt a number, --from a file") from None
    return DESIGN["sample_line"], "extracted array, design.py"


def main(argv):
    options(argv)
    try:
        line, about = arguments(argv)
    except StepError as error:
        print(f"sample_step: {error}", file=sys.stderr)
        return 1
    offset, slope = sample_line(line=line)
    lines = [(offset, slope), (-offset, -slope)]
    print(f"error of x(0) = {offset:+.3e} {slope:+.3e} x ({about}), at Vr = {DESIGN['vr']} V, both signs")
    print(f"  at x = 0 {offset:+.2e}, at x = 3 {offset + 3 * slope:+.2e} units,"
          f" {max(abs(offset), abs(offset + 3 * slope)) / (3 / 256):.3f} of the limit at the worse end")
    for gain, share, total, theta, where in shares(lines):
        print(f"  {20 * math.log10(gain):5.1f} dB: share {share:.3f}, worst {total:.3f}"
              f" at theta {theta}, x = {where:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
