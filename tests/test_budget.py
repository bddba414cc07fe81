"""The error budget's own formulas against hand figures and a run of the model."""

import ast
import math
from pathlib import Path

import numpy as np
import pytest

from studies.budget.design import (DESIGN, beta_spread, budget_converter, edge_margin_spread, edge_margins, gain_high,
                                   ratio_spread, sample_line, sample_ratios, static_errors, transfer_noise,
                                   unit_capacitance, unit_mismatch)
from studies.budget.columns import ones_per_clock, reference_pin_current
from sugarcells.model import BETA, Converter, Mapping, decode_radix, feedback_factor

BUDGET = Path(__file__).resolve().parents[1] / "studies" / "budget"


def test_unit_capacitance_by_hand():
    # 2.0 fF/um2 over (8 + 0.15) um squared, and the 75.645 fF that ngspice gave for 6 um
    assert unit_capacitance(8.0) == pytest.approx(2.0e-15 * 8.15 ** 2, rel=1e-12)
    assert unit_capacitance(6.0) * 1e15 == pytest.approx(75.645, rel=1e-4)


def test_beta_spread_by_hand():
    # sigma_u = 4.7e-3 / 8.15 = 5.767e-4, one half (8/3) sigma_u sqrt(1/8 + 1/3) = 1.041e-3,
    # the mean of two halves 7.36e-4, and 3 sigma 2.208e-3
    assert unit_mismatch(8.0) == pytest.approx(5.767e-4, rel=1e-3)
    assert beta_spread(8.0) == pytest.approx(2.208e-3, rel=1e-3)
    assert beta_spread(6.0) > beta_spread(8.0) > beta_spread(10.0)
    assert ratio_spread("cf1", 8.0) == pytest.approx(4.7e-3 / 8.15 * math.sqrt(1 / 9 + 1 / 3) / math.sqrt(2), rel=1e-9)


def test_edge_margins_by_hand_at_finite_gain():
    # A = 1000 and f = 3/29: g = 1 / (1 + 29/3000) = 0.990426 and B = g (5/3 - 1e-3) = 1.649719.
    # Both images sit at -+1.5 g and the two-cycle at -+g/(B - 1), so either margin is
    # g (1/(B - 1) - 1.5) = 0.990426 (1.539127 - 1.5) = 0.038752, about 2.25 (5/3 - B) = 0.03813.
    top, bottom = edge_margins(Converter(open_loop_gain=1000.0))
    assert top == pytest.approx(0.038752, abs=2e-6)
    assert bottom == pytest.approx(top, abs=1e-12)
    assert edge_margins(Converter()) == pytest.approx((0.0, 0.0), abs=1e-12)


def test_edge_margins_follow_the_ratios_by_hand():
    # Ck of both halves 0.1 % high: B = 8/3 1.001 - 1 = 1.669333, both margins 1/(B - 1) - 1.5 = -0.005976,
    # about -2.25 (B - 5/3) = -0.0060
    assert edge_margins(Converter(ratios={half: {"ck": 8 / 3 * 1.001} for half in "PN"})) == pytest.approx(
        (-0.005976, -0.005976), abs=1e-6)
    # Cs of both halves 0.1 % high: the image of x = 3 rises by 2.5e-3 and that of x = 0 falls by 0.5e-3
    assert edge_margins(Converter(ratios={half: {"cs": 1.001} for half in "PN"})) == pytest.approx(
        (-2.5e-3, -0.5e-3), abs=1e-9)
    # Cf1 of both halves 0.1 % high: the terms become low = -1.003 and high = 0.997, which move both
    # points of the two-cycle by -3e-3/(1 + B) = -1.125e-3, while both images move by -3e-3, so the
    # top margin grows by 1.875e-3 and the bottom one shrinks by as much
    assert edge_margins(Converter(ratios={half: {"cf1": 3.003} for half in "PN"})) == pytest.approx(
        (1.875e-3, -1.875e-3), abs=1e-9)


