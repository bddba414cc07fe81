"""The offset bench through ngspice on stand-ins: the kit's MIM unit with mismatch in a small
cap_array, a behavioural OTA, and switches in place of the series switch's transistors."""

import importlib.util
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_capacitors.spice"
UNITS = {"ci": 3, "ck": 8, "cf0": 6, "cf1": 9, "cs": 3}


def load_bench():
    spec = importlib.util.spec_from_file_location("ota_integrator", ROOT / "benches" / "ota_integrator.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def mim_unit():
    """The kit's sky130_fd_pr__cap_mim_m3_1, copied from models_capacitors.spice."""
    text = MODELS.read_text()
    match = re.search(r"^\.subckt\s+sky130_fd_pr__cap_mim_m3_1\b.*?^\.ends sky130_fd_pr__cap_mim_m3_1$", text,
                      re.MULTILINE | re.DOTALL)
    assert match, f"{MODELS}: no sky130_fd_pr__cap_mim_m3_1"
    return match.group(0)


# The kit's nominal MIM figures (parameters_cap_nom.spice and models_global.spice) with mismatch on,
# the unit itself, and 100 ohm switches for the series switch's transistors. These are smooth in
# the gate, because ideal switches there stopped the ideal amplifier's run on a timestep too small.
HEADER = """\
* stand-in header
.param MC_MM_SWITCH=1 mismatch_factor=1
.param sw_cap_mim_ca=2e-15 sw_cap_mim_dw=1.5e-07 sw_mm_cmim=4.7e-03
.option seed=7
{unit}
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 nf=1
b1 d s i = v(d, s) * 1e-2 / (1 + exp(-(v(g) - 0.9) / 0.05))
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 nf=1
b1 d s i = v(d, s) * 1e-2 / (1 + exp(-(v(b, g) - 0.9) / 0.05))
.ends
"""

# gain 1e4 and a pole at 100 kHz, the outputs at VCM while PHC is high; OFFSET at the inputs and
# INPUT_F on each, so that the OTA moves x(0) and loads the summing nodes when it is in the loop.
# The gain is 10 mS into 1 Mohm: with 1e4 S into 1 ohm the ideal amplifier's run, which this OTA
# is not part of, stopped on a timestep too small.
OTA = """\
* stand-in OTA
.subckt ota VDD VSS IBIAS PD PD_B INP INN GP GN OUTP OUTN VCM PHC CM1 CM1_B CM2 CM2_B
bgain VSS amp i = (1 - v(phc, VSS) / v(vdd, VSS)) * 1e-2 * (v(inp, inn) + {offset})
ramp amp VSS 1e6
camp amp VSS 1.6e-12
bout_p outp VSS v = v(vcm) + v(amp) / 2
bout_n outn VSS v = v(vcm) - v(amp) / 2
cinp inp VSS {input_f}f
cinn inn VSS {input_f}f
ribias ibias VSS 100k
rcmc cmc VSS 1e9
rgp gp vcm 1e9
rgn gn vcm 1e9
.ends
"""


# The extracted array has 75 to 170 fF from each plate net to VSS. Without any, the ideal amplifier's
# run can stop on a timestep too small as phiA closes (see the xfail case at the end).
STRAY_FF = 50.0


def array(stray_ff=STRAY_FF):
    """cap_array of kit MIM units: a dummy on VSS first, then each group of each half, and stray_ff from
    every plate net to VSS."""
    ports = [f"{group}_{half}_{plate}".upper() for group in UNITS for half in "pn" for plate in ("top", "bot")]
    plates = [("VSS", "VSS")] + [(f"{group}_{half}_top".upper(), f"{group}_{half}_bot".upper())
                                 for half in "pn" for group, count in UNITS.items() for _ in range(count)]
    lines = ["* stand-in cap_array", f".subckt cap_array {' '.join(ports)} VSS"]
    lines += [f"X{index} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 l=8 w=8" for index, (top, bottom) in enumerate(plates)]
    if stray_ff:
        lines += [f"cstray_{port.lower()} {port} VSS {stray_ff:g}f" for port in ports]
    return "\n".join(lines + [".ends"]) + "\n"


def stand_ins(folder, offset=0.0, input_f=0.0, stray_ff=STRAY_FF):
    folder.mkdir(parents=True, exist_ok=True)
    paths = {name: folder / f"{name}.spice" for name in ("header", "ota", "array")}
    paths["header"].write_text(HEADER.format(unit=mim_unit()))
    paths["ota"].write_text(OTA.replace("{offset}", f"{offset:g}").replace("{input_f}", f"{input_f:g}"))
    paths["array"].write_text(array(stray_ff))
    return ["offset", "--header", str(paths["header"]), "--netlist", str(paths["ota"]), "--array",
            str(paths["array"]), "--dir", str(folder / "run"), "--vdd", "1.8", "--ibias", "2.4"]


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def test_both_runs_draw_the_same_sample(tmp_path, capsys):
    assert bench.main(stand_ins(tmp_path)) == 0
    found = figures(capsys.readouterr().out)
    assert list(found) == ["unit_ota_ff", "unit_ideal_ff", "x0", "x0_array", "x0_ota"]
    assert found["unit_ota_ff"] == found["unit_ideal_ff"]
    # a unit of the kit at 8 um, drawn off its mean
    assert found["unit_ota_ff"] == pytest.approx(2 * 8.15 ** 2, rel=0.02)
    assert found["unit_ota_ff"] != pytest.approx(2 * 8.15 ** 2, rel=1e-6)
    log = (tmp_path / "run" / "offset.log").read_text()
    assert re.search(r"^unit_ota = \S+$", log, re.MULTILINE) and re.search(r"^unit_ideal = \S+$", log, re.MULTILINE)


# An OTA with an offset and input capacitance moves x0 but leaves x0_array exactly where it was:
# the ideal run has the OTA out of its loop.
def test_ideal_run_has_no_ota(tmp_path, capsys):
    assert bench.main(stand_ins(tmp_path / "plain")) == 0
    plain = figures(capsys.readouterr().out)
    assert bench.main(stand_ins(tmp_path / "offset", offset=1e-3, input_f=2000)) == 0
    loaded = figures(capsys.readouterr().out)
    assert abs(loaded["x0_array"] - plain["x0_array"]) < 1e-6
    assert abs(loaded["x0"] - plain["x0"]) > 1e-3


# The ideal run from a second deck with one more MIM unit ahead of the array, as two decks would draw it
def test_second_deck_is_refused(tmp_path, capsys, monkeypatch):
    def two_decks(folder, name, text, outputs=()):
        ideal = text.replace(".param ideal=0", ".param ideal=1")
        ideal = ideal.replace("\nxarray ", "\nxextra 0 0 sky130_fd_pr__cap_mim_m3_1 l=8 w=8\nxarray ", 1)
        (Path(folder) / "ideal.sp").write_text(ideal[:ideal.index(".control")] + ".end\n")
        assert text.count("alterparam ideal=1\nreset\n") == 1
        return real_run(folder, name, text.replace("alterparam ideal=1\nreset\n", "source ideal.sp\n"), outputs)

    real_run = bench.run
    monkeypatch.setattr(bench, "run", two_decks)
    assert bench.main(stand_ins(tmp_path)) == 1
    captured = capsys.readouterr()
    assert "drew different mismatch samples" in captured.err
    found = figures(captured.out)
    assert found["unit_ota_ff"] != found["unit_ideal_ff"]
    assert "x0" not in found


def test_missing_unit_line_fails(tmp_path, capsys, monkeypatch):
    def without_print(folder, name, text, outputs=()):
        return real_run(folder, name, text.replace("print unit_ideal\n", ""), outputs)

    real_run = bench.run
    monkeypatch.setattr(bench, "run", without_print)
    assert bench.main(stand_ins(tmp_path)) == 1
    assert "no unit_ideal" in capsys.readouterr().err


# A listed miss (miss:ota_offset_ideal_run_without_strays): on an array whose plates have no stray to
# VSS the ideal amplifier's run stops on a timestep too small as phiT's phiA closes, depending on the
# clock split and on values as small as a 1 Mohm resistor across the amplifier's pole.
@pytest.mark.xfail(strict=True, reason="the ideal amplifier's run is numerically fragile on a stray-free array")
def test_ideal_run_on_an_array_without_strays(tmp_path, capsys):
    assert bench.main(stand_ins(tmp_path, offset=1e-3, input_f=2000, stray_ff=0.0)) == 0
