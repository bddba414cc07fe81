"""The input_mismatch check on small written logs, and the budget's line for its row."""

import math
import shutil
from pathlib import Path

import pytest

from studies.budget.design import INPUT_POINTS, input_error_line, input_error_spread, unit_mismatch
from sugarcells.checks import input_mismatch

CASES = Path(__file__).resolve().parent / "cases"

# what the written bench logs hold beyond the model's change, at x = 0, 3/2 and 3
WRITTEN = {"0": 1.2e-5, "1.5": -0.8e-5, "3": 2.5e-5}


def layout(folder, samples=(1,)):
    """A SPECDIR laid out as signoff leaves it, from the written logs, the same logs at every sample."""
    copies = {"array_map/tt/command.log": "input_mismatch_array_map.txt",
              "cap_weights/tt/run.log": "input_mismatch_weights_tt.txt"}
    for sample in samples:
        copies[f"cap_weights/tt_sample_{sample}/run.log"] = "input_mismatch_weights_sample.txt"
        for x in input_mismatch.INPUTS:
            copies[f"array_input/tt_x_{x}_sample_{sample}/command.log"] = f"input_mismatch_sample_x_{x}.txt"
    for target, source in copies.items():
        (folder / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, folder / target)
    return folder


def run(folder, *options):
    return input_mismatch.main(["input_mismatch", str(folder), *options])


def set_error(folder, x, value, sample=1):
    path = folder / f"array_input/tt_x_{x}_sample_{sample}/command.log"
    path.write_text(f"input {x}: x(0) is {float(x) + value:.9f}\ninput_error = {value!r}\n")


def shifted(folder, x, difference, sample=1):
    """Rewrite one bench log so that bench less model is exactly difference at x."""
    _, model = input_mismatch.read_sample(folder, sample)
    nominal = input_mismatch.read_nominal_errors(folder / input_mismatch.NOMINAL_LOG)
    set_error(folder, x, nominal[x] + model[x] + difference, sample)


def worst_line(output):
    return next(line for line in output.splitlines() if line.startswith("worst:"))


def test_written_logs_pass_with_their_differences(tmp_path, capsys):
    folder = layout(tmp_path)
    bench, model = input_mismatch.read_sample(folder, 1)
    for x, extra in WRITTEN.items():
        assert bench[x] - model[x] == pytest.approx(extra, abs=2e-9)
    # Cs_P 0.25 % high against Cf0 and Cf1 moves x(0) by about 1e-3 (x - 1/2) times 2.5, and the rest
    assert model["3"] == pytest.approx(5.34e-3, abs=0.01e-3)
    assert run(folder) == 0
    output = capsys.readouterr().out
    assert output.rstrip().endswith("pass")
    assert worst_line(output).startswith("worst: sample 1 at x = 3, +2.500e-05")


def test_model_of_twice_the_change_fails(tmp_path, capsys, monkeypatch):
    folder = layout(tmp_path)
    single = input_mismatch.model_errors

    def doubled(weights, inputs=input_mismatch.INPUTS):
        return {x: 2 * value for x, value in single(weights, inputs).items()}

    monkeypatch.setattr(input_mismatch, "model_errors", doubled)
    assert run(folder) == 1
    output = capsys.readouterr().out
    assert output.rstrip().endswith("fail")
    assert output.count("out of tolerance") == 3


def test_bench_of_twice_the_change_fails(tmp_path, capsys):
    folder = layout(tmp_path)
    bench, _ = input_mismatch.read_sample(folder, 1)
    nominal = input_mismatch.read_nominal_errors(folder / input_mismatch.NOMINAL_LOG)
    for x in input_mismatch.INPUTS:
        set_error(folder, x, nominal[x] + 2 * bench[x])
    assert run(folder) == 1
    assert capsys.readouterr().out.rstrip().endswith("fail")


def test_weights_of_the_halves_swapped_fail(tmp_path, capsys):
    folder = layout(tmp_path)
    path = folder / "cap_weights/tt_sample_1/run.log"
    text = path.read_text().replace("_p_", "_swap_").replace("_n_", "_p_").replace("_swap_", "_n_")
    path.write_text(text)
    assert run(folder) == 1
    output = capsys.readouterr().out
    assert output.rstrip().endswith("fail")
    # the swap moves only Cs's part, (x - 1/2) Cs_P against Cs_N, so x = 3 is the worst
    assert worst_line(output).startswith("worst: sample 1 at x = 3")


