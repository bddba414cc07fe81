"""Share of the decode limit taken by the OTA's settling, from the map's own transfers that ota_settling printed.

Fast less slow holds the settling alone. Its affine part moves B and scales the terms and the sample alike,
which the estimator and the radix-only decoder take, so the residual of an affine fit, the asymmetry t1 + t0
and phiT's line against the terms' scale (t1 - t0)/2 are priced on the budget's converter.

Run from the repository root after signoff: .venv/bin/python studies/budget/settling.py [SPECDIR]
"""
import math
import re
import sys
from dataclasses import astuple, dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from studies.budget.design import budget_converter  # noqa: E402
from studies.budget.logs import CORNERS, NUMBER, SPEC, LogError, matches  # noqa: E402
from studies.budget.runs import worst  # noqa: E402
from sugarcells.model import MIDDLE, check_length, check_theta  # noqa: E402

LOG = "ota_settling/{corner}/command.log"
TRANSFER = re.compile(rf"transfer: u0 ({NUMBER}) b ([01]) fast ({NUMBER}) slow ({NUMBER})")
SAMPLE = re.compile(rf"phiT: x ({NUMBER}) fast ({NUMBER}) slow ({NUMBER})")
PRINTED = re.compile(rf"settling_residual = ({NUMBER})")

LEAST_STATES = 5
LEAST_INPUTS = 3
# start states (or phiT inputs) closer than this are one
SAME = 1e-3
# the largest steps start from u = -3/2 with b = 0 and from u = +3/2 with b = 1
END = 1.5
END_DISTANCE = 0.05

# the row ota_settling_residual, and how closely the figure must match the one that the bench printed
# with seven significant digits
ROW = 0.05
REPRODUCE = 1e-6

PARTS = ("share_residual", "share_asymmetry", "share_input_gain")


class SettlingError(LogError):
    pass


@dataclass(frozen=True)
class Transfer:
    """u at the end of phiT, the forced bit, and u after the transfer at 10 MHz and slowly."""

    start: float
    bit: int
    fast: float
    slow: float


@dataclass(frozen=True)
class Sample:
    """The input, and u(0) after phiT at 10 MHz and slowly."""

    x: float
    fast: float
    slow: float


# the logs

def _transfer(match):
    return Transfer(float(match.group(1)), int(match.group(2)), float(match.group(3)), float(match.group(4)))


def _sample(match):
    return Sample(float(match.group(1)), float(match.group(2)), float(match.group(3)))


def read_log(path):
    """(transfers, samples, settling_residual as printed or None) of one ota_settling log."""
    transfers = [_transfer(match) for _, match in matches(path, "transfer:", TRANSFER, SettlingError)]
    samples = [_sample(match) for _, match in matches(path, "phiT:", SAMPLE, SettlingError)]
    printed = matches(path, "settling_residual", PRINTED, SettlingError)
    if len(printed) > 1:
        raise SettlingError(f"{path}:{printed[1][0]}: a second settling_residual")
    return transfers, samples, float(printed[0][1].group(1)) if printed else None


# the fits

def _distinct(values):
    values = np.sort(np.asarray(values, dtype=float))
    return int(np.count_nonzero(np.diff(values) > SAME)) + 1 if len(values) else 0


def check_data(transfers, samples):
    """Refuse data from which the settling cannot be priced."""
    if not transfers:
        raise SettlingError("no transfer lines")
    for item in list(transfers) + list(samples):
        if not all(math.isfinite(value) for value in astuple(item)):
            raise SettlingError(f"a value of {item} is not finite")
    if any(item.bit not in (0, 1) for item in transfers):
        raise SettlingError("a transfer's bit is neither 0 nor 1")
    for bit in (0, 1):
        starts = [item.start for item in transfers if item.bit == bit]
        if not starts:
            raise SettlingError(f"no transfer with b = {bit}")
        if _distinct(starts) < len(starts):
            raise SettlingError(f"two transfers with b = {bit} from one start state")
    states = _distinct([item.start for item in transfers])
    if states < LEAST_STATES:
        raise SettlingError(f"{states} distinct start states, fewer than {LEAST_STATES}")
    for bit, end in ((0, -END), (1, END)):
        if not any(item.bit == bit and abs(item.start - end) <= END_DISTANCE for item in transfers):
            raise SettlingError(f"no largest step, a transfer with b = {bit} from within {END_DISTANCE}"
                                f" of u = {end:+g}")
    inputs = _distinct([item.x for item in samples])
    if inputs < len(samples):
        raise SettlingError("phiT twice at one input")
    if inputs < LEAST_INPUTS:
        raise SettlingError(f"phiT at {inputs} inputs, fewer than {LEAST_INPUTS}")