def test_edge_margin_spread_by_hand():
    # First-order weights of each group's relative error, summed over the halves (top, bottom):
    # Ck -6, -6; Cf0 0.625, 2.375; Cf1 1.875, -1.875; Cs -2.5, -0.5; Ci +6, +6. Ck, Cf0, Cf1 and Ci
    # split evenly over the halves. Cs of P alone moves, and its charge divides over both halves'
    # Ci through the summing nodes' common mode. With sigma_u = 4.7e-3 / 8.15:
    #   top    9 * 2/8 + 0.3125^2 * 2/6 + 0.9375^2 * 2/9 + 2.5^2 / 3 + 9 * 2/3 = 10.561
    #   bottom 9 * 2/8 + 1.1875^2 * 2/6 + 0.9375^2 * 2/9 + 0.5^2 / 3 + 9 * 2/3 = 8.999
    # 3 sigma_u sqrt of those is 5.622e-3 and 5.190e-3. The model weighs each half's part by the
    # halves' totals as well, which moves the top figure by 0.5 %.
    sigma = 4.7e-3 / 8.15
    top, bottom = edge_margin_spread(8.0)
    assert top == pytest.approx(3 * sigma * math.sqrt(10.561), rel=0.01)
    assert bottom == pytest.approx(3 * sigma * math.sqrt(8.999), rel=0.01)
    # as a shortfall of B, margin / 2.25
    assert top / 2.25 == pytest.approx(2.486e-3, rel=1e-3)
    assert bottom / 2.25 == pytest.approx(2.306e-3, rel=1e-3)
    assert edge_margin_spread(6.0)[0] > top > edge_margin_spread(10.0)[0]


def test_edge_margin_spread_against_mismatch_samples():
    rng = np.random.default_rng(8)
    margins = np.array([edge_margins(Converter(ratios=sample_ratios(rng, 8.0))) for _ in range(2000)])
    # 0.00566 and 0.00523 from these samples, and the estimate of a sigma from 2000 samples has 1.6 % of spread
    assert 3 * margins.std(axis=0) == pytest.approx(edge_margin_spread(8.0), rel=0.04)


def test_top_of_the_gain_window_leaves_the_spread():
    gain = gain_high(8.0)
    top, bottom = edge_margin_spread(8.0)
    assert min(edge_margins(budget_converter(open_loop_gain=gain))) == pytest.approx(top, rel=1e-6)
    assert min(edge_margins(budget_converter(open_loop_gain=gain * 1.001))) < top
    assert min(edge_margins(budget_converter(open_loop_gain=gain / 1.001))) > top
    # by hand, 2.25 (5/(3 f) + 1) / A = top with f = 3/29: A = 2.25 * 17.1167 / 5.594e-3 = 6885, 76.76 dB
    assert 20 * math.log10(gain) == pytest.approx(76.76, abs=0.02)
    assert feedback_factor() == pytest.approx(3 / 29)


def test_input_ratios_give_the_sample_offset_and_gain_error():
    # Cf1 0.1 % high puts -3e-3 on every transfer's constant, the sample included, and the decoder
    # sees 3e-3 (1 - 1/(1 + 5/3)) = 1.875e-3 of it. Cs 0.1 % high adds 1e-3 (x - 1/2) to the sample.
    inputs = np.linspace(0.2, 2.8, 14)
    for ratios, expected in (({"cf1": 3.003}, -1.875e-3 + 0 * inputs), ({"cs": 1.001}, 1e-3 * (inputs - 0.5))):
        converter = Converter(ratios={half: ratios for half in "PN"})
        for theta in (1.2, 1.5, 1.8):
            error = decode_radix(converter.convert(inputs, theta, length=60), converter.radix) - inputs
            assert error == pytest.approx(expected, abs=1e-9)


def test_sample_line_scales_with_vr_and_enters_x0():
    line = DESIGN["sample_line"]
    assert sample_line(0.2) == pytest.approx(line)
    assert sample_line(0.3, (4e-4, -2e-4)) == pytest.approx((6e-4, -3e-4))
    settings = static_errors(sample=-1.0)
    assert settings["sample_error"] == pytest.approx((-line[0], -line[1]))
    _, states = budget_converter(**settings).trajectory(np.array([0.5, 3.0]), 1.5, length=1)
    _, plain = budget_converter().trajectory(np.array([0.5, 3.0]), 1.5, length=1)
    assert states[0] - plain[0] == pytest.approx([-line[0] - 0.5 * line[1], -line[0] - 3 * line[1]], abs=1e-12)


