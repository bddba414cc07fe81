"""The settling's share of the error budget, on transfers made up from the ideal map."""

import numpy as np
import pytest

from studies.budget import settling
from studies.budget.design import budget_converter
from studies.budget.settling import (CORNERS, PARTS, ROW, Sample, SettlingError, Transfer, fit_figures, fit_map,
                                     read_log, settled_run, settling_figures, worst_corner)
from sugarcells.model import DECODE_LIMIT, S

STARTS = (-1.499213, -0.9, -0.2, 0.2, 0.9, 1.499213)
INPUTS = (0.0, 1.5, 3.0)
# the decode limit in domain units, 3/256
LIMIT = S * DECODE_LIMIT

FIGURES = ("beta_fast", "term_high_fast", "term_low_fast", "input_gain_fast",
           "beta_slow", "term_high_slow", "term_low_slow", "input_gain_slow",
           "residual_max", "asymmetry", "input_gain_error", "input_offset_error",
           "share_residual", "share_asymmetry", "share_input_gain", "settling_residual")


def made_up(fast=lambda start, bit, slow: slow, sample=lambda x, slow: slow, starts=STARTS, inputs=INPUTS,
            radix=5 / 3, scale=1.0):
    """Transfers and phiT with the ideal map as the slow run and fast made from it.

    As on the bench, a start state has both bits only for |u| <= 0.3, and the bit that every theta gives it
    otherwise.
    """
    transfers = []
    for start in starts:
        bits = (0, 1) if abs(start) <= 0.3 else ((1,) if start > 0 else (0,))
        for bit in bits:
            slow = scale * (2 * bit - 1) - radix * start
            transfers.append(Transfer(start, bit, fast(start, bit, slow), slow))
    samples = [Sample(x, sample(x, scale * (x - 1.5)), scale * (x - 1.5)) for x in inputs]
    return transfers, samples


def affine_residual(transfers, error):
    """What a least-squares fit of a + c u + d b leaves of error, the same span as the map's -B u, t1 b, t0 (1 - b)."""
    matrix = np.array([[1.0, item.start, item.bit] for item in transfers])
    return error - matrix @ np.linalg.lstsq(matrix, error, rcond=None)[0]


def pure_residual(amplitude):
    """Transfers whose fast less slow is amplitude times what an affine fit leaves of the squared step."""
    transfers, samples = made_up()
    left = affine_residual(transfers, np.array([(item.slow - item.start) ** 2 for item in transfers]))
    return [Transfer(item.start, item.bit, item.slow + amplitude * value, item.slow)
            for item, value in zip(transfers, left)], samples


def asymmetric(amplitude):
    return made_up(lambda start, bit, slow: slow + amplitude / 2)


def input_gain(amplitude):
    return made_up(sample=lambda x, slow: (1 + amplitude) * slow)


# the fits and their prices

def test_a_common_scale_costs_nothing_and_scales_b():
    figures = settling_figures(*made_up(lambda start, bit, slow: 0.99 * slow, lambda x, slow: 0.99 * slow))
    assert tuple(figures) == FIGURES
    assert figures["beta_slow"] == pytest.approx(5 / 3, rel=1e-12)
    assert figures["beta_fast"] == pytest.approx(0.99 * figures["beta_slow"], rel=1e-12)
    assert figures["term_high_fast"] == pytest.approx(0.99, rel=1e-12)
    assert figures["input_gain_fast"] == pytest.approx(0.99, rel=1e-12)
    for name in PARTS + ("settling_residual",):
        assert abs(figures[name]) <= 1e-12, name


def test_an_asymmetry_costs_its_hand_figure():
    # Both terms 2e-3 high (a = 4e-3) shift every decoded value by a / (2 (1 + B)) = 7.5e-4 at B = 5/3,
    # 0.064 of the limit. The budget's terms are 0.990, which makes the shift 1 % larger, and the 13-bit
    # remainder that the grid samples moves the worst error by a few 1e-3 of the limit, so we allow 5 %.
    amplitude = 4e-3
    figures = settling_figures(*asymmetric(amplitude))
    assert figures["asymmetry"] == pytest.approx(amplitude, rel=1e-9)
    assert figures["residual_max"] < 1e-12
    hand = amplitude / (2 * (1 + 5 / 3)) / LIMIT
    assert hand == pytest.approx(0.064, abs=1e-3)
    assert figures["share_asymmetry"] == pytest.approx(hand, rel=0.05)
    assert figures["settling_residual"] == pytest.approx(figures["share_asymmetry"], abs=1e-12)


