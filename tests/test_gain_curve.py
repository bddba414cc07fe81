"""The gain-curve share: reading ota_dc's points, the curve, and refusing broken input."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from studies.budget import gain_curve
from studies.budget.gain_curve import CORNERS, CurveError, curve, range_spread, read_corners, read_points, share

CASES = Path(__file__).resolve().parent / "cases"


def spec(tmp_path, corners=CORNERS, texts=None):
    """A spec folder with ota_dc/CORNER/command.log from the fixtures, or from texts[corner]."""
    for corner in corners:
        folder = tmp_path / "ota_dc" / corner
        folder.mkdir(parents=True)
        if texts and corner in texts:
            (folder / "command.log").write_text(texts[corner])
        else:
            shutil.copy(CASES / f"gain_curve_{corner}.txt", folder / "command.log")
    return tmp_path


def points_text(pairs):
    return "".join(f"gain at Vod {vod:+.2f} V: {decibels:.2f} dB\n" for vod, decibels in pairs)


def test_points_read_and_sorted(tmp_path):
    corners = read_corners(spec(tmp_path))
    assert sorted(corners) == sorted(CORNERS)
    vods = [vod for vod, _ in corners["tt"]]
    assert vods == [-0.6, -0.3, -0.15, 0.0, 0.15, 0.3, 0.6]
    # 72.17 dB is 1/A = 10^(-72.17/20) = 2.4634e-4
    assert dict(corners["tt"])[0.0] == pytest.approx(2.4634e-4, rel=1e-4)
    path = tmp_path / "shuffled.log"
    path.write_text(points_text([(0.3, 70.0), (-0.3, 71.0), (0.0, 72.0)]))
    assert [vod for vod, _ in read_points(path)] == [-0.3, 0.0, 0.3]


def test_curve_is_linear_in_one_over_a_between_points():
    points = [(-0.3, 1e-4), (0.0, 2e-4), (0.15, 4e-4), (0.3, 5e-4)]
    function, middle = curve(points, 0.2)
    assert middle == pytest.approx(2e-4)
    assert function(np.array([-0.15, 0.075, 0.225])) == pytest.approx([1.5e-4, 3e-4, 4.5e-4])


@pytest.mark.parametrize("pairs", [
    [(-0.3, 1e-4), (0.0, 2e-4), (0.3, 6e-4)],
    [(-0.3, 6e-4), (0.0, 2e-4), (0.3, 1e-4)],
], ids=["greatest-right", "greatest-left"])
def test_spread_is_greatest_less_least_either_way(pairs):
    assert range_spread(pairs, 0.2) == pytest.approx(5e-4)
    function, _ = curve(pairs, 0.2, spread=5e-5)
    values = function(np.linspace(-0.3, 0.3, 61))
    assert values.max() - values.min() == pytest.approx(5e-5)
    assert function(0.0) == pytest.approx(2e-4)


def test_points_must_cover_the_domain_range():
    pairs = [(-0.3, 1e-4), (0.0, 1e-4), (0.3, 2e-4)]
    curve(pairs, 0.2)
    with pytest.raises(CurveError, match="domain's range"):
        curve(pairs, 0.2001)
    with pytest.raises(CurveError, match="domain's range"):
        curve([(-0.29, 1e-4), (0.0, 1e-4), (0.3, 2e-4)], 0.2)


def test_flat_curve_costs_nothing():
    # the curved converter with a constant 1/A is the flat converter, scaling included
    pairs = [(-0.6, 10 ** (-70 / 20)), (0.0, 10 ** (-70 / 20)), (0.6, 10 ** (-70 / 20))]
    assert share(pairs, 0.2)[0] == 0.0


def test_a_curve_costs_and_costs_more_when_steeper(tmp_path):
    points = read_corners(spec(tmp_path))["ff_hot"]
    small, _, flat = share(points, 0.2, spread=2e-5)
    large, _, _ = share(points, 0.2, spread=2e-4)
    assert 0 < small < large
    assert 0.1 < flat < 0.25


# broken input

def test_missing_file_and_missing_corner_fail(tmp_path):
    with pytest.raises(CurveError, match="missing"):
        read_points(tmp_path / "command.log")
    folder = spec(tmp_path, corners=("tt", "ss_cold"))
    with pytest.raises(CurveError, match="ff_hot/command.log is missing"):
        read_corners(folder)


def test_three_points_are_the_least(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(points_text([(-0.3, 71.0), (0.0, 72.0), (0.3, 71.0)]))
    assert len(read_points(path)) == 3
    path.write_text(points_text([(-0.3, 71.0), (0.3, 71.0)]) + "gain_db = 71.0\n")
    with pytest.raises(CurveError, match="2 gain points, fewer than 3"):
        read_points(path)


@pytest.mark.parametrize("line", [
    "gain at Vod +0.30 V: 67.5x dB",
    "gain at Vod +0.30 V: nan dB",
    "gain at Vod 0.3V: 67.52 dB",
    "gain at Vod +0.30 V:",
], ids=["garbled", "nan", "format", "empty"])
def test_unparsed_gain_line_fails_with_its_line(tmp_path, line):
    path = tmp_path / "command.log"
    path.write_text(points_text([(-0.3, 71.0), (0.0, 72.0), (0.15, 71.5)]) + line + "\n")
    with pytest.raises(CurveError, match=f"{path}:4: unparsed line"):
        read_points(path)


def test_a_point_twice_fails(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(points_text([(-0.3, 71.0), (0.0, 72.0), (0.3, 71.0), (0.0, 72.1)]))
    with pytest.raises(CurveError, match=":4: a second gain at Vod"):
        read_points(path)


def test_command_fails_on_a_missing_corner(tmp_path, capsys):
    folder = spec(tmp_path, corners=("tt", "ff_hot"))
    assert gain_curve.main(["gain_curve.py", str(folder)]) == 1
    assert "ss_cold/command.log is missing" in capsys.readouterr().err


def test_command_fails_when_the_points_miss_the_range(tmp_path, capsys):
    narrow = points_text([(-0.15, 71.0), (0.0, 72.0), (0.15, 71.0)])
    folder = spec(tmp_path, texts={corner: narrow for corner in CORNERS})
    assert gain_curve.main(["gain_curve.py", str(folder)]) == 1
    assert "not the domain's range" in capsys.readouterr().err
