"""The reference model: Table 1, the bound, both decoders, the voltage mapping and bad input."""

import csv
import math
from pathlib import Path

import numpy as np
import pytest

from sugarcells import model
from sugarcells.model import (BETA, LENGTH, S, THETAS, Converter, Mapping, ModelError, bound,
                              decode_eq6, decode_radix, decode_uncentred, encode, error_of_limit, run_volts,
                              two_cycle)

ROOT = Path(__file__).resolve().parents[1]
TABLE_1 = ROOT / "tests" / "fixtures" / "paper_table1.csv"

# a few units in the last place of the domain's top
ULP_SLACK = 4 * np.spacing(S)

# a grid of round numbers puts some x(n) exactly on a threshold, where rounding in
# two ways of computing the same map can decide the bit either way
RANDOM_INPUTS = np.random.default_rng(3).uniform(0.0, S, 300)


def table_1():
    with TABLE_1.open() as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


# Table 1 of the paper

def test_table_1_has_nine_rows():
    rows = table_1()
    assert len(rows) == 9
    assert all(row["spice"] == row["theory"] and row["error"] == "0" for row in rows)


@pytest.mark.parametrize("row", table_1(), ids=lambda row: f"{row['input']}-{row['theta']}")
def test_table_1_bits(row):
    x, theta = float(row["input"]), float(row["theta"])
    expected = [int(char) for char in row["theory"]]
    assert encode(x, theta, length=8).tolist() == expected
    assert Converter().convert(x, theta, length=8).tolist() == expected
    bits, _ = run_volts(Mapping().ain(x), theta, length=8)
    assert bits.tolist() == expected


# the bound and the decoders

def test_decode_error_within_bound_on_a_grid():
    inputs = np.linspace(0.0, S, 3001)
    worst = 0.0
    for theta in np.linspace(1.2, 1.8, 13):
        error = np.abs(decode_eq6(encode(inputs, theta)) - inputs)
        assert error.max() <= bound() + ULP_SLACK, theta
        worst = max(worst, error.max())
    # the bound is reached on the two-cycle 0, 3, 0, ... at both ends of the domain
    assert worst >= bound() - ULP_SLACK
    for end in (0.0, S):
        assert abs(abs(decode_eq6(encode(end, 1.5)) - end) - bound()) <= ULP_SLACK


def test_decode_by_hand():
    # 01011101 (Table 1, x = 0.2, theta = 1.21), beta = 5/3, s = 3, gamma = 0.6:
    # each term is (-0.6)^n 0.6 * 3 (1 + (2/3) b), that is 1.8 for b = 0 and 3.0 for b = 1
    #   n = 0, b = 0:  1.8
    #   n = 1, b = 1: -0.6    * 3.0 = -1.8
    #   n = 2, b = 0:  0.36   * 1.8 =  0.648
    #   n = 3, b = 1: -0.216  * 3.0 = -0.648
    #   n = 4, b = 1:  0.1296 * 3.0 =  0.3888
    #   n = 5, b = 1: -0.07776 * 3.0 = -0.23328
    #   n = 6, b = 0:  0.046656 * 1.8 = 0.0839808
    #   n = 7, b = 1: -0.0279936 * 3.0 = -0.0839808
    # sum 0.15552, remainder 0.6^8 * 1.5 = 0.02519424, decoded 0.18071424
    assert decode_eq6("01011101") == pytest.approx(0.18071424, abs=1e-12)
    assert decode_radix("01011101", BETA) == pytest.approx(0.18071424, abs=1e-12)
    assert abs(0.2 - 0.18071424) <= bound(8)


def test_both_decoders_agree_on_the_ideal_map():
    inputs = np.linspace(0.0, S, 101)
    for theta in THETAS:
        bits = encode(inputs, theta)
        assert np.allclose(decode_eq6(bits), decode_radix(bits, BETA), atol=1e-14)
        assert np.allclose(decode_uncentred(bits, BETA), decode_radix(bits, BETA), atol=1e-14)