def test_kickback_leaves_the_sample_and_enters_each_bit_transfer():
    # 50 uV at Vr = 0.2 V is 2.5e-4 units; Ck's sample is off by it, signed by the bit, so a bit
    # transfer moves by -(8/3) (2 b - 1) 2.5e-4 = -+6.667e-4 and the sample by nothing
    level = 50e-6
    settings = static_errors(kickback=level)
    kicked = Converter(mapping=Mapping(vr=DESIGN["vr"]), **settings)
    plain = Converter(mapping=Mapping(vr=DESIGN["vr"]))
    inputs = np.array([0.3, 1.4, 2.6])
    assert kicked.trajectory(inputs, 1.5, length=1)[1] == pytest.approx(plain.trajectory(inputs, 1.5, length=1)[1],
                                                                        abs=1e-15)
    for start in (0.7, 2.3):
        bits, states = kicked.trajectory(0.0, 1.5, length=2, start=start)
        _, expected = plain.trajectory(0.0, 1.5, length=2, start=start)
        change = -(8 / 3) * (2 * bits[0] - 1) * level / DESIGN["vr"]
        assert states[1] - expected[1] == pytest.approx(change, abs=1e-12)


def test_a_charge_each_transfer_enters_the_sample_too():
    # 100 aC on 3 units of 132.8 fF at 0.2 V is 1.2548e-3 units less on every transfer
    settings = static_errors(charge=100e-18)
    step = 100e-18 / (3 * unit_capacitance(8.0)) / 0.2
    _, states = Converter(mapping=Mapping(vr=0.2), **settings).trajectory(np.array([1.5]), 1.5, length=1)
    assert states[0][0] - 1.5 == pytest.approx(-step, rel=1e-9)
    assert BETA == pytest.approx(5 / 3)


def test_transfer_noise_by_hand():
    # per half 2 kT (26 units) / (3 units)^2 at 358.15 K, both halves, 1.5 for the OTA
    unit = 2.0e-15 * 8.15 ** 2
    per_half = 2 * 1.380649e-23 * 358.15 * 26 * unit / (3 * unit) ** 2
    assert transfer_noise(8.0) == pytest.approx(math.sqrt(2 * per_half * 1.5), rel=1e-9)
    assert transfer_noise(8.0) * 1e3 == pytest.approx(0.8032, rel=1e-3)


def test_decode_noise_against_a_noisy_run():
    # the decoded value carries sigma B / sqrt(B^2 - 1) of the transfer noise, run long so
    # that the remainder does not count
    sigma, vr = 1e-3, 0.2
    converter = Converter(noise=sigma, mapping=Mapping(vr=vr), open_loop_gain=1000.0, seed=3)
    inputs = np.random.default_rng(5).uniform(0.2, 2.8, 4000)
    error = decode_radix(converter.convert(inputs, 1.5, length=40), converter.radix) - inputs
    expected = sigma / vr * converter.radix / math.sqrt(converter.radix ** 2 - 1)
    assert np.std(error) == pytest.approx(expected, rel=0.05)


def test_reference_pin_current_by_hand():
    # 10 MHz * 132.84 fF * 0.2 V = 0.26569 uA a unit; (9/2 + 6/2 + 9 b) units a clock:
    # 7.5 units with b never 1, 12 with b = 1 in half the clocks, 16.5 with b always 1
    unit = 10e6 * unit_capacitance(8.0) * 0.2
    assert reference_pin_current(0.0, 0.2) == pytest.approx(7.5 * unit, rel=1e-12)
    assert reference_pin_current(0.5, 0.2) * 1e6 == pytest.approx(3.188, abs=1e-3)
    assert reference_pin_current(1.0, 0.2) == pytest.approx(16.5 * unit, rel=1e-12)
    assert reference_pin_current(0.5, 0.3) == pytest.approx(1.5 * reference_pin_current(0.5, 0.2), rel=1e-12)
    # theta = 1.2 decides 1 most often, about two thirds of the bits, over 14 clocks a conversion
    assert 0.55 < ones_per_clock() < 0.65


def test_errors_and_cases_do_not_import_each_other():
    for name, other in (("errors", "cases"), ("cases", "errors")):
        tree = ast.parse((BUDGET / f"{name}.py").read_text())
        modules = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom):
                modules |= {node.module} | {f"{node.module}.{alias.name}" for alias in node.names}
            elif isinstance(node, ast.Import):
                modules |= {alias.name for alias in node.names}
        assert "studies.budget.runs" in modules, name
        assert f"studies.budget.{other}" not in modules, name