def fit_map(transfers):
    """(B, t1, t0) of the fast transfers and of the slow ones by least squares, and the residual of the
    same fit of fast less slow at every transfer."""
    matrix = np.array([[-item.start, item.bit, 1 - item.bit] for item in transfers], dtype=float)
    fast = np.array([item.fast for item in transfers])
    slow = np.array([item.slow for item in transfers])
    values = np.column_stack([fast, slow, fast - slow])
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < 3:
        raise SettlingError(f"the transfers fix only {rank} of B, t1 and t0")
    residual = values[:, 2] - matrix @ solution[:, 2]
    return solution[:, 0], solution[:, 1], residual


def fit_line(samples):
    """(slope, value at x = 3/2) of u(0) against x, fast and slow."""
    x = np.array([item.x for item in samples])
    lines = []
    for speed in ("fast", "slow"):
        slope, intercept = np.polyfit(x, [getattr(item, speed) for item in samples], 1)
        lines.append((float(slope), float(slope * MIDDLE + intercept)))
    return lines


def fit_figures(transfers, samples):
    """Every figure of settling_figures but the prices, with the residual of each bit for pricing."""
    check_data(transfers, samples)
    fast, slow, residual = fit_map(transfers)
    lines = fit_line(samples)
    figures = {}
    scales = []
    for speed, (radix, high, low), (slope, _) in zip(("fast", "slow"), (fast, slow), lines):
        if not 1 < radix < 2:
            raise SettlingError(f"the {speed} transfers fit B = {radix:.5f}, outside (1, 2)")
        if high <= low:
            raise SettlingError(f"the {speed} transfers fit t1 = {high:.5f} not above t0 = {low:.5f}")
        figures.update({f"beta_{speed}": float(radix), f"term_high_{speed}": float(high),
                        f"term_low_{speed}": float(low), f"input_gain_{speed}": slope})
        scales.append(float(high - low) / 2)
    figures["residual_max"] = float(np.abs(residual).max())
    figures["asymmetry"] = (figures["term_high_fast"] + figures["term_low_fast"]
                            - figures["term_high_slow"] - figures["term_low_slow"])
    (gain_fast, middle_fast), (gain_slow, middle_slow) = lines
    figures["input_gain_error"] = gain_fast / scales[0] - gain_slow / scales[1]
    figures["input_offset_error"] = middle_fast / scales[0] - middle_slow / scales[1]

    residuals = []
    for bit in (0, 1):
        chosen = [index for index, item in enumerate(transfers) if item.bit == bit]
        order = sorted(chosen, key=lambda index: transfers[index].start)
        residuals.append((np.array([transfers[index].start for index in order]), residual[order]))
    return figures, tuple(residuals)


# the prices

def settled_run(residuals=None, asymmetry=0.0, input_line=(0.0, 0.0)):
    """A run of the budget's converter in the u form, with the settling's parts added.

    residuals holds (start states, residual) of b = 0 and of b = 1, added to each transfer from u with that
    bit, linear between the start states and held beyond them. asymmetry is split over both terms, and
    input_line (gain error, offset error) adds scale (gain error (x - 3/2) + offset error) to u(0).
    """
    converter = budget_converter()
    low, high = converter.reference_terms
    scale = (high - low) / 2
    radix = converter.radix
    low, high = low + asymmetry / 2, high + asymmetry / 2
    gain_error, offset_error = input_line

    def run(inputs, theta, length):
        length = check_length(length)
        level = check_theta(theta, (1.0, 2.0)) - MIDDLE
        x = np.asarray(inputs, dtype=float)
        u = converter.trajectory(x, MIDDLE, length=1)[1][0] - MIDDLE
        u = u + scale * (gain_error * (x - MIDDLE) + offset_error)
        bits = np.empty((length,) + u.shape, dtype=np.int8)
        for n in range(length):
            bits[n] = u >= level
            if n + 1 == length:
                break
            step = np.where(bits[n] == 1, high, low) - radix * u
            if residuals is not None:
                step = step + np.where(bits[n] == 1, np.interp(u, *residuals[1]), np.interp(u, *residuals[0]))
            u = step
        return bits
    return run


