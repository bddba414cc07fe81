"""The sample's error line: reading it from sample_common_mode's output, and its share."""

import pytest

from studies.budget import sample_step
from studies.budget.sample_step import StepError, read_line, shares

OUTPUT = """\
error of x(0), Cs of P sampling AIN and Cs of N at VCM (the table)
  x = 0    +4.105e-04
  x = 3    -7.486e-04
straight line: error = +4.105e-04 -3.864e-04 x, rms residual 3.2e-08, zero at x = 1.062
both halves' Cs sampling VCM (x = 1/2, nothing moves on phiT): error of x(0) +2.400e-08
"""


def test_line_read(tmp_path):
    path = tmp_path / "sample_common_mode.txt"
    path.write_text(OUTPUT)
    assert read_line(path) == pytest.approx((4.105e-4, -3.864e-4))
    path.write_text("straight line: error = -1e-4 +2.5e-05 x\n")
    assert read_line(path) == pytest.approx((-1e-4, 2.5e-5))


@pytest.mark.parametrize("text, message", [
    (OUTPUT.replace("-3.864e-04 x", "-3.864e-0x4 x"), ":4: unparsed line"),
    (OUTPUT.replace("+4.105e-04 -3.864e-04 x", "+4.105e-04 x"), ":4: unparsed line"),
    (OUTPUT.replace("straight line", "straight fit"), "0 straight-line fits, not one"),
    (OUTPUT + OUTPUT.splitlines()[3] + "\n", "2 straight-line fits, not one"),
], ids=["garbled", "no-slope", "none", "two"])
def test_broken_output_fails(tmp_path, text, message):
    path = tmp_path / "sample_common_mode.txt"
    path.write_text(text)
    with pytest.raises(StepError, match=message):
        read_line(path)


def test_missing_output_fails(tmp_path, capsys):
    with pytest.raises(StepError, match="missing"):
        read_line(tmp_path / "none.txt")
    assert sample_step.main(["sample_step.py", "--from", str(tmp_path / "none.txt")]) == 1
    assert "missing" in capsys.readouterr().err
    assert sample_step.main(["sample_step.py", "--line", "1e-4"]) == 1
    assert "--line needs OFFSET and SLOPE" in capsys.readouterr().err


def test_no_line_costs_nothing_and_a_line_costs_more_at_twice_its_size():
    zero = shares([(0.0, 0.0)])
    assert [row[1] for row in zero] == [0.0, 0.0]
    small = shares([(2e-4, -2e-4), (-2e-4, 2e-4)])
    large = shares([(8e-4, -8e-4), (-8e-4, 8e-4)])
    assert all(0 < little < big for (_, little, *_), (_, big, *_) in zip(small, large))