@pytest.mark.parametrize("bits", ["0101110100110", "1111111111111", "0000000000000", "1010101010101"])
def test_centred_decode_against_the_uncentred_form_by_hand(bits):
    # The two forms differ by a constant that does not depend on the bits: the uncentred sum
    # of (-1)^n B^-(n+1) (3 + 2 b) with x(L) = 3/2, less 3/2 + the sum of (-1)^n B^-(n+1) (2 b - 1),
    # is 4 sum (-1)^n B^-(n+1) + 1.5 (-1/B)^L - 1.5 = (4/(B + 1) - 3/2) (1 - (-1/B)^L).
    # At B = 1.65 and L = 13: 4/2.65 - 1.5 = 0.00943396 and 1.65^13 = 671.9, so
    # 0.00943396 (1 + 1/671.9) = 0.0094480.
    difference = decode_uncentred(bits, 1.65) - decode_radix(bits, 1.65)
    assert difference == pytest.approx(0.0094480, abs=2e-7)
    assert difference == pytest.approx((4 / 2.65 - 1.5) * (1 - (-1 / 1.65) ** 13), rel=1e-12)


def test_bound_value():
    assert bound() == pytest.approx(3 * 0.6 ** 13 / 2, rel=1e-14)
    assert bound(8) == pytest.approx(0.02519424, rel=1e-12)


# finding T3: one beta cannot serve the eq. (6) form at 60 dB

def worst_over_thetas(decoded_by_theta, inputs):
    return max(error_of_limit(decoded, inputs).max() for decoded in decoded_by_theta)


def test_radix_only_decoder_holds_at_60_db_where_eq6_fails():
    # every transfer has Ci against Ci + Ck + Cf0 + Cf1 + Cs on the summing node
    assert model.feedback_factor() == pytest.approx(3 / 29)
    converter = Converter(open_loop_gain=1000.0)
    assert model.gain_factor(1000.0) == pytest.approx(1 / (1 + 29 / 3000))
    assert converter.radix == pytest.approx(model.gain_factor(1000.0) * (BETA - 1e-3))

    inputs = np.linspace(0.0, S, 6001)
    bits = [converter.convert(inputs, theta) for theta in THETAS]
    radix_only = worst_over_thetas([decode_radix(b, converter.radix) for b in bits], inputs)

    beta, best_eq6 = model.best_eq6_beta(bits, inputs)

    assert radix_only < 0.25
    assert best_eq6 > 3.0
    assert worst_over_thetas([decode_eq6(b, BETA) for b in bits], inputs) > best_eq6
    assert 1.66 < beta < 1.69


def test_best_eq6_beta_on_the_ideal_map():
    inputs = np.linspace(0.0, S, 1501)
    beta, error = model.best_eq6_beta([encode(inputs, 1.5)], inputs)
    # a beta a little above 5/3 trades the error at the domain ends against the middle
    assert beta == pytest.approx(BETA, abs=1e-3)
    assert error <= bound() / S / model.DECODE_LIMIT + 1e-9


def test_best_eq6_beta_takes_the_worse_array_in_either_order():
    inputs = np.linspace(0.0, S, 1501)
    ideal = encode(inputs, 1.5)
    finite = Converter(open_loop_gain=1000.0).convert(inputs, 1.2)
    both = model.best_eq6_beta([ideal, finite], inputs)
    assert model.best_eq6_beta([finite, ideal], inputs) == pytest.approx(both)
    for alone in ([ideal], [finite]):
        assert both[1] >= model.best_eq6_beta(alone, inputs)[1] - 1e-9
    # 2.97 times the limit with the centred sample
    assert both[1] > 2.9


def test_best_eq6_beta_needs_bits():
    with pytest.raises(ModelError, match="no bit arrays"):
        model.best_eq6_beta([], np.zeros(3))


# the voltage mapping

