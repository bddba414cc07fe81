"""The settling-spread share of the error budget on small written logs and the model."""

import numpy as np
import pytest

from studies.budget import settling_spread
from studies.budget.design import budget_converter

LOG = """\
x(0) = 0: x(0) -1.499213, x(1) 1.468874 at 10 MHz; x(0) -1.499213, x(1) 1.489670 slow
settling_error = 6.9722e-03
settling_error_signed = -6.9722e-03
settling_error_small = -6.4995e-03
settling_spread = 4.7268e-04
"""


def write(tmp_path, text, corner="tt"):
    path = tmp_path / "ota_settling" / corner / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_errors_read(tmp_path):
    assert settling_spread.read_errors(write(tmp_path, LOG)) == (-6.9722e-03, -6.4995e-03)


@pytest.mark.parametrize("text, message", [
    (LOG.replace("settling_error_small = -6.4995e-03\n", ""), "no settling_error_small"),
    (LOG.replace("-6.4995e-03", "-6.49.95e-03"), "unparsed"),
    (LOG + "settling_error_signed = -1e-3\n", "a second settling_error_signed"),
    ("", "no settling_error_signed"),
])
def test_broken_log_fails(tmp_path, text, message):
    with pytest.raises(settling_spread.SpreadError, match=message):
        settling_spread.read_errors(write(tmp_path, text))


def test_missing_log_and_corner_fail(tmp_path, capsys):
    with pytest.raises(settling_spread.SpreadError, match="missing"):
        settling_spread.read_errors(tmp_path / "none.log")
    write(tmp_path, LOG, "tt")
    write(tmp_path, LOG, "ss_cold")
    assert settling_spread.main(["settling_spread.py", str(tmp_path)]) == 1
    assert "ff_hot" in capsys.readouterr().err


def test_settled_run_without_error_is_the_budget_converter():
    inputs = np.random.default_rng(4).uniform(0.0, 3.0, 200)
    run = settling_spread.settled_run(0.0, 0.0)
    for theta in (1.2, 1.5, 1.8):
        expected = budget_converter().convert(inputs, theta, 13, allowed=(1.0, 2.0))
        assert (run(inputs, theta, 13) == expected).all()


def test_one_error_for_every_step_costs_nothing_and_a_wider_spread_costs_more():
    assert settling_spread.share(-7e-3, -7e-3)[0] == pytest.approx(0.0, abs=1e-12)
    narrow = settling_spread.share(-7e-3, -6.8e-3)[0]
    wide = settling_spread.share(-7e-3, -5.5e-3)[0]
    assert 0 < narrow < wide