@pytest.mark.parametrize("factor, passed", [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)])
def test_difference_just_inside_and_past_the_tolerance(tmp_path, capsys, factor, passed):
    folder = layout(tmp_path)
    shifted(folder, "1.5", factor * input_mismatch.TOLERANCE)
    assert run(folder) == (0 if passed else 1)
    output = capsys.readouterr().out
    assert worst_line(output).startswith("worst: sample 1 at x = 1.5")
    assert ("out of tolerance" in output) != passed


@pytest.mark.parametrize("worst, other", [("0", "3"), ("3", "0")])
def test_worst_input_is_found_either_way(tmp_path, capsys, worst, other):
    folder = layout(tmp_path)
    shifted(folder, worst, -6e-5)
    shifted(folder, other, 4e-5)
    assert run(folder) == 0
    assert worst_line(capsys.readouterr().out) == f"worst: sample 1 at x = {worst}, -6.000e-05, tolerance 1.0e-04"


@pytest.mark.parametrize("bad", [1, 2])
def test_every_sample_asked_for_is_judged(tmp_path, capsys, bad):
    folder = layout(tmp_path, samples=(1, 2))
    shifted(folder, "0", 2e-4, sample=bad)
    assert run(folder, "--samples", "2") == 1
    output = capsys.readouterr().out
    assert worst_line(output).startswith(f"worst: sample {bad} at x = 0")
    assert run(folder, "--samples", "1") == (1 if bad == 1 else 0)


def test_samples_below_one_are_refused(tmp_path, capsys):
    assert run(layout(tmp_path), "--samples", "0") == 2
    assert "below 1" in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["array_map/tt/command.log", "cap_weights/tt/run.log",
                                     "cap_weights/tt_sample_1/run.log", "array_input/tt_x_1.5_sample_1/command.log"])
def test_missing_log_fails(tmp_path, capsys, missing):
    folder = layout(tmp_path)
    (folder / missing).unlink()
    assert run(folder) == 1
    assert "file not found" in capsys.readouterr().err


def test_sample_missing_from_the_folder_fails(tmp_path, capsys):
    assert run(layout(tmp_path), "--samples", "2") == 1
    assert "tt_sample_2/run.log: file not found" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [
    ("input 3: x(0) is 3.0046\n", "no line \"input_error = NUMBER\""),
    ("input_error = 4.6e-3\n", "no line \"input 3: x(0) is NUMBER\""),
    ("input 1.5: x(0) is 1.5046\ninput_error = 4.6e-3\n", "the log is of input 1.5, not 3"),
    ("input 3: x(0) is 3.0046\ninput_error = 4.6e-3 units\n", "cannot parse"),
    ("input 3: x(0) is 3.0046\ninput_error = nan\n", "not finite"),
    ("input 3: x(0) is 3.0046\ninput_error = 4.6e-3\ninput_error = 4.6e-3\n", "printed twice"),
    ("input three: x(0) is 3.0046\ninput_error = 4.6e-3\n", "cannot parse"),
    ("input 3: x(0) is 3.00.46\ninput_error = 4.6e-3\n", "x(0): cannot parse"),
    ("", "no line"),
])
def test_garbled_bench_log_fails(tmp_path, capsys, text, message):
    folder = layout(tmp_path)
    (folder / "array_input/tt_x_3_sample_1/command.log").write_text(text)
    assert run(folder) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    ("input 1.5: x(0) is 1.499831, error -1.691e-04,", "input 1.6: x(0) is 1.599831, error -1.691e-04,",
     "no line \"input 1.5:"),
    ("error -1.691e-04,", "error -1.691e-04 units,", "cannot parse"),
    ("error -1.691e-04,", "eror -1.691e-04,", "no error of x(0)"),
    ("x(0) is 1.499831,", "x(0) is one,", "x(0): cannot parse"),
    ("input 0.4:", "input 0:", "input 0 printed twice"),
])
def test_garbled_nominal_log_fails(tmp_path, capsys, old, new, message):
    folder = layout(tmp_path)
    path = folder / "array_map/tt/command.log"
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    assert run(folder) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("log", ["cap_weights/tt/run.log", "cap_weights/tt_sample_1/run.log"])
@pytest.mark.parametrize("old, new, message", [
    ("cs_n_ff = ", "cs_n_farads = ", "no line \"cs_n_ff = NUMBER\""),
    ("ci_p_ff = ", "ci_p_ff = -", "negative"),
    ("cf1_n_ff = ", "cf1_n_ff = x", "cannot parse"),
])
def test_garbled_weights_fail(tmp_path, capsys, log, old, new, message):
    folder = layout(tmp_path)
    path = folder / log
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new, 1))
    assert run(folder) == 1
    assert message in capsys.readouterr().err