def test_left_plates_follow_the_table():
    mapping = Mapping(vcm=0.9, vr=0.2)
    outputs = (1.1, 0.7)
    vcm, vrefp, vrefn = 0.9, mapping.vrefp, mapping.vrefn
    assert vrefp == pytest.approx(1.0) and vrefn == pytest.approx(0.8)
    # (group, bit, sampling): (P before, N before), then (P on phiA, N on phiA)
    cases = {
        ("cf0", 0, False): ((vcm, vcm), (vrefn, vrefp)),
        ("cf0", 1, False): ((vrefp, vrefn), (vrefn, vrefp)),
        ("cf0", 1, True): ((vcm, vcm), (vrefn, vrefp)),
        ("cf1", 0, False): ((vrefn, vrefp), (vcm, vcm)),
        ("cf1", 1, True): ((vrefn, vrefp), (vcm, vcm)),
        ("ck", 0, False): ((0.7, 1.1), (vcm, vcm)),
        ("ck", 1, True): ((vcm, vcm), (vcm, vcm)),
        ("cs", 0, False): ((vcm, vcm), (vcm, vcm)),
        ("cs", 1, True): ((1.23, vcm), (vcm, vcm)),
    }
    for (group, bit, sampling), (before, after) in cases.items():
        levels = tuple(mapping.left_plate(group, half, bit, sampling, 1.23, outputs) for half in ("P", "N"))
        assert levels == pytest.approx(before), (group, bit, sampling)
        assert tuple(mapping.transfer_plate(group, half) for half in ("P", "N")) == pytest.approx(after), group
    with pytest.raises(ModelError, match="no capacitor group"):
        mapping.transfer_plate("cx", "P")


def test_threshold_pins_centred_on_the_middle_of_the_domain():
    mapping = Mapping(vcm=0.9, vr=0.2)
    assert mapping.threshold_pins(1.5) == pytest.approx((0.9, 0.9))
    assert mapping.threshold_pins(1.8) == pytest.approx((0.93, 0.87))
    assert mapping.threshold_pins(1.2) == pytest.approx((0.87, 0.93))


@pytest.mark.parametrize("x", [0.0, 0.37, 1.5, 2.2, 3.0])
def test_first_transfer_from_zero_gives_the_centred_input(x):
    # phiT is a bit transfer with b = 0 from u = 0, plus the input on Cs of P
    mapping = Mapping(vcm=0.9, vr=0.2, vsum=0.5)
    _, states = run_volts(mapping.ain(x), 1.5, length=1, mapping=mapping)
    assert states[0].vod / mapping.vr == pytest.approx(x - 1.5, abs=1e-12)
    expected = {"cf0": 2.0, "cf1": -3.0, "ck": 0.0, "cs": x - 0.5}
    assert states[0].delivered == pytest.approx(expected, abs=1e-12)
    assert sum(states[0].delivered.values()) == pytest.approx(x - 1.5, abs=1e-12)


def test_bit_transfer_delivers_the_table_charges():
    mapping = Mapping(vcm=0.9, vr=0.2, vsum=0.5)
    # x = 2.2 decides 1 at theta = 1.5, then the next transfer carries Cf0 with b = 1
    bits, states = run_volts(mapping.ain(2.2), 1.5, length=2, mapping=mapping)
    u = 2.2 - 1.5
    assert bits[0] == 1
    assert states[1].delivered == pytest.approx({"cf0": 4.0, "cf1": -3.0, "ck": -8 / 3 * u, "cs": 0.0}, abs=1e-12)
    assert states[1].vod / mapping.vr == pytest.approx(-5 / 3 * u + 1, abs=1e-12)


