"""Hand check of the extracted Ci and Ck against unit counts."""

import subprocess
import sys
from pathlib import Path

import pytest

from sugarcells.checks import hand_capacitance

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PARAMS = ROOT / "cells" / "cap_array.toml"


def run(log, params=PARAMS):
    return hand_capacitance.main(["hand_capacitance", str(log), str(params)])


def worst_line(output):
    return next(line for line in output.splitlines() if line.startswith("worst group:"))


def test_hand_figures_of_cap_array():
    hand = hand_capacitance.hand_figures(PARAMS)
    assert hand["ci"] == pytest.approx(3 * 2.0 * 6.15 * 6.15)
    assert hand["ck"] == pytest.approx(8 * 2.0 * 6.15 * 6.15)


def test_real_figures_pass(capsys):
    assert run(CASES / "figures_real.txt") == 0
    output = capsys.readouterr().out
    groups = [line.split()[0] for line in output.splitlines()[1:3]]
    assert groups == ["ci", "ck"]
    assert output.rstrip().endswith("pass")


# ratios at and around the limits, both groups alike
@pytest.mark.parametrize("name, status", [
    ("figures_ratio_0999", 1),
    ("figures_ratio_1000", 0),
    ("figures_ratio_1099", 0),
    ("figures_ratio_1101", 1),
    ("figures_double", 1),
])
def test_limits(capsys, name, status):
    assert run(CASES / f"{name}.txt") == status
    assert capsys.readouterr().out.rstrip().endswith("pass" if status == 0 else "fail")


@pytest.mark.parametrize("name, worst", [
    ("figures_ci_bad", "ci"),
    ("figures_ck_bad", "ck"),
])
def test_worst_group_is_named(capsys, name, worst):
    assert run(CASES / f"{name}.txt") == 1
    output = capsys.readouterr().out
    assert worst_line(output).startswith(f"worst group: {worst} ")
    out_of_limits = [line.split()[0] for line in output.splitlines() if line.endswith("out of limits")]
    assert out_of_limits == [worst]


def test_repeated_line_with_same_value_passes():
    assert run(CASES / "figures_repeated.txt") == 0


# logs that give no usable figure
@pytest.mark.parametrize("name, message", [
    ("figures_missing_ck", 'no line "ck_ff = NUMBER"'),
    ("figures_garbled", "ck_ff: cannot parse '6.32688e+'"),
    ("figures_negative", "ci_ff: value -237.268 is negative"),
    ("figures_zero", "ci_ff: value 0 is zero"),
    ("figures_nan", "ck_ff: value nan is not finite"),
    ("figures_conflict", "ck_ff: printed twice with different values"),
])
def test_bad_log_fails(capsys, name, message):
    log = CASES / f"{name}.txt"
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
    assert run(CASES / "figures_real.txt", params) == 1
    assert f"{params}: -: file not found" in capsys.readouterr().err


# the command as make runs it
@pytest.mark.parametrize("name, status", [
    ("figures_real", 0),
    ("figures_double", 1),
])
def test_command(name, status):
    result = subprocess.run(
        [sys.executable, "-m", "sugarcells.checks.hand_capacitance",
         str(CASES / f"{name}.txt"), str(PARAMS)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == status, result.stderr
    assert "worst group:" in result.stdout
