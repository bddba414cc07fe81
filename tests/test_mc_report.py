"""The report of `make mc` on made-up samples."""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("mc_report", ROOT / "scripts" / "mc_report.py")
mc_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mc_report)

CENTRES = {"beta": 5 / 3, "beta_p": 5 / 3, "beta_n": 5 / 3, "edge_gain": 1.0, "edge_top": 0.0, "edge_bottom": 0.0}

# 3 sigma of 2 Cs_P/(Cf1 - Cf0) by the kit's MIM model, widened for a 30-sample estimate
GAIN_BAND = 3 * 4.7e-3 / 8.15 * math.sqrt(1 / 3 + 30 / 36) * (1 + 3 / math.sqrt(58))


def write_samples(tmp_path, samples, seeds=None):
    """Write one folder per sample as signoff leaves it, each figure from {figure: value}."""
    bench = tmp_path / "spec" / "cap_weights"
    for index, values in enumerate(samples, start=1):
        folder = bench / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        seed = index if seeds is None else seeds[index - 1]
        folder.joinpath("run.sp").write_text(f"* run at tt\n.option seed={seed} \n.temp 27\n")
        lines = ["No. of Data Rows : 1"] + [f"{name} = {value!r}" for name, value in values.items()]
        folder.joinpath("run.log").write_text("\n".join(lines) + "\n")
    return tmp_path / "spec"


def pair(**offsets):
    """Two samples at each figure's centre plus and minus its offset (1e-4 where none is given)."""
    return [{name: centre + sign * offsets.get(name, 1e-4) for name, centre in CENTRES.items()}
            for sign in (1, -1)]


def run(spec_dir, tmp_path):
    return mc_report.main(["mc_report", str(spec_dir), str(tmp_path / "report.md"), "make mc SAMPLES=2"])


def result_of(output, figure):
    line = next(line for line in output.splitlines() if line.startswith(f"| {figure} |"))
    return line.split("|")[-2].strip()


def test_rows_come_from_the_configuration():
    rows = mc_report.sample_rows()
    assert sorted(rows) == ["beta", "edge_bottom", "edge_gain", "edge_top"]
    assert rows["beta"]["name"] == "beta_mismatch"
    assert (rows["edge_top"]["min"], rows["edge_top"]["max"]) == (-0.00559, 0.00559)
    assert (rows["edge_bottom"]["min"], rows["edge_bottom"]["max"]) == (-0.00519, 0.00519)
    assert rows["edge_gain"]["min"] == pytest.approx(1 - GAIN_BAND, abs=1e-7)
    assert rows["edge_gain"]["max"] == pytest.approx(1 + GAIN_BAND, abs=1e-7)


def test_summary_by_hand():
    figures = mc_report.summary([1.0, 2.0, 4.0])
    assert figures["mean"] == pytest.approx(7 / 3)
    assert figures["sigma"] == pytest.approx(math.sqrt((16 / 9 + 1 / 9 + 25 / 9) / 2))
    assert figures["spread"] == pytest.approx(3 * figures["sigma"])


# least and greatest whichever sample comes first
@pytest.mark.parametrize("values", [[0.5, -0.25, 0.125], [0.125, -0.25, 0.5]])
def test_least_and_greatest(values):
    figures = mc_report.summary(values)
    assert (figures["least"], figures["greatest"]) == (-0.25, 0.5)


def test_report_of_samples(capsys, tmp_path):
    spec_dir = write_samples(tmp_path, pair())
    assert run(spec_dir, tmp_path) == 0
    output = capsys.readouterr().out
    assert output == (tmp_path / "report.md").read_text()
    assert "for 2 mismatch samples, with the seeds 1 to 2" in output
    assert "`make mc SAMPLES=2`" in output
    assert [result_of(output, name) for name in CENTRES] == ["inside", "not judged", "not judged", "inside", "inside",
                                                             "inside"]


