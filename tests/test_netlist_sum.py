"""Second sum of the cap_weights figures from the extracted netlist."""

import subprocess
import sys
from pathlib import Path

import pytest

from sugarcells.checks import netlist_sum

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SMALL_NETLIST = CASES / "netlist_sum_small.spice"
SMALL_PARAMS = CASES / "netlist_sum_params.toml"
FIVE_NETLIST = CASES / "netlist_sum_five.spice"
FIVE_PARAMS = CASES / "netlist_sum_five_params.toml"

# one 6 by 6 um unit, 2.0 * 6.15 * 6.15 fF
UNIT = 75.645

# Sums of the two netlists, added up from their lines in the order the bench prints
# them. The table follows the parameter file instead, group by group.
SMALL_FIGURES = {
    "ci_ff": UNIT + 4.2,
    "ck_ff": 2 * UNIT + 8.0,
    "ci_top_stray_ff": 1.1 + 20.5,
    "ck_top_stray_ff": 1.1 + 31.0,
    "ci_bot_stray_ff": 15.0 + 5.3,
    "ck_bot_stray_ff": 12.0,
}

FIVE_FIGURES = {
    "ci_ff": UNIT + 3.6,
    "ck_ff": 2 * UNIT + 7.5,
    "cf0_ff": 2 * UNIT + 6.1,
    "cf1_ff": 3 * UNIT + 8.8,
    "cs_ff": UNIT + 3.3,
    "ci_top_stray_ff": 22.0 + 1.4,
    "ck_top_stray_ff": 1.4 + 34.0,
    "cf0_top_stray_ff": 0.9 + 29.0,
    "cf1_top_stray_ff": 0.9 + 41.0,
    "cs_top_stray_ff": 19.0,
    "ci_bot_stray_ff": 17.0,
    "ck_bot_stray_ff": 26.0,
    "cf0_bot_stray_ff": 23.0,
    "cf1_bot_stray_ff": 35.0 + 1.2,
    "cs_bot_stray_ff": 1.2 + 15.0,
}

FIVE_PLATE_FIGURES = {name: value for name, value in FIVE_FIGURES.items() if "stray" not in name}


def run(log, netlist=SMALL_NETLIST, params=SMALL_PARAMS):
    return netlist_sum.main(["netlist_sum", str(log), str(netlist), str(params)])


def write_log(tmp_path, figures):
    """Write a run log printing each figure as "NAME = VALUE", between two lines the reader skips."""
    lines = ["No. of Data Rows : 1"]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    lines.append("beta = 1.667")
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def variant(tmp_path, source, replacements):
    """Copy source into tmp_path with each old text, found exactly once, replaced."""
    text = source.read_text()
    for old, new in replacements.items():
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


def worst_line(output):
    return next(line for line in output.splitlines() if line.startswith("worst figure:"))


def out_of_limits(output):
    return [line.split()[0] for line in output.splitlines() if line.endswith("out of limits")]


def test_small_netlist_sum():
    figures = netlist_sum.netlist_figures(SMALL_NETLIST, {"ci": 1, "ck": 2})
    assert figures == pytest.approx(SMALL_FIGURES)


# a comment or a blank line may stand inside a statement
@pytest.mark.parametrize("between", ["* wiring follows\n", "\n"])
def test_line_between_continuations(tmp_path, between):
    netlist = variant(tmp_path, SMALL_NETLIST, {"X2 CK_TOP CK_BOT sky130_fd_pr__cap_mim_m3_1\n+ l=6 w=6\n":
                                                f"X2 CK_TOP CK_BOT sky130_fd_pr__cap_mim_m3_1\n{between}+ l=6 w=6\n"})
    assert netlist_sum.netlist_figures(netlist, {"ci": 1, "ck": 2}) == pytest.approx(SMALL_FIGURES)


def test_five_group_netlist_sum():
    counts = {"ci": 1, "ck": 2, "cf0": 2, "cf1": 3, "cs": 1}
    figures = netlist_sum.netlist_figures(FIVE_NETLIST, counts)
    assert figures == pytest.approx(FIVE_FIGURES)


def test_small_pair_passes(capsys, tmp_path):
    assert run(write_log(tmp_path, SMALL_FIGURES)) == 0
    assert capsys.readouterr().out.rstrip().endswith("pass")


def test_five_group_pair_passes(capsys, tmp_path):
    assert run(write_log(tmp_path, FIVE_FIGURES), FIVE_NETLIST, FIVE_PARAMS) == 0
    output = capsys.readouterr().out
    names = [line.split()[0] for line in output.splitlines()[1:16]]
    assert names == [f"{group}_{figure}" for group in ("ci", "ck", "cf0", "cf1", "cs")
                     for figure in ("ff", "top_stray_ff", "bot_stray_ff")]
    assert output.rstrip().endswith("pass")


# just inside and just past the limit on either side
@pytest.mark.parametrize("name", ["ci_ff", "ck_top_stray_ff"])
@pytest.mark.parametrize("factor, status", [
    (0.9899, 1),
    (0.9901, 0),
    (1.0099, 0),
    (1.0101, 1),
])
def test_limit(capsys, tmp_path, name, factor, status):
    log = write_log(tmp_path, SMALL_FIGURES | {name: SMALL_FIGURES[name] * factor})
    assert run(log) == status
    output = capsys.readouterr().out
    assert worst_line(output).startswith(f"worst figure: {name} ")
    assert out_of_limits(output) == ([] if status == 0 else [name])
    assert output.rstrip().endswith("pass" if status == 0 else "fail")