def test_two_cycle_at_the_middle_plus_and_minus_one_over_b_less_one():
    assert two_cycle(BETA) == pytest.approx((0.0, S), abs=1e-12)
    for radix in (1.64, 1.65, 1.68):
        assert two_cycle(radix) == pytest.approx((1.5 - 1 / (radix - 1), 1.5 + 1 / (radix - 1)), rel=1e-12)
    # a converter started on the top point stays on the cycle
    converter = Converter(ratios={half: {"ck": 2.64} for half in ("P", "N")})
    bottom, top = two_cycle(converter.radix)
    _, states = converter.trajectory(0.0, 1.5, length=6, start=top)
    assert states[:, ...].tolist() == pytest.approx([top, bottom] * 3, abs=1e-12)
    # with finite gain both terms carry g, and so does the cycle
    finite = Converter(open_loop_gain=1000.0)
    low, high = finite.reference_terms
    assert (low, high) == pytest.approx((-model.gain_factor(1000.0), model.gain_factor(1000.0)))
    assert two_cycle(finite.radix, low, high) == pytest.approx(
        (1.5 - high / (finite.radix - 1), 1.5 + high / (finite.radix - 1)), rel=1e-12)


MISMATCHED = {"P": {"ck": 8 / 3 * 1.003, "cs": 1.002, "ci": 0.998},
              "N": {"cf1": 3 * 0.999, "cf0": 2.004}}


@pytest.mark.parametrize("ratios, gain, offset", [
    (None, math.inf, 0.0),
    (None, 1000.0, 2e-3),
    (MISMATCHED, math.inf, 0.0),
    (MISMATCHED, 1000.0, -1e-3),
], ids=["ideal", "gain-offset", "mismatch", "mismatch-gain-offset"])
@pytest.mark.parametrize("x", [0.0, 0.3, 1.7, 3.0])
def test_volts_and_units_agree(ratios, gain, offset, x):
    mapping = Mapping()
    converter = Converter(ratios=ratios or {}, open_loop_gain=gain, ota_offset=offset, mapping=mapping)
    for theta in THETAS:
        bits, states = run_volts(mapping.ain(x), theta, ratios=ratios, mapping=mapping,
                                 open_loop_gain=gain, ota_offset=offset)
        unit_bits, unit_states = converter.trajectory(x, theta)
        assert bits.tolist() == unit_bits.tolist()
        assert [1.5 + state.vod / mapping.vr for state in states] == pytest.approx(unit_states, abs=1e-9)


@pytest.mark.parametrize("x", [0.0, 0.2, 1.0, 2.9, 3.0])
def test_common_mode_unchanged_in_every_bit_clock(x):
    mapping = Mapping(vcm=0.9, vr=0.2, vsum=0.5)
    bits, states = run_volts(mapping.ain(x), 1.5, mapping=mapping)
    assert states[0].vod / mapping.vr == pytest.approx(x - 1.5, abs=1e-12)
    for state in states:
        assert state.output_cm == pytest.approx(mapping.vcm, abs=1e-12)
    # only Cs of P moves the summing nodes' common mode, and only on phiT
    unit = mapping.vr * 1.0
    assert states[0].cm_charge == pytest.approx((x - 0.5) * unit, abs=1e-12)
    # the left plates of both halves move in opposite directions in the bit clocks
    for state in states[1:]:
        assert abs(state.cm_charge) < 1e-12
    # so the summing nodes' common mode only settles back to where the right plates rest
    for before, after in zip(states[1:], states[2:]):
        assert abs(after.sum_cm - mapping.vsum) <= abs(before.sum_cm - mapping.vsum) * 3 / 29 + 1e-12


def test_decision_in_volts_matches_the_threshold_pins():
    mapping = Mapping(vcm=0.9, vr=0.2)
    for theta in THETAS:
        vthp, vthn = mapping.threshold_pins(theta)
        assert (vthp - vthn) / mapping.vr == pytest.approx(theta - 1.5)
        for x, bit in ((theta + 1e-9, 1), (theta - 1e-9, 0)):
            bits, _ = run_volts(mapping.ain(x), theta, length=1, mapping=mapping)
            assert bits[0] == bit, (theta, x)


