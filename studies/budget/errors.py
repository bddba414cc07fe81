"""Shares of the decode_error limit, each source alone, on the reference model.

A share is the worst decode error over the grid and the three thresholds, with B from the
estimator, less the same figure without the source. A signed source runs in both signs, and
the OTA's gain curve has a script of its own (gain_curve.py).

Run from the repository root: .venv/bin/python studies/budget/errors.py [--side N] [--vr V]
"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from studies.budget.case_list import case_inputs  # noqa: E402
from studies.budget.design import (DESIGN, beta_spread, budget_converter, edge_margin_spread, gain_high,  # noqa: E402
                                  sample_ratios, static_errors, transfer_noise)
from studies.budget.runs import GAIN, both_signs, converter_run, options, worst  # noqa: E402
from sugarcells.estimator import estimate_radix  # noqa: E402
from sugarcells.model import THETAS, feedback_factor  # noqa: E402


def shares(gain):
    GAIN[0] = gain
    reference = budget_converter(open_loop_gain=gain)
    base = worst(converter_run(), reference.radix)
    rows = [("bound with B known", base[0], base)]
    estimated = worst(converter_run())
    rows.append(("estimated B instead of the true B", estimated[0] - base[0], estimated))
    floor = estimated[0]
    few = worst(converter_run(), calibration=case_inputs())
    rows.append((f"B from the first 3 inputs of convert.csv, {DESIGN['calibration_bits']} bits",
                 few[0] - base[0], few))

    # capacitor mismatch over samples of the kit's unit mismatch
    rng = np.random.default_rng(21)
    samples = max((worst(converter_run(ratios=sample_ratios(rng))) for _ in range(DESIGN["mismatch_samples"])),
                  key=lambda item: item[0])
    rows.append((f"capacitor mismatch, worst of {DESIGN['mismatch_samples']} samples",
                 samples[0] - floor, samples))

    signed = [
        (f"comparator offset after storage, {DESIGN['comparator_offset'] * 1e3:.2f} mV",
         lambda v: converter_run(threshold_offset=v), DESIGN["comparator_offset"]),
        (f"comparator offset after storage, {2 * DESIGN['comparator_offset'] * 1e3:.2f} mV",
         lambda v: converter_run(threshold_offset=v), 2 * DESIGN["comparator_offset"]),
        (f"comparator offset of a plain latch, {DESIGN['latch_offset'] * 1e3:.2f} mV",
         lambda v: converter_run(threshold_offset=v), DESIGN["latch_offset"]),
        (f"OTA offset after storage, {DESIGN['ota_offset'] * 1e6:.0f} uV",
         lambda v: converter_run(ota_offset=v), DESIGN["ota_offset"]),
        (f"charge injection, {DESIGN['injection'] * 1e18:.0f} aC a transfer",
         lambda q: converter_run(**static_errors(charge=q)), DESIGN["injection"]),
        (f"kickback left on Ck's sample, {DESIGN['kickback'] * 1e6:.0f} uV",
         lambda v: converter_run(**static_errors(kickback=v)), DESIGN["kickback"]),
        ("sample's error line of the extracted array, both signs",
         lambda sign: converter_run(**static_errors(sample=sign)), 1.0),
    ]
    for name, make, value in signed:
        result = both_signs(make, value)
        rows.append((name, result[0] - floor, result))
    return rows


def noise():
    """Decode noise, and the estimate's error when B is found from noisy conversions, at 60 dB."""
    GAIN[0] = DESIGN["gain_low"]
    sigma = transfer_noise()
    reference = budget_converter()
    radix = reference.radix
    limit = DESIGN["vr"] * 3 / 256
    decode_rms = sigma * radix / np.sqrt(radix ** 2 - 1)
    rows = [("transfer noise, Vod rms", sigma * 1e3, "mV"),
            ("decode noise rms, sigma B / sqrt(B^2 - 1)", decode_rms / limit, "of the limit")]

    # the estimator on noisy calibration conversions, the noise-free grid decoded with its B
    inputs = np.random.default_rng(12).uniform(0.2, 2.8, DESIGN["calibration_inputs"])
    errors, shares = [], []
    for seed in range(5):
        arrays = [budget_converter(noise=sigma, seed=10 * seed + index).convert(
                      inputs, theta, DESIGN["calibration_bits"], allowed=(1.0, 2.0))
                  for index, theta in enumerate(THETAS)]
        estimate = estimate_radix(arrays).radix
        errors.append(estimate - radix)
        shares.append(worst(converter_run(), estimate)[0] - worst(converter_run(), radix)[0])
    rows.append((f"B error from {DESIGN['calibration_inputs']} noisy inputs, rms of 5 runs",
                 float(np.sqrt(np.mean(np.square(errors)))), ""))
    rows.append(("the same, mean of 5 runs", float(np.mean(errors)), ""))
    rows.append(("share of that B error, worst of 5 runs", max(shares), "of the limit"))
    return rows


def main():
    options(sys.argv)
    ends = (DESIGN["gain_low"], gain_high())
    top, bottom = edge_margin_spread()
    print(f"f = {feedback_factor():.4f}, unit {DESIGN['unit_f'] * 1e15:.1f} fF, 3 sigma of beta {beta_spread():.5f},"
          f" of the edge margins {top:.5f} (top) and {bottom:.5f} (bottom),"
          f" decode limit {DESIGN['vr'] * 3 / 256 * 1e3:.3f} mV at Vr = {DESIGN['vr']} V")
    columns = []
    for gain in ends:
        columns.append(shares(gain))
        print(f"gain {20 * np.log10(gain):.1f} dB: B = {budget_converter(open_loop_gain=gain).radix:.5f}")
    print(f"{'source':<62} " + " ".join(f"{20 * np.log10(gain):7.1f} dB" for gain in ends) + "  worst at")
    for rows in zip(*columns):
        name = rows[0][0]
        worse = max(rows, key=lambda row: row[1])
        _, theta, where = worse[2]
        place = "" if theta is None else f"theta {theta}, x = {where:.3f}"
        print(f"{name:<62} " + " ".join(f"{row[1]:10.3f}" for row in rows) + f"  {place}")
    print()
    for name, value, unit in noise():
        print(f"{name:<62} {value:9.5f} {unit}")


if __name__ == "__main__":
    main()