@lru_cache(maxsize=None)
def floor():
    """Worst error of the budget's converter in the u form without any settling part."""
    return worst(settled_run())[0]


def prices(figures, residuals):
    """Each part's price: the worse of its two signs less the floor, as a share of the limit."""
    makes = {
        "share_residual": lambda sign: settled_run(
            residuals=tuple((starts, sign * values) for starts, values in residuals)),
        "share_asymmetry": lambda sign: settled_run(asymmetry=sign * figures["asymmetry"]),
        "share_input_gain": lambda sign: settled_run(
            input_line=(sign * figures["input_gain_error"], sign * figures["input_offset_error"])),
    }
    return {name: max(worst(make(sign))[0] for sign in (1, -1)) - floor() for name, make in makes.items()}


def priced(figures, residuals):
    shares = prices(figures, residuals)
    return {**figures, **shares, "settling_residual": sum(shares.values())}


def settling_figures(transfers, samples):
    """The fits of fast and slow, what fast less slow leaves, and its price on the budget's converter."""
    return priced(*fit_figures(transfers, samples))


# the command

def worst_corner(by_corner):
    """The corner of the greatest settling_residual, the first of them on a tie."""
    return max(by_corner, key=lambda corner: by_corner[corner]["settling_residual"])


def main(argv):
    arguments = argv[1:]
    spec = Path(arguments[0]) if arguments else SPEC
    paths = {corner: Path(spec) / LOG.format(corner=corner) for corner in CORNERS}
    try:
        logs = {corner: read_log(path) for corner, path in paths.items()}
        fits = {}
        for corner, (transfers, samples, _) in logs.items():
            try:
                fits[corner] = fit_figures(transfers, samples)
            except SettlingError as error:
                raise SettlingError(f"{paths[corner]}: {error}") from None
    except SettlingError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1

    by_corner = {corner: priced(*fit) for corner, fit in fits.items()}

    print(f"settling from {spec}: fast (10 MHz) less slow, priced on the budget's converter with the estimator")
    print("t1 + t0, the input gain error and the residual are fast less slow, the shares fractions of the limit")
    print(f"{'corner':<8} {'B fast':>8} {'t1 + t0':>10} {'gain error':>11} {'residual':>10}"
          f" {'share res':>9} {'share asym':>10} {'share in':>8} {'sum':>7}")
    for corner, figures in by_corner.items():
        print(f"{corner:<8} {figures['beta_fast']:8.5f} {figures['asymmetry']:10.3e}"
              f" {figures['input_gain_error']:11.3e} {figures['residual_max']:10.3e}"
              f" {figures['share_residual']:9.3f} {figures['share_asymmetry']:10.3f}"
              f" {figures['share_input_gain']:8.3f} {figures['settling_residual']:7.3f}")
    corner = worst_corner(by_corner)
    print(f"worst corner {corner}: settling_residual {by_corner[corner]['settling_residual']:.4f}"
          f" against the row's {ROW}")
    for name, figures in by_corner.items():
        for part in PARTS:
            if figures[part] < 0:
                print(f"{name}: {part} is negative ({figures[part]:.2e}), the part lowers the worst error"
                      " in both of its signs")

    failed = False
    for name, (_, _, printed) in logs.items():
        computed = by_corner[name]["settling_residual"]
        if printed is not None and not math.isclose(printed, computed, rel_tol=REPRODUCE, abs_tol=0.0):
            print(f"settling: {paths[name]}: the bench printed settling_residual {printed!r},"
                  f" its data lines give {computed!r}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