# mean + 3 sigma or mean - 3 sigma just inside and just past each edge row, 0.00559 at the top
# and 0.00519 at the bottom
@pytest.mark.parametrize("figure, limit", [("edge_top", 0.00559), ("edge_bottom", 0.00519)])
@pytest.mark.parametrize("mean, factor, result, status", [
    (0.0010, 1 - 1e-4, "inside", 0),
    (0.0010, 1 + 1e-4, "outside", 1),
    (-0.0010, 1 - 1e-4, "inside", 0),
    (-0.0010, 1 + 1e-4, "outside", 1),
])
def test_edge_limits(capsys, tmp_path, figure, limit, mean, factor, result, status):
    # two samples at mean ± a have sigma = a sqrt(2) over n - 1
    offset = (limit - abs(mean)) * factor / 3 / math.sqrt(2)
    samples = pair()
    samples[0][figure], samples[1][figure] = mean + offset, mean - offset
    assert run(write_samples(tmp_path, samples), tmp_path) == status
    assert result_of(capsys.readouterr().out, figure) == result


# one edge inside and the other just past its limit, in both orders
@pytest.mark.parametrize("outside", ["edge_top", "edge_bottom"])
def test_either_edge_fails(capsys, tmp_path, outside):
    limit = {"edge_top": 0.00559, "edge_bottom": 0.00519}[outside]
    samples = pair(**{outside: limit * (1 + 1e-3) / 3 / math.sqrt(2)})
    assert run(write_samples(tmp_path, samples), tmp_path) == 1
    output = capsys.readouterr().out
    inside = "edge_bottom" if outside == "edge_top" else "edge_top"
    assert (result_of(output, outside), result_of(output, inside)) == ("outside", "inside")


@pytest.mark.parametrize("factor, result", [(1 - 1e-3, "inside"), (1 + 1e-3, "outside")])
def test_edge_gain_limit(capsys, tmp_path, factor, result):
    samples = pair(edge_gain=GAIN_BAND * factor / 3 / math.sqrt(2))
    run(write_samples(tmp_path, samples), tmp_path)
    assert result_of(capsys.readouterr().out, "edge_gain") == result


def test_seeds_as_the_decks_give_them(capsys, tmp_path):
    spec_dir = write_samples(tmp_path, pair() + pair(), seeds=[1, 2, 5, 9])
    assert run(spec_dir, tmp_path) == 0
    assert "with the seeds 1, 2, 5, 9 as" in capsys.readouterr().out


# samples that can't be read, each changing the second sample's folder
@pytest.mark.parametrize("change, message", [
    (lambda folder: folder.joinpath("run.log").unlink(), "run.log: file not found"),
    (lambda folder: folder.joinpath("run.sp").write_text(".temp 27\n"), "run.sp: no single .option seed line"),
    (lambda folder: folder.joinpath("run.log").write_text("beta = 1.6667\n"), 'no line "beta_p = NUMBER"'),
    (lambda folder: folder.joinpath("run.log").write_text(
        "\n".join(line for line in folder.joinpath("run.log").read_text().splitlines()
                  if not line.startswith("edge_bottom"))), 'no line "edge_bottom = NUMBER"'),
    (lambda folder: folder.joinpath("run.log").write_text(
        folder.joinpath("run.log").read_text().replace("edge_gain = ", "edge_gain = 1.0e+ ")),
     "edge_gain: '1.0e+ 0.9999' is not a finite number"),
    (lambda folder: folder.joinpath("run.log").write_text(
        folder.joinpath("run.log").read_text() + "beta = nan\n"), "beta: 'nan' is not a finite number"),
])
def test_bad_sample_fails(capsys, tmp_path, change, message):
    spec_dir = write_samples(tmp_path, pair())
    change(spec_dir / "cap_weights" / "tt_sample_2")
    assert run(spec_dir, tmp_path) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
    assert not (tmp_path / "report.md").exists()


def test_no_samples_fail(capsys, tmp_path):
    assert run(tmp_path, tmp_path) == 2
    assert "no tt_sample_N folder" in capsys.readouterr().err


def test_one_sample_fails(capsys, tmp_path):
    assert run(write_samples(tmp_path, pair()[:1]), tmp_path) == 2
    assert "one sample gives no sigma" in capsys.readouterr().err


def test_usage(capsys):
    assert mc_report.main(["mc_report"]) == 2
    assert "usage:" in capsys.readouterr().err
