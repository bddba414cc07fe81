"""Design choices of the error budget, shared by its scripts and the convert cases."""
import math

import numpy as np

from sugarcells.model import GROUPS, HALVES, MIDDLE, NOMINAL_RATIOS, S, Converter, Mapping, two_cycle

UNITS = {"ci": 3, "ck": 8, "cf0": 6, "cf1": 9, "cs": 3}

# kit's MIM model, cap_mim_m3_1 (doc/cap_array.md)
CAP_PER_AREA = 2.0e-15
CAP_DW = 0.15
MISMATCH = 4.7e-3

DESIGN = {
    "vr": 0.2,
    "vcm": 0.9,
    "unit_side": 8.0,
    # least open-loop gain, and how much 1/A may change over the domain's range (ota_gain_spread)
    "gain_low": 10 ** (60 / 20),
    "gain_spread": 5e-5,
    # the integrator's feedback factor with the summing node's extracted stray (doc/ota.md)
    "feedback_real": 0.086,
    # 3 sigma threshold error of a comparator with offset storage, and of a plain latch
    # with a 4 um2 nfet_01v8 pair (2.05 mV sigma)
    "comparator_offset": 0.3e-3,
    "latch_offset": 3 * 2.05e-3,
    "ota_offset": 30e-6,
    "injection": 100e-18,
    "kickback": 50e-6,
    "mismatch_samples": 200,
    # error of x(0) against x, offset + slope x in domain units at Vr = 0.2 V: a straight line
    # through array_map's x(0) at ff_hot, the worst corner, on the extracted array with an ideal
    # amplifier (signoff on the working tree on 239408c with the centred mapping). It holds the
    # sample's common-mode step and the array's own ratio errors, and its sign is run both ways.
    "sample_line": (4.60e-4, -4.26e-4),
    # bits per conversion that the estimator reads
    "calibration_bits": 20,
    # noise of the OTA in a transfer, as a fraction of the switches' kT/C
    "ota_noise_excess": 0.5,
    "hot": 358.15,
    "calibration_inputs": 400,
}

BOLTZMANN = 1.380649e-23


def unit_capacitance(side=None):
    """Farads of one unit of the given side in um."""
    side = DESIGN["unit_side"] if side is None else side
    return CAP_PER_AREA * (side + CAP_DW) ** 2


def unit_mismatch(side=None):
    """Relative sigma of one unit, from the kit's sw_mm_cmim (side in um)."""
    side = DESIGN["unit_side"] if side is None else side
    return MISMATCH / (side + CAP_DW)


DESIGN["unit_f"] = unit_capacitance()


def beta_spread(side=None):
    """3 sigma of the differential beta, (Ck_P + Ck_N) / (Ci_P + Ci_N) - 1, by the unit mismatch."""
    per_half = (8 / 3) * unit_mismatch(side) * math.sqrt(1 / UNITS["ck"] + 1 / UNITS["ci"])
    return 3 * per_half / math.sqrt(2)


def ratio_spread(group, side=None):
    """Relative sigma of a group's ratio to Ci, averaged over the two halves."""
    per_half = unit_mismatch(side) * math.sqrt(1 / UNITS[group] + 1 / UNITS["ci"])
    return per_half / math.sqrt(2)


def edge_margins(converter):
    """How far the edge two-cycle lies outside the images of x = 3 and x = 0, (top, bottom) in domain units.

    The images are the converter's x(0) for those two inputs, and the two-cycle that of the
    u-form map with its radix and reference terms. Both are zero with ideal ratios and gain.
    """
    _, states = converter.trajectory(np.array([0.0, S]), MIDDLE, length=1)
    low, high = converter.reference_terms
    bottom, top = two_cycle(converter.radix, low, high)
    return float(top - states[0][1]), float(states[0][0] - bottom)


def _one_group_scaled(half, group, factor):
    """Ratios with one group of one half scaled by factor, Ci among them."""
    if group == "ci":
        ratios = {"ci": factor, **{name: NOMINAL_RATIOS[name] / factor for name in GROUPS}}
    else:
        ratios = {group: NOMINAL_RATIOS[group] * factor}
    return {half: ratios}


def mismatch_spread(figures, side=None, step=1e-5):
    """3 sigma of the figures of a converter, figures(converter) -> sequence, by the unit mismatch.

    Each group of each half is moved on its own, Ci included, and the first-order changes of
    the figures are summed in quadrature with the group's sigma, unit_mismatch / sqrt(units).
    """
    sigma = unit_mismatch(side)
    variance = 0.0
    for half in HALVES:
        for group, count in UNITS.items():
            up = np.array(figures(Converter(ratios=_one_group_scaled(half, group, 1 + step))))
            down = np.array(figures(Converter(ratios=_one_group_scaled(half, group, 1 - step))))
            variance = variance + ((up - down) / (2 * step)) ** 2 * sigma ** 2 / count
    return tuple(float(value) for value in 3 * np.sqrt(variance))


def edge_margin_spread(side=None):
    """3 sigma of both edge margins, (top, bottom) in domain units."""
    return mismatch_spread(edge_margins, side)