def test_an_input_gain_error_costs_its_hand_figure():
    # phiT's gain 6e-4 high against the terms moves the decode by d (x - 3/2), 9e-4 at either end of the
    # domain, 0.077 of the limit. The estimator does not see it. The floor's worst error lies at x = 0.062,
    # where the line gives 1.438 d, and the remainder moves the worst by a few 1e-3 of the limit, so the
    # share must lie between 15 % below the hand figure and 5 % above it.
    amplitude = 6e-4
    figures = settling_figures(*input_gain(amplitude))
    assert figures["input_gain_error"] == pytest.approx(amplitude, rel=1e-9)
    assert figures["input_offset_error"] == pytest.approx(0.0, abs=1e-12)
    hand = 1.5 * amplitude / LIMIT
    assert hand == pytest.approx(0.0768, abs=1e-4)
    assert 0.85 * hand < figures["share_input_gain"] < 1.05 * hand
    assert figures["settling_residual"] == pytest.approx(figures["share_input_gain"], abs=1e-12)


def test_the_input_line_is_taken_against_the_terms():
    # fast scales the terms and phiT by 0.98, and phiT has 1e-3 more gain and 2e-3 of offset on top
    transfers, samples = made_up(lambda start, bit, slow: 0.98 * slow,
                                 lambda x, slow: 0.98 * ((1 + 1e-3) * slow + 2e-3))
    figures, _ = fit_figures(transfers, samples)
    assert figures["input_gain_fast"] == pytest.approx(0.98 * 1.001, rel=1e-12)
    assert figures["input_gain_error"] == pytest.approx(1e-3, rel=1e-9)
    assert figures["input_offset_error"] == pytest.approx(2e-3, rel=1e-9)
    assert figures["asymmetry"] == pytest.approx(0.0, abs=1e-12)


def test_an_error_quadratic_in_the_step_is_found_in_the_residual():
    amplitude = 1e-4
    transfers, samples = made_up(lambda start, bit, slow: slow + amplitude * (slow - start) ** 2)
    figures, residuals = fit_figures(transfers, samples)
    left = affine_residual(transfers, np.array([amplitude * (item.slow - item.start) ** 2 for item in transfers]))
    assert figures["residual_max"] == pytest.approx(np.abs(left).max(), rel=1e-9)
    # the largest step, 3 units, errs by 9e-4, and the fit takes most of it
    assert 1e-4 < figures["residual_max"] < 9e-4
    starts, values = residuals[0]
    assert list(starts) == sorted(item.start for item in transfers if item.bit == 0)
    assert values == pytest.approx([value for item, value in zip(transfers, left) if item.bit == 0], abs=1e-15)


# Amplitudes on either side of the row, found by bisection on settling_residual with each part alone
# (0.048 and 0.055 for the residual, 0.049 and 0.052 for the asymmetry, 0.047 and 0.054 for the input gain).
# The price moves in steps of a few 1e-3 as the grid's worst point jumps, so each pair lies a few % apart.
@pytest.mark.parametrize("make, inside, past, part", [
    (pure_residual, 3.03e-4, 3.13e-4, "share_residual"),
    (asymmetric, 2.97e-3, 3.16e-3, "share_asymmetry"),
    (input_gain, 4.10e-4, 4.22e-4, "share_input_gain"),
], ids=["residual", "asymmetry", "input-gain"])
def test_each_part_just_inside_and_just_past_the_row(make, inside, past, part):
    below = settling_figures(*make(inside))
    above = settling_figures(*make(past))
    assert below["settling_residual"] < ROW < above["settling_residual"]
    assert below["settling_residual"] == pytest.approx(below[part], abs=1e-12)
    assert above["settling_residual"] == pytest.approx(above[part], abs=1e-12)


def test_settled_run_without_parts_is_the_budget_converter():
    inputs = np.random.default_rng(4).uniform(0.0, 3.0, 500)
    run = settled_run()
    for theta in (1.2, 1.5, 1.8):
        expected = budget_converter().convert(inputs, theta, 13, allowed=(1.0, 2.0))
        assert (run(inputs, theta, 13) == expected).all()


# refusals

def test_five_start_states_are_the_least():
    fit_figures(*made_up(starts=(-1.499213, -0.9, -0.2, 0.2, 1.499213)))
    with pytest.raises(SettlingError, match="4 distinct start states, fewer than 5"):
        fit_figures(*made_up(starts=(-1.499213, -0.2, 0.2, 1.499213)))


