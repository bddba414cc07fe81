"""Hand check of the extracted Ci and Ck against unit counts."""

import subprocess
import sys
from pathlib import Path

import pytest

from sugarcells.checks import hand_capacitance

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "cells" / "cap_array.toml"

# hand figures of cap_array, one 6 by 6 um unit being 2.0 * 6.15 * 6.15 fF
UNIT = 2.0 * 6.15 * 6.15
HAND = {"ci": 3 * UNIT, "ck": 8 * UNIT}

# about what extraction gives, wiring adding 4.5 %
TYPICAL = 1.045


def run(log, params=PARAMS):
    return hand_capacitance.main(["hand_capacitance", str(log), str(params)])


def write_log(tmp_path, lines):
    """Write a run log of (name, value) lines, between two lines the reader skips."""
    text = "No. of Data Rows : 1\n"
    text += "".join(f"{name} = {value}\n" for name, value in lines)
    text += "beta = 1.667\n"
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


def ratios(ci, ck):
    """Lines printing Ci and Ck at the given ratios to the hand figures."""
    return [("ci_ff", ci * HAND["ci"]), ("ck_ff", ck * HAND["ck"])]


def worst_line(output):
    return next(line for line in output.splitlines() if line.startswith("worst group:"))


def test_hand_figures_of_cap_array():
    hand = hand_capacitance.hand_figures(PARAMS)
    assert hand["ci"] == pytest.approx(3 * 2.0 * 6.15 * 6.15)
    assert hand["ck"] == pytest.approx(8 * 2.0 * 6.15 * 6.15)


def test_typical_figures_pass(capsys, tmp_path):
    others = [("cf0_ff", TYPICAL * 6 * UNIT), ("cf1_ff", TYPICAL * 9 * UNIT), ("cs_ff", TYPICAL * 3 * UNIT)]
    assert run(write_log(tmp_path, ratios(TYPICAL, TYPICAL) + others)) == 0
    output = capsys.readouterr().out
    groups = [line.split()[0] for line in output.splitlines()[1:3]]
    assert groups == ["ci", "ck"]
    assert output.rstrip().endswith("pass")


# ratios on, around and far past the limits, both groups alike
@pytest.mark.parametrize("ratio, status", [
    (0.999, 1),
    (1.0, 0),
    (1.001, 0),
    (1.099, 0),
    (1.10, 0),
    (1.101, 1),
    (2 * TYPICAL, 1),
])
def test_limits(capsys, tmp_path, ratio, status):
    assert run(write_log(tmp_path, ratios(ratio, ratio))) == status
    assert capsys.readouterr().out.rstrip().endswith("pass" if status == 0 else "fail")


@pytest.mark.parametrize("ci, ck, worst, failing", [
    (2 * TYPICAL, TYPICAL, "ci", ["ci"]),
    (TYPICAL, 0.915, "ck", ["ck"]),
    (1.20, 0.95, "ci", ["ci", "ck"]),
    (1.12, 0.90, "ck", ["ci", "ck"]),
])
def test_worst_group_is_named(capsys, tmp_path, ci, ck, worst, failing):
    assert run(write_log(tmp_path, ratios(ci, ck))) == 1
    output = capsys.readouterr().out
    assert worst_line(output).startswith(f"worst group: {worst} ")
    out_of_limits = [line.split()[0] for line in output.splitlines() if line.endswith("out of limits")]
    assert out_of_limits == failing


def test_repeated_line_with_same_value_passes(tmp_path):
    lines = ratios(TYPICAL, TYPICAL)
    assert run(write_log(tmp_path, lines + lines[1:])) == 0


# logs that give no usable figure
@pytest.mark.parametrize("lines, message", [
    ([("ci_ff", "237.1")],
     'no line "ck_ff = NUMBER"'),
    ([("ci_ff", "237.1"), ("ck_ff", "6.323e+")],
     "ck_ff: cannot parse '6.323e+'"),
    ([("ci_ff", "-237.1"), ("ck_ff", "632.3")],
     "ci_ff: value -237.1 is negative"),
    ([("ci_ff", "0"), ("ck_ff", "632.3")],
     "ci_ff: value 0 is zero"),
    ([("ci_ff", "237.1"), ("ck_ff", "nan")],
     "ck_ff: value nan is not finite"),
    ([("ci_ff", "237.1"), ("ck_ff", "632.3"), ("ck_ff", "553.6")],
     "ck_ff: printed twice with different values"),
])
def test_bad_log_fails(capsys, tmp_path, lines, message):
    log = write_log(tmp_path, lines)
    assert run(log) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert str(log) in captured.err
    assert message in captured.err


def test_missing_log_fails(capsys, tmp_path):
    log = tmp_path / "run.log"
    assert run(log) == 1
    assert f"{log}: file not found" in capsys.readouterr().err


def test_missing_params_fails(capsys, tmp_path):
    params = tmp_path / "cap_array.toml"
    assert run(write_log(tmp_path, ratios(TYPICAL, TYPICAL)), params) == 1
    assert f"{params}: -: file not found" in capsys.readouterr().err


# the command as make runs it
@pytest.mark.parametrize("ratio, status", [
    (TYPICAL, 0),
    (2 * TYPICAL, 1),
])
def test_command(tmp_path, ratio, status):
    log = write_log(tmp_path, ratios(ratio, ratio))
    result = subprocess.run(
        [sys.executable, "-m", "sugarcells.checks.hand_capacitance", str(log), str(PARAMS)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == status, result.stderr
    assert "worst group:" in result.stdout