@pytest.mark.parametrize("ci_factor, ck_factor, worst", [
    (1.02, 0.95, "ck_top_stray_ff"),
    (1.05, 0.98, "ci_ff"),
])
def test_worse_figure_is_named(capsys, tmp_path, ci_factor, ck_factor, worst):
    log = write_log(tmp_path, SMALL_FIGURES | {
        "ci_ff": SMALL_FIGURES["ci_ff"] * ci_factor,
        "ck_top_stray_ff": SMALL_FIGURES["ck_top_stray_ff"] * ck_factor,
    })
    assert run(log) == 1
    output = capsys.readouterr().out
    assert worst_line(output).startswith(f"worst figure: {worst} ")
    assert out_of_limits(output) == ["ci_ff", "ck_top_stray_ff"]


def test_swapped_plates_fail(capsys, tmp_path):
    log = write_log(tmp_path, FIVE_FIGURES | {
        "ci_top_stray_ff": FIVE_FIGURES["ci_bot_stray_ff"],
        "ci_bot_stray_ff": FIVE_FIGURES["ci_top_stray_ff"],
    })
    assert run(log, FIVE_NETLIST, FIVE_PARAMS) == 1
    output = capsys.readouterr().out
    assert out_of_limits(output) == ["ci_top_stray_ff", "ci_bot_stray_ff"]
    assert worst_line(output).startswith("worst figure: ci_bot_stray_ff ")


def test_zero_stray_on_both_sides_passes(tmp_path):
    netlist = variant(tmp_path, SMALL_NETLIST, {"Cw7 CK_BOT untied_substrate 1.2e-14\n": ""})
    log = write_log(tmp_path, SMALL_FIGURES | {"ck_bot_stray_ff": 0})
    assert run(log, netlist) == 0


# netlists that can't be summed
@pytest.mark.parametrize("replacements, message", [
    ({"Cw6 CK_TOP VSS 3.1e-14": "Cw6 CK_TOP VSS 3.1e-1.4"},
     ":14: Cw6: cannot parse '3.1e-1.4' as a capacitance"),
    ({"Cw6 CK_TOP VSS 3.1e-14": "Cw6 CK_TOP VSS -3.1e-14"},
     ":14: Cw6: capacitance -3.1e-14 is negative"),
    ({"Cw8 VSS": "Lw0 CI_TOP VSS 1e-9\nCw8 VSS"},
     ":16: Lw0: cannot parse this line inside cap_array"),
    ({"X3 VSS VSS sky130_fd_pr__cap_mim_m3_1": "X3 VSS VSS sky130_fd_pr__cap_var_lvt"},
     ":7: X3: only sky130_fd_pr__cap_mim_m3_1 instances are understood"),
    ({" CK_BOT VSS\n": " VSS\n"},
     ": net CK_BOT is not a port of cap_array"),
    ({"X2 CK_TOP CK_BOT sky130_fd_pr__cap_mim_m3_1\n+ l=6 w=6\n": ""},
     ": the parameter file gives 2 units between CK_TOP and CK_BOT, the netlist 1"),
    ({"Rsubstrate untied_substrate 0 1m\n": ""},
     ": inner net UNTIED_SUBSTRATE couples to CI_BOT but is not tied to ground"),
    ({"Rsubstrate untied_substrate 0 1m": "Rsubstrate CI_BOT 0 1m"},
     ":18: Rsubstrate: only a resistor from an inner net to ground is understood"),
    ({".ends cap_array\n": ""},
     ": no .ends for cap_array"),
])
def test_bad_netlist_fails(capsys, tmp_path, replacements, message):
    netlist = variant(tmp_path, SMALL_NETLIST, replacements)
    assert run(write_log(tmp_path, SMALL_FIGURES), netlist) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"{netlist}{message}" in captured.err


# logs that give no usable figure, None leaving the line out
@pytest.mark.parametrize("changes, message", [
    ({"ck_bot_stray_ff": "-12"},
     ":7: ck_bot_stray_ff: value -12 is negative"),
    ({"ck_top_stray_ff": "3.21e+"},
     ":5: ck_top_stray_ff: cannot parse '3.21e+' as a number"),
    ({"ci_ff": "0"},
     ":2: ci_ff: value 0 is zero"),
    ({"ci_bot_stray_ff": None},
     ': no line "ci_bot_stray_ff = NUMBER"'),
])
def test_bad_log_fails(capsys, tmp_path, changes, message):
    figures = {name: value for name, value in (SMALL_FIGURES | changes).items() if value is not None}
    log = write_log(tmp_path, figures)
    assert run(log) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert f"{log}{message}" in captured.err


def test_log_without_strays_fails(capsys, tmp_path):
    log = write_log(tmp_path, FIVE_PLATE_FIGURES)
    assert run(log, FIVE_NETLIST, FIVE_PARAMS) == 1
    assert f'{log}: no line "ci_top_stray_ff = NUMBER"' in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["log", "netlist", "params"])
def test_missing_file_fails(capsys, tmp_path, missing):
    paths = {"log": write_log(tmp_path, SMALL_FIGURES), "netlist": SMALL_NETLIST, "params": SMALL_PARAMS}
    paths[missing] = tmp_path / "absent"
    assert run(**paths) == 1
    assert f"{tmp_path / 'absent'}: " in capsys.readouterr().err


def test_usage(capsys):
    assert netlist_sum.main(["netlist_sum", "run.log"]) == 2
    assert "usage:" in capsys.readouterr().err


# the command as make would run it
@pytest.mark.parametrize("figures, status", [
    (FIVE_FIGURES, 0),
    (FIVE_PLATE_FIGURES, 1),
])
def test_command(tmp_path, figures, status):
    log = write_log(tmp_path, figures)
    result = subprocess.run(
        [sys.executable, "-m", "sugarcells.checks.netlist_sum", str(log), str(FIVE_NETLIST), str(FIVE_PARAMS)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == status, result.stderr