def test_ota_offset_in_the_sample_and_each_transfer():
    # vos enters x(0) once through Ci's reset and once through every input capacitor,
    # then ctot vos / Vr on every transfer
    vos, vr = 1e-3, 0.2
    converter = Converter(ota_offset=vos, mapping=Mapping(vr=vr))
    _, states = converter.trajectory(1.0, 1.5, length=2)
    total = 8 / 3 + 2 + 3 + 1
    assert states[0] == pytest.approx(1.0 + (1 + total) * vos / vr)
    assert states[1] == pytest.approx(3 - BETA * states[0] + total * vos / vr)


def test_threshold_offset_moves_the_decision():
    converter = Converter(threshold_offset=0.02, mapping=Mapping(vr=0.2))
    inputs = RANDOM_INPUTS
    allowed = (0.0, S)
    assert (converter.convert(inputs, 1.5, allowed=allowed) == encode(inputs, 1.6, allowed=allowed)).all()


def test_sample_error_adds_a_line_to_the_first_state():
    converter = Converter(sample_error=(1e-3, -2e-3))
    _, states = converter.trajectory(np.array([0.0, 1.5, 3.0]), 1.5, length=1)
    assert states[0] == pytest.approx([1e-3, 1.5 + 1e-3 - 3e-3, 3 + 1e-3 - 6e-3], abs=1e-12)


def test_gain_curve_taken_at_the_settled_level():
    # a flat curve is the open-loop gain itself
    flat = Converter(gain_curve=lambda vod: np.full_like(vod, 1e-3))
    fixed = Converter(open_loop_gain=1000.0)
    inputs = RANDOM_INPUTS
    assert flat.trajectory(inputs, 1.5)[1] == pytest.approx(fixed.trajectory(inputs, 1.5)[1], abs=1e-12)
    # 1/A rising with |Vod| shrinks the large states more than the small ones
    curved = Converter(gain_curve=lambda vod: 1e-3 + 1e-3 * (np.asarray(vod) / 0.3) ** 2)
    _, states = curved.trajectory(np.array([0.0, 1.5]), 1.5, length=2)
    u = states[0][0] - 1.5
    assert u == pytest.approx(-1.5 / (1 + (1e-3 + 1e-3 * (0.2 * u / 0.3) ** 2) * 29 / 3), abs=1e-12)
    # by hand: u = -1.472 gives (0.2 u / 0.3)^2 = 0.9631, 1/A = 1.9631e-3 and u = -1.5 / 1.018977
    assert u == pytest.approx(-1.47206, abs=2e-5)
    assert states[0][1] == pytest.approx(1.5, abs=1e-12)
    with pytest.raises(ModelError, match="gain_curve"):
        Converter(gain_curve=1e-3)
    with pytest.raises(ModelError, match="sample_error"):
        Converter(sample_error=(1e-3,))


# findings T2 and U5: the domain edges with B above 5/3

def test_inputs_outside_the_two_cycle_give_the_same_bits():
    high = Converter(ratios={half: {"ck": 1 + BETA * 1.003} for half in ("P", "N")})
    radix = high.radix
    assert radix == pytest.approx(BETA * 1.003)
    bottom, top = two_cycle(radix)
    # both ends move into the domain by about 2.25 (B - 5/3)
    assert 3 - top == pytest.approx(2.25 * (radix - BETA), rel=0.05)
    assert bottom == pytest.approx(2.25 * (radix - BETA), rel=0.05)

    above = np.linspace(top + 1e-6, S, 50)
    below = np.linspace(0.0, bottom - 1e-6, 50)
    for theta in THETAS:
        assert (high.convert(above, theta) == np.array([1, 0] * 6 + [1])[:, None]).all()
        assert (high.convert(below, theta) == np.array([0, 1] * 6 + [0])[:, None]).all()
        for end in (0.0, S):
            assert error_of_limit(high.decode(high.convert(end, theta)), end) > 0.9

    # with B held below 5/3 the same inputs stay apart
    low = Converter(open_loop_gain=1000.0)
    for inputs in (above, below):
        bits = low.convert(inputs, 1.5)
        assert len({tuple(column) for column in bits.T}) > 1