def test_two_transfers_of_one_bit_from_one_state_are_refused():
    # starts of one bit within 1e-3 of each other are one state, run twice
    fit_figures(*made_up(starts=(-1.499213, -0.9, -0.8989, 0.2, 1.499213)))
    with pytest.raises(SettlingError, match="two transfers with b = 0 from one start state"):
        fit_figures(*made_up(starts=(-1.499213, -0.9, -0.8991, 0.2, 1.499213)))
    transfers, samples = made_up()
    with pytest.raises(SettlingError, match="two transfers with b = 1 from one start state"):
        fit_figures(transfers + [transfers[-1]], samples)


@pytest.mark.parametrize("bit", [0, 1])
def test_transfers_of_one_bit_only_are_refused(bit):
    transfers, samples = made_up()
    with pytest.raises(SettlingError, match=f"no transfer with b = {1 - bit}"):
        fit_figures([item for item in transfers if item.bit == bit], samples)


@pytest.mark.parametrize("end", [-1, 1])
def test_a_missing_largest_step_is_refused(end):
    inside = tuple(end * (1.5 - 0.0499) if abs(start) > 1 and start * end > 0 else start for start in STARTS)
    past = tuple(end * (1.5 - 0.0501) if abs(start) > 1 and start * end > 0 else start for start in STARTS)
    fit_figures(*made_up(starts=inside))
    with pytest.raises(SettlingError, match=f"no largest step, a transfer with b = {(end + 1) // 2}"):
        fit_figures(*made_up(starts=past))


def test_three_phit_inputs_are_the_least():
    fit_figures(*made_up(inputs=(0.0, 1.5, 1.5011)))
    for inputs in ((0.0, 3.0), ()):
        with pytest.raises(SettlingError, match=f"phiT at {len(inputs)} inputs, fewer than 3"):
            fit_figures(*made_up(inputs=inputs))
    with pytest.raises(SettlingError, match="phiT twice at one input"):
        fit_figures(*made_up(inputs=(0.0, 1.5, 1.5009, 3.0)))


@pytest.mark.parametrize("where", ["transfer", "sample"])
def test_non_finite_values_are_refused(where):
    transfers, samples = made_up()
    if where == "transfer":
        transfers[2] = Transfer(transfers[2].start, transfers[2].bit, float("nan"), transfers[2].slow)
    else:
        samples[1] = Sample(samples[1].x, samples[1].fast, float("inf"))
    with pytest.raises(SettlingError, match="not finite"):
        fit_figures(transfers, samples)


def test_a_rank_deficient_fit_is_refused():
    # one start state for each bit fixes t1 - t0 against B, not each of them
    transfers = [Transfer(start, bit, 0.0, 0.0) for start, bit in ((-1.5, 0), (-1.5, 0), (1.5, 1), (1.5, 1))]
    with pytest.raises(SettlingError, match="fix only 2 of B, t1 and t0"):
        fit_map(transfers)


def test_a_map_outside_the_radix_range_or_with_crossed_terms_is_refused():
    fit_figures(*made_up(radix=1.999))
    with pytest.raises(SettlingError, match="B = 2.00100, outside"):
        fit_figures(*made_up(radix=2.001))
    fit_figures(*made_up(scale=1e-3))
    with pytest.raises(SettlingError, match="not above t0"):
        fit_figures(*made_up(scale=-1e-3))


# the logs and the command

def write(folder, corner, transfers, samples, extra=()):
    """An ota_settling log with the data lines as the bench prints them."""
    lines = ([f"transfer: u0 {item.start:.7f} b {item.bit} fast {item.fast:.7f} slow {item.slow:.7f}"
              for item in transfers]
             + [f"phiT: x {item.x:g} fast {item.fast:.7f} slow {item.slow:.7f}" for item in samples])
    path = folder / "ota_settling" / corner / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines + list(extra) + ["settling_error = 6.9722e-03"]) + "\n")
    return path


def test_lines_read_back_as_printed(tmp_path):
    transfers, samples = made_up(lambda start, bit, slow: 0.99 * slow)
    path = write(tmp_path, "tt", transfers, samples, ["settling_residual = 1.2500000000e-02"])
    read = read_log(path)
    assert [(item.start, item.bit) for item in read[0]] == [(item.start, item.bit) for item in transfers]
    first = read[0][0]
    assert (first.start, first.bit) == (-1.499213, 0)
    assert (first.fast, first.slow) == pytest.approx((0.99 * transfers[0].slow, transfers[0].slow), abs=5e-8)
    assert read[1][0] == Sample(0.0, -1.5, -1.5)
    assert read[2] == 0.0125
    assert read_log(write(tmp_path, "ff_hot", transfers, samples))[2] is None