def test_weights_that_the_model_refuses_fail(tmp_path, capsys):
    folder = layout(tmp_path)
    path = folder / "cap_weights/tt_sample_1/run.log"
    lines = [line if not line.startswith("ck_p_ff =") else "ck_p_ff = 3000" for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    assert run(folder) == 1
    assert "the model refuses the weights" in capsys.readouterr().err


# the budget's line for the array_input_mismatch row

def test_spread_in_the_middle_by_hand():
    # At x = 3/2 both halves deliver the same charge on phiA, 1/2 of Ci Vr each: in P, Cf0 (VCM to
    # VREFN) +1, Cf1 (VREFN to VCM) -3/2 and Cs (AIN to VCM) +1, in N, Cf0 -1 and Cf1 +3/2, while Ck
    # (VCM in phiC and phiA) and Cs of N deliver nothing. With the summing nodes' common mode free,
    #     u(0) = 2 (A_N Q_P - A_P Q_N) / (A_N Ci_P + A_P Ci_N),
    # where A is all that a summing node holds, 29/3 Ci. At u = 0 a group dC (in Ci) moves u(0) by
    # its own charge change, +-1/2 for Cf0 and Cf1 and 1 for Cs of P (x - 1/2 = 1), and by -dC/(2A)
    # in P or +dC/(2A) in N through the common mode, the one way in which Ci, Ck and Cs of N enter.
    # A group of n units is n/3 Ci with a sigma of sqrt(n)/3 unit sigmas.
    common = 1 / (2 * 29 / 3)
    weights = {  # (units, change of u(0) per Ci)
        "ci_p": (3, -common), "ck_p": (8, -common), "cf0_p": (6, 1 / 2 - common),
        "cf1_p": (9, -1 / 2 - common), "cs_p": (3, 1 - common),
        "ci_n": (3, common), "ck_n": (8, common), "cf0_n": (6, 1 / 2 + common),
        "cf1_n": (9, -1 / 2 + common), "cs_n": (3, common),
    }
    sigma = unit_mismatch() * math.sqrt(sum(units * change ** 2 for units, change in weights.values()) / 9)
    assert INPUT_POINTS == (0.0, 1.5, 3.0)
    assert input_error_spread()[1] == pytest.approx(3 * sigma, rel=1e-4)
    assert 3 * sigma == pytest.approx(1.855e-3, abs=0.001e-3)


def test_spreads_at_the_ends():
    assert input_error_spread() == pytest.approx((1.963e-3, 1.855e-3, 3.087e-3), abs=0.001e-3)


@pytest.mark.parametrize("spreads", [(1e-3, 2e-3, 1.5e-3), (2e-3, 1e-3, 1.5e-3), (1.5e-3, 1e-3, 2e-3)])
def test_line_takes_the_largest_spread(spreads):
    assert input_error_line(spreads=spreads, line=(0.0, 0.0)) == pytest.approx(2e-3 * (1 + 3 / math.sqrt(58)))


@pytest.mark.parametrize("line, systematic", [((1e-4, -1e-4), 2e-4), ((-5e-4, 1e-4), 5e-4)])
def test_line_adds_the_largest_systematic_error(line, systematic):
    # the first is largest at x = 3, the second at x = 0
    assert input_error_line(spreads=(1e-3,), samples=30, line=line) == \
        pytest.approx(1e-3 * (1 + 3 / math.sqrt(58)) + systematic)


def test_line_of_the_row():
    # 3.087e-3 (1 + 3/sqrt(58)) + |4.60e-4 - 3 x 4.26e-4|
    assert input_error_line() == pytest.approx(5.121e-3, abs=0.001e-3)
    assert input_error_line(samples=300) < input_error_line()


def test_line_needs_two_samples():
    assert input_error_line(spreads=(1e-3,), samples=2, line=(0.0, 0.0)) == pytest.approx(1e-3 * (1 + 3 / math.sqrt(2)))
    with pytest.raises(ValueError, match="at least 2 samples"):
        input_error_line(spreads=(1e-3,), samples=1)