def gain_high(side=None):
    """Greatest open-loop gain at which both edge margins still cover their 3 sigma spread.

    Finite gain moves the two-cycle out by about 2.25 (5/3 - B), with 5/3 - B about
    (5/(3 f) + 1)/A, so the margin falls as A grows. The feedback factor is the array's.
    """
    spread = edge_margin_spread(side)

    def short(gain):
        margins = edge_margins(Converter(open_loop_gain=gain))
        return any(margin < need for margin, need in zip(margins, spread))

    low, high = 1e2, 1e7
    if short(low) or not short(high):
        raise ValueError(f"no gain between {low:g} and {high:g} meets the edge margins {spread}")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if short(middle):
            high = middle
        else:
            low = middle
        if high / low < 1 + 1e-9:
            break
    return low


def sample_line(vr=None, line=None):
    """(offset, slope) of x(0)'s error at Vr, scaled from its value at 0.2 V in proportion to Vr.

    The common-mode step of the Cs plates grows with Vr, and the array's ratio errors do not,
    so the scaling overstates the line at a larger Vr.
    """
    vr = DESIGN["vr"] if vr is None else vr
    offset, slope = DESIGN["sample_line"] if line is None else line
    return offset * vr / 0.2, slope * vr / 0.2


# the inputs at which the array_input_mismatch row judges x(0)
INPUT_POINTS = (0.0, MIDDLE, S)


def input_errors(converter, inputs=INPUT_POINTS):
    """x(0) - x of a converter at the inputs, in domain units."""
    inputs = np.array(inputs, dtype=float)
    _, states = converter.trajectory(inputs, MIDDLE, length=1)
    return states[0] - inputs


def input_error_spread(side=None):
    """3 sigma of x(0) - x at each of INPUT_POINTS by the unit mismatch, both halves and Ci moved."""
    return mismatch_spread(input_errors, side)


def input_error_line(side=None, samples=30, spreads=None, line=None):
    """Limit of x(0) - x in domain units for the array_input_mismatch row, judged as mean +- 3 sigma.

    The largest 3 sigma of input_error_spread is widened by 1 + 3/sqrt(2 (samples - 1)), since a
    sigma taken from that many samples spreads by about 1/sqrt(2 (samples - 1)) of itself, as the
    edge_gain_mismatch row allows. The sample's error line at its largest over INPUT_POINTS is
    added on top, because every sample carries it.
    """
    if samples < 2:
        raise ValueError(f"a sigma needs at least 2 samples, got {samples}")
    spreads = input_error_spread(side) if spreads is None else spreads
    offset, slope = sample_line(line=line)
    systematic = max(abs(offset + slope * x) for x in INPUT_POINTS)
    return max(spreads) * (1 + 3 / math.sqrt(2 * (samples - 1))) + systematic


def static_errors(charge=0.0, kickback=0.0, sample=0.0):
    """Converter settings for a charge left on the summing nodes in every transfer, a kickback on
    Ck's sample and the sample's error line taken sample times (1 or -1, say).

    The charge and the kickback go into the reference ratios. Ck's sample off by kickback volts,
    signed by the bit just decided, puts -(8/3) (2 b - 1) kickback/Vr into each bit transfer, so
    cf0 moves by -(16/3) and cf1 by -8 times kickback/Vr. That would put (8/3) kickback/Vr on phiT
    too, where Ck samples VCM and nothing kicks it, so the sample error takes it out again.
    """
    vr = DESIGN["vr"]
    step = charge / (UNITS["ci"] * DESIGN["unit_f"]) / vr
    kick = kickback / vr
    offset, slope = sample_line()
    return {
        "ratios": {half: {"cf1": 3.0 + step - 8 * kick, "cf0": 2.0 - 16 / 3 * kick} for half in HALVES},
        "sample_error": (sample * offset - 8 / 3 * kick, sample * slope),
    }


def budget_converter(**settings):
    """The converter at the low end of the gain window, with anything else given."""
    settings.setdefault("open_loop_gain", DESIGN["gain_low"])
    settings.setdefault("mapping", Mapping(vcm=DESIGN["vcm"], vr=DESIGN["vr"]))
    return Converter(**settings)


def sample_ratios(rng, side=None):
    """Ratios to Ci of both halves for one mismatch sample, every unit drawn on its own."""
    sigma = unit_mismatch(side)
    ratios = {}
    for half in ("P", "N"):
        groups = {name: count + math.sqrt(count) * sigma * rng.normal() for name, count in UNITS.items()}
        ratios[half] = {name: groups[name] / groups["ci"] for name in ("ck", "cf0", "cf1", "cs")}
    return ratios


def transfer_noise(side=None, kelvin=None):
    """rms of Vod added in one transfer: kT/C of every input capacitor in both phases, both halves."""
    kelvin = DESIGN["hot"] if kelvin is None else kelvin
    unit = unit_capacitance(side)
    ci = UNITS["ci"] * unit
    inputs = sum(UNITS[name] for name in ("ck", "cf0", "cf1", "cs")) * unit
    per_half = 2 * BOLTZMANN * kelvin * inputs / ci ** 2
    return math.sqrt(2 * per_half * (1 + DESIGN["ota_noise_excess"]))