@pytest.mark.parametrize("line, message", [
    ("transfer: u0 -1.49921.30 b 0 fast 1.4688740 slow 1.4896700", "unparsed line"),
    ("transfer: u0 -1.4992130 b 2 fast 1.4688740 slow 1.4896700", "unparsed line"),
    ("transfer: u0 -1.4992130 b 0 fast 1.4688740", "unparsed line"),
    ("phiT: x 0 fast nan slow -1.4992130", "unparsed line"),
    ("settling_residual = 1.2e-02\nsettling_residual = 1.2e-02", "a second settling_residual"),
], ids=["garbled", "bit", "no-slow", "nan", "figure-twice"])
def test_a_garbled_log_fails(tmp_path, line, message):
    transfers, samples = made_up()
    path = write(tmp_path, "tt", transfers, samples, [line])
    with pytest.raises(SettlingError, match=message):
        read_log(path)


def test_the_command_fails_on_a_missing_log_or_corner(tmp_path, capsys):
    assert settling.main(["settling.py", str(tmp_path)]) == 1
    assert "tt/command.log is missing" in capsys.readouterr().err
    for corner in ("tt", "ss_cold"):
        write(tmp_path, corner, *made_up())
    assert settling.main(["settling.py", str(tmp_path)]) == 1
    assert "ff_hot/command.log is missing" in capsys.readouterr().err


def test_the_command_fails_on_a_log_of_the_two_step_bench(tmp_path, capsys):
    for corner in CORNERS:
        path = tmp_path / "ota_settling" / corner / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text("settling_error = 6.9722e-03\nsettling_error_small = -6.4995e-03\n")
    assert settling.main(["settling.py", str(tmp_path)]) == 1
    assert "tt/command.log: no transfer lines" in capsys.readouterr().err


def test_the_command_fails_on_a_garbled_or_refused_log(tmp_path, capsys):
    for corner in CORNERS:
        write(tmp_path, corner, *made_up())
    write(tmp_path, "ss_cold", *made_up(), ["phiT: x 1e999 fast -1.5 slow -1.5"])
    assert settling.main(["settling.py", str(tmp_path)]) == 1
    assert "ss_cold/command.log: a value of Sample(x=inf" in capsys.readouterr().err
    write(tmp_path, "ss_cold", *made_up(inputs=(0.0, 3.0)))
    assert settling.main(["settling.py", str(tmp_path)]) == 1
    assert "ss_cold/command.log: phiT at 2 inputs" in capsys.readouterr().err


@pytest.mark.parametrize("first, second", [(4e-3, 2e-3), (2e-3, 4e-3)])
def test_the_worst_corner_either_way(tmp_path, capsys, first, second):
    write(tmp_path, "tt", *asymmetric(first))
    write(tmp_path, "ss_cold", *made_up(lambda start, bit, slow: 0.99 * slow, lambda x, slow: 0.99 * slow))
    write(tmp_path, "ff_hot", *asymmetric(second))
    assert settling.main(["settling.py", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    expected = "tt" if first > second else "ff_hot"
    assert f"worst corner {expected}: settling_residual" in output
    assert "negative" not in output

    figures = {"tt": {"settling_residual": first}, "ff_hot": {"settling_residual": second}}
    assert worst_corner(figures) == expected
    assert worst_corner(dict(reversed(figures.items()))) == expected


def test_the_command_reproduces_what_the_bench_printed(tmp_path, capsys):
    # the bench prices its data lines as printed, and main must find the same figure to 1e-6
    transfers, samples, _ = read_log(write(tmp_path, "tt", *asymmetric(4e-3)))
    value = settling_figures(transfers, samples)["settling_residual"]
    write(tmp_path, "tt", transfers, samples, [f"settling_residual = {value:.10e}"])
    write(tmp_path, "ss_cold", transfers, samples, [f"settling_residual = {value * (1 + 0.5e-6)!r}"])
    write(tmp_path, "ff_hot", transfers, samples, [f"settling_residual = {value * (1 + 2e-6)!r}"])
    assert settling.main(["settling.py", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "ff_hot/command.log: the bench printed settling_residual" in error
    assert "tt/" not in error and "ss_cold" not in error


def test_a_negative_price_is_reported(tmp_path, capsys, monkeypatch):
    for corner in CORNERS:
        write(tmp_path, corner, *made_up())
    monkeypatch.setattr(settling, "prices", lambda figures, residuals: {
        "share_residual": 0.0, "share_asymmetry": -1e-3, "share_input_gain": 0.0})
    assert settling.main(["settling.py", str(tmp_path)]) == 0
    assert "tt: share_asymmetry is negative (-1.00e-03)" in capsys.readouterr().out