def test_output_range_clips_the_map():
    mapping = Mapping(vcm=0.9, vr=0.2)
    assert mapping.output_limit((0.55, 1.25)) == pytest.approx(3.5)
    assert mapping.output_limit((0.6, 1.25)) == pytest.approx(3.0)
    converter = Converter(ratios={half: {"ck": 1 + BETA * 1.01} for half in ("P", "N")},
                          output_range=(0.55, 1.25), mapping=mapping)
    _, states = converter.trajectory(S, 1.5, length=LENGTH)
    assert np.abs(states - 1.5).max() == pytest.approx(3.5)


def test_noise_is_repeatable_by_seed():
    inputs = RANDOM_INPUTS
    first = Converter(noise=2e-3, comparator_noise=1e-3, seed=7).convert(inputs, 1.5)
    again = Converter(noise=2e-3, comparator_noise=1e-3, seed=7).convert(inputs, 1.5)
    other = Converter(noise=2e-3, comparator_noise=1e-3, seed=8).convert(inputs, 1.5)
    assert (first == again).all()
    assert (first != other).any()
    assert (Converter().convert(inputs, 1.5) == encode(inputs, 1.5)).all()


# bad input

@pytest.mark.parametrize("beta", [1.0, 2.0, 0.5, 2.5, math.nan, "fast"])
def test_beta_outside_refused(beta):
    with pytest.raises(ModelError, match="beta"):
        encode(0.5, 1.5, beta=beta)


def test_beta_just_inside_accepted():
    for beta in (1.0 + 1e-9, 2.0 - 1e-9):
        encode(0.5, 1.5, beta=beta, allowed=(0.0, S))


@pytest.mark.parametrize("theta", [1.2 - 1e-9, 1.8 + 1e-9, 0.0, math.inf])
def test_theta_outside_refused(theta):
    with pytest.raises(ModelError, match="theta"):
        encode(0.5, theta)
    with pytest.raises(ModelError, match="theta"):
        Converter().convert(0.5, theta)


def test_theta_range_is_the_callers():
    assert encode(0.5, 1.2).shape == (LENGTH,) and encode(0.5, 1.8).shape == (LENGTH,)
    assert encode(0.5, 2.0, allowed=(0.5, 2.5)).shape == (LENGTH,)
    with pytest.raises(ModelError, match="theta 2.6 is outside the allowed range"):
        encode(0.5, 2.6, allowed=(0.5, 2.5))


@pytest.mark.parametrize("length", [0, -1, 1.5, True, "13"])
def test_length_below_one_refused(length):
    with pytest.raises(ModelError, match="L "):
        encode(0.5, 1.5, length=length)


def test_length_one_accepted():
    assert encode(2.0, 1.5, length=1).tolist() == [1]


@pytest.mark.parametrize("gain", [0.0, -0.5, 1.0 + 1e-9, math.nan])
def test_gain_outside_refused(gain):
    with pytest.raises(ModelError, match="g "):
        Converter(gain=gain)


def test_gain_just_inside_accepted():
    assert Converter(gain=1.0).gain == 1.0
    assert Converter(gain=0.7).radix == pytest.approx(0.7 * BETA)


@pytest.mark.parametrize("bits", ["0120", "", "01 1", [0, 2], [0.5, 1], [], np.array([[0, 1], [1, -1]]),
                                  ["0", "1"]])
def test_bits_other_than_zero_and_one_refused(bits):
    with pytest.raises(ModelError, match="bit sequence"):
        decode_eq6(bits)
    with pytest.raises(ModelError, match="bit sequence"):
        decode_radix(bits, BETA)


@pytest.mark.parametrize("radix", [1.0, 2.0])
def test_radix_outside_refused(radix):
    with pytest.raises(ModelError, match="radix B"):
        decode_radix("0101", radix)


def test_bad_ratios_refused():
    with pytest.raises(ModelError, match="no capacitor group 'cx'"):
        Converter(ratios={"P": {"cx": 1.0}})
    with pytest.raises(ModelError, match="must be positive"):
        Converter(ratios={"N": {"ck": -2.0}})
