"""The array_map bench on an array of ideal capacitors written here."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sugarcells import integrator
from sugarcells.model import Converter

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("array_map", ROOT / "benches" / "array_map.py")
array_map = importlib.util.module_from_spec(spec)
spec.loader.exec_module(array_map)

UNITS = {"ci": 3, "ck": 8, "cf0": 6, "cf1": 9, "cs": 3}
UNIT_FF = 132.8


def stand_in(folder, drop=None, top_stray_p_ff=0.0, scale=None):
    """cap_array of ideal capacitors with 10 fF a unit from each bottom plate to VSS.

    top_stray_p_ff puts that much from each top plate of half P to VSS, so that the halves differ,
    and scale ({"ci_p": 1.01}, say) scales a group of one half.
    """
    scale = scale or {}
    names = [f"{group}_{half}_{plate}".upper() for group in UNITS for half in "pn" for plate in ("top", "bot")]
    names = [name for name in names if name != drop]
    lines = [".subckt cap_array " + " ".join(names) + " VSS"]
    for group, count in UNITS.items():
        for half in "pn":
            top, bottom = f"{group}_{half}_top".upper(), f"{group}_{half}_bot".upper()
            lines.append(f"c{group}_{half} {top} {bottom} {count * UNIT_FF * scale.get(f'{group}_{half}', 1.0)}f")
            lines.append(f"cb{group}_{half} {bottom} VSS {count * 10}f")
            if half == "p" and top_stray_p_ff:
                lines.append(f"ct{group}_{half} {top} VSS {top_stray_p_ff}f")
    lines.append(".ends")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(lines) + "\n")
    header = folder / "header.spice"
    header.write_text(".temp 27\n")
    return ["--header", str(header), "--netlist", str(netlist), "--dir", str(folder / "run")]


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def sample_errors(text):
    """{input: error of x(0)} from the lines "input X: x(0) is ..., error E, bits ..."."""
    found = {}
    for line in text.splitlines():
        if line.startswith("input "):
            head, rest = line.split(": ", 1)
            found[float(head.split()[1])] = float(rest.split("error ")[1].split(",")[0])
    return found


def test_ideal_array_fits_the_map_by_hand(tmp_path, capsys):
    assert array_map.main(stand_in(tmp_path)) == 0
    output = capsys.readouterr().out
    values = figures(output)
    # gain 1e6 and f = 3/29: g = 1 / (1 + 29/3e6), B = g (5/3 - 1e-6), terms +g and -g
    g = 1 / (1 + 29 / 3e6)
    assert values["beta_eff"] == pytest.approx(g * (5 / 3 - 1e-6), abs=2e-6)
    assert values["term_high"] == pytest.approx(g, abs=2e-6)
    assert values["term_low"] == pytest.approx(-g, abs=2e-6)
    assert values["bit_errors"] == 0 and values["ideal_map_bit_errors"] == 0
    # every plate is switched between driven nodes, so 10 fF of stray moves nothing
    assert values["stray_beta_shift"] < 1e-5
    assert values["stray_term_shift"] < 1e-5
    # u(0) = g (x - 3/2), so x(0) errs by (g - 1)(x - 3/2): 1.45e-5 at x = 0, nothing at x = 3/2
    errors = sample_errors(output)
    assert sorted(errors) == sorted(array_map.INPUTS)
    ties = [line for line in output.splitlines() if line.endswith("on the threshold")]
    assert len(ties) == 1 and ties[0].startswith("input 1.5:")
    for x, error in errors.items():
        assert error == pytest.approx((g - 1) * (x - 1.5), abs=1e-7)
    mean = sum(array_map.INPUTS) / len(array_map.INPUTS)
    assert values["sample_offset"] == pytest.approx((g - 1) * (mean - 1.5), abs=1e-7)


# every left plate's node in the sampling clock, on late phiB for b = 0 and b = 1, and on phiA,
# as the centred table gives them, written out here and not taken from the model
TABLE = {
    ("ck", "p"): ("vcm", "out_n", "out_n", "vcm"),
    ("ck", "n"): ("vcm", "out_p", "out_p", "vcm"),
    ("cf0", "p"): ("vcm", "vcm", "vrefp", "vrefn"),
    ("cf0", "n"): ("vcm", "vcm", "vrefn", "vrefp"),
    ("cf1", "p"): ("vrefn", "vrefn", "vrefn", "vcm"),
    ("cf1", "n"): ("vrefp", "vrefp", "vrefp", "vcm"),
    ("cs", "p"): ("ain", "vcm", "vcm", "vcm"),
    ("cs", "n"): ("vcm", "vcm", "vcm", "vcm"),
}


def test_switches_follow_the_table():
    phases = {"phic": 0, "zero": 1, "one": 2, "late": (1, 2), "phia": 3}
    for half in integrator.HALVES:
        lines = integrator.half_switches(half, array_map.MAPPING)
        sums = {line.split()[1]: line.split(" = ")[1] for line in lines if line.startswith("b")}
        for group in integrator.GROUPS:
            seen = [None] * 4
            for line in lines:
                name, plate, node, control = line.split()[:4]
                if not name.startswith("s") or plate != f"{group}_{half}_bot":
                    continue
                used = [part[2:-1] for part in sums[control].split(" + ")] if control in sums else [control]
                for phase in used:
                    for index in np.atleast_1d(phases[phase]):
                        assert seen[index] is None, (group, half, phase)
                        seen[index] = node
            assert tuple(seen) == TABLE[group, half], (group, half)


def test_fit_refuses_runs_of_one_bit():
    states = np.array([0.1, -0.2, 0.3, -0.4])
    with pytest.raises(array_map.BenchError, match="both bits"):
        array_map.fit([(states, np.ones(4, dtype=np.int8))])


def test_reset_leaves_no_step_whatever_the_summing_level(tmp_path, capsys):
    # Ci leaves the sampling clock holding its charge at u = 0, so the summing nodes take
    # no common-mode step of Ci (VCM - VSUM) on the first transfer, and halves that differ
    # (50 fF more on every top plate of P) give the same offset at either summing level.
    # What offset is left comes from the single-ended sample's own common mode.
    arguments = stand_in(tmp_path, top_stray_p_ff=50.0)
    assert array_map.main(arguments) == 0
    low = figures(capsys.readouterr().out)["sample_offset"]
    assert array_map.main(arguments + ["--vsum", "0.9"]) == 0
    level = figures(capsys.readouterr().out)["sample_offset"]
    assert abs(low - level) < 1e-4
    assert abs(low) > 1e-3


def test_netlist_without_the_cell_fails(tmp_path, capsys):
    arguments = stand_in(tmp_path)
    Path(arguments[3]).write_text(".subckt other a b\n.ends\n")
    assert array_map.main(arguments) == 1
    assert "no .subckt cap_array" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    arguments = stand_in(tmp_path)
    Path(arguments[3]).unlink()
    assert array_map.main(arguments) == 1
    assert "cells.spice: No such file" in capsys.readouterr().err


def test_missing_port_fails(tmp_path, capsys):
    assert array_map.main(stand_in(tmp_path, drop="CK_N_TOP")) == 1
    assert "lacks the ports CK_N_TOP" in capsys.readouterr().err


def test_missing_environment_fails(capsys, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert array_map.main([]) == 1
    assert "are needed" in capsys.readouterr().err


def test_undecided_bit_fails(tmp_path):
    path = tmp_path / "wave.txt"
    rows = ["time v(out_p) v(out_n) v(bit)"]
    for step in range(1500):
        rows.append(f"{step * 1e-9:.3e} 1.0 0.8 0.5")
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(array_map.BenchError, match="undecided"):
        array_map.sample(path)


@pytest.mark.parametrize("text", [None, "time p n bit\n", "time p n\n1 2 3\n", "time p n bit\n1 2 nan 0\n"])
def test_missing_or_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(array_map.BenchError):
        array_map.sample(path)


def input_error(text):
    """input_error and the input named on the line "input X: x(0) is ..." of a sample-only run."""
    values = figures(text)
    (line,) = [line for line in text.splitlines() if line.startswith("input ")]
    return float(line.split()[1].rstrip(":")), values["input_error"]


def test_sample_only_gives_the_first_state_of_the_full_run(tmp_path, capsys):
    # the ideal array at gain 1e6 errs by (g - 1)(x - 3/2), as the full run's x(0) does
    g = 1 / (1 + 29 / 3e6)
    arguments = stand_in(tmp_path)
    for x in (0.0, 1.5, 3.0):
        assert array_map.main(arguments + ["--sample-only", "--x", f"{x:g}"]) == 0
        named, error = input_error(capsys.readouterr().out)
        assert named == x
        assert error == pytest.approx((g - 1) * (x - 1.5), abs=1e-7)


def test_sample_only_reads_the_input_from_the_environment(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_X", "3")
    assert array_map.main(stand_in(tmp_path) + ["--sample-only"]) == 0
    assert input_error(capsys.readouterr().out)[0] == 3.0


def test_sample_only_stops_after_the_sample(tmp_path, capsys):
    assert array_map.main(stand_in(tmp_path) + ["--sample-only", "--x", "1.5"]) == 0
    capsys.readouterr()
    time = np.loadtxt(tmp_path / "run" / "sample_0.txt", skiprows=1)[:, 0]
    assert array_map.PERIOD + array_map.SETTLED < time[-1] < 2 * array_map.PERIOD


def ci_errors(up, down):
    """The model's x(0) - x at x = 0, 3/2 and 3 with Ci_P scaled by up and Ci_N by down, at the bench's gain."""
    nominal = {"ck": 8 / 3, "cf0": 2.0, "cf1": 3.0, "cs": 1.0}
    ratios = {half: {"ci": factor, **{group: value / factor for group, value in nominal.items()}}
              for half, factor in (("P", up), ("N", down))}
    inputs = np.array([0.0, 1.5, 3.0])
    _, states = Converter(ratios=ratios, open_loop_gain=array_map.GAIN).trajectory(inputs, 1.5, length=1)
    return dict(zip(inputs, states[0] - inputs))


@pytest.mark.parametrize("up, down", [(1.01, 1.0), (1.0035, 0.9965)])
def test_mismatched_integrating_capacitors_move_the_sample_as_the_model_says(tmp_path, capsys, up, down):
    arguments = stand_in(tmp_path, scale={"ci_p": up, "ci_n": down})
    for x, expected in ci_errors(up, down).items():
        assert array_map.main(arguments + ["--sample-only", "--x", f"{x:g}"]) == 0
        assert input_error(capsys.readouterr().out)[1] == pytest.approx(expected, abs=2e-7)


def test_opposite_integrating_capacitors_move_the_middle_through_the_common_mode_only():
    # Ci_P 0.35 % high and Ci_N 0.35 % low leave 2 Cs_P/(Cf1 - Cf0) at exactly 1. Both halves deliver
    # the same charge at x = 3/2, and the summing nodes' common mode is free, so x(0) moves only by
    # -(Ci_P - Ci_N)/(2 Ctot) = -0.007/(2 x 29/3) = -3.6e-4, not by the -3.5e-3 of two fixed virtual
    # grounds. Ci_P 1 % high alone scales the differential charge by 1/1.005 and moves x = 0 by
    # about 0.005 x 3/2, plus the common-mode part.
    assert ci_errors(1.0035, 0.9965)[1.5] == pytest.approx(-0.007 / (2 * 29 / 3), rel=0.01)
    assert ci_errors(1.01, 1.0)[0.0] == pytest.approx(0.0075, rel=0.05)


@pytest.mark.parametrize("value, message", [(None, "is needed"), ("", "is needed"), ("one", "not a number"),
                                            ("nan", "outside the domain"), ("-0.01", "outside the domain"),
                                            ("3.01", "outside the domain")])
def test_sample_only_without_a_usable_input_fails(tmp_path, capsys, monkeypatch, value, message):
    monkeypatch.delenv("SIGNOFF_X", raising=False)
    given = [] if value is None else ["--x", value]
    assert array_map.main(stand_in(tmp_path) + ["--sample-only"] + given) == 1
    assert message in capsys.readouterr().err


def test_waveform_that_ends_before_the_sample_fails(tmp_path):
    path = tmp_path / "wave.txt"
    rows = ["time v(out_p) v(out_n) v(bit)"] + [f"{step * 1e-9:.3e} 1.0 0.8 0" for step in range(140)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(array_map.BenchError, match="before the end of phiT"):
        array_map.first_state(path)
