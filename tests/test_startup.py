"""The start-up study's reading of its waveforms, its deck edits and its refusals, without ngspice."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies/ota"))

import startup  # noqa: E402
from sugarcells.spice import SpiceError  # noqa: E402

VCM = 0.9
CLOCKS = 20
STEP = 0.5e-9


def waveform(common=lambda t: 0.0, offset=lambda t: 0.0, clocks=CLOCKS):
    """time, out_p, out_n, gp, gn, cmc with the common mode and GP - GN given as functions of the time after PD falls."""
    time = np.arange(0, startup.RELEASE + clocks * startup.PERIOD + STEP / 2, STEP)
    after = np.maximum(time - startup.RELEASE, 0)
    level = VCM + np.array([common(t) for t in after])
    difference = np.array([offset(t) for t in after])
    return np.column_stack([time, level, level, VCM + difference / 2, VCM - difference / 2, np.full_like(time, 0.66)])


def until(limit, before, after):
    return lambda t: before if t < limit else after


def test_a_quiet_start_settles_at_once():
    found = startup.settled(waveform(), VCM, CLOCKS)
    assert found.level == pytest.approx(67e-9) and found.steady == 0.0 and found.offset == pytest.approx(100e-9)


def test_common_mode_just_inside_and_just_outside_the_band():
    inside = startup.settled(waveform(until(500e-9, 0.1, startup.CM_BAND * 0.999)), VCM, CLOCKS)
    assert inside.level == pytest.approx(567e-9)
    outside = startup.settled(waveform(until(500e-9, 0.1, startup.CM_BAND * 1.001)), VCM, CLOCKS)
    assert outside.level is None
    below = startup.settled(waveform(until(500e-9, -0.1, -startup.CM_BAND * 1.001)), VCM, CLOCKS)
    assert below.level is None


def test_the_last_excursion_counts_whichever_comes_first():
    late = lambda t: 0.02 if 300e-9 <= t < 400e-9 or 700e-9 <= t < 800e-9 else 0.0  # noqa: E731
    early = lambda t: 0.02 if t < 100e-9 or 700e-9 <= t < 800e-9 else 0.0  # noqa: E731
    for common in (late, early):
        assert startup.settled(waveform(common), VCM, CLOCKS).level == pytest.approx(867e-9)


def test_a_ripple_inside_each_clock_is_steady_but_not_at_vcm():
    ripple = lambda t: 0.012 if (t % startup.PERIOD) > startup.SPLIT.phia[1] * startup.PERIOD + 1e-9 else 0.0  # noqa: E731
    found = startup.settled(waveform(ripple), VCM, CLOCKS)
    assert found.steady == 0.0 and found.level == pytest.approx(67e-9)
    assert found.ripple == pytest.approx((0.0, 0.012))


def test_steady_compares_the_whole_clock():
    glitch = lambda t: 0.0051 if t < 900e-9 and abs((t % startup.PERIOD) - 80e-9) < 1e-9 else 0.0  # noqa: E731
    assert startup.settled(waveform(glitch), VCM, CLOCKS).steady == pytest.approx(900e-9)


def test_offset_just_inside_and_just_outside_its_band():
    final = 1.3e-3
    span = CLOCKS * startup.PERIOD
    # 0.999 of the band at the end of the tenth clock, 1.099 at the end of the ninth
    for sign in (1, -1):
        drifting = lambda t: final + sign * 0.999 * startup.OFFSET_BAND * (span - t) / (span / 2)  # noqa: E731
        assert startup.settled(waveform(offset=drifting), VCM, CLOCKS).offset == pytest.approx(1000e-9)
    late = until((CLOCKS - startup.HOLD + 1) * startup.PERIOD - 1e-9, final + 1e-3, final)
    assert startup.settled(waveform(offset=late), VCM, CLOCKS).offset is None


def test_hold_clocks_must_follow():
    limit = (CLOCKS - startup.HOLD) * startup.PERIOD
    assert startup.settled(waveform(until(limit - 1e-9, 0.1, 0.0)), VCM, CLOCKS).steady == pytest.approx(limit)
    assert startup.settled(waveform(until(limit + 1e-9, 0.1, 0.0)), VCM, CLOCKS).steady is None


def test_a_short_run_fails():
    with pytest.raises(startup.StartupError, match="ends at"):
        startup.settled(waveform(clocks=CLOCKS - 1), VCM, CLOCKS)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(startup.StartupError):
        startup.read(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time a b\n0 1 2\n1 1 2\n")
    with pytest.raises(startup.StartupError):
        startup.read(bad)
    bad.write_text("t a b c d e\n0 1 2 3 4 nan\n1 1 2 3 4 5\n")
    with pytest.raises(startup.StartupError):
        startup.read(bad)
    bad.write_text("t a b c d e\n0 1 2 x 4 5\n")
    with pytest.raises(startup.StartupError):
        startup.read(bad)


def test_supply_from_the_header(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text("* ss_cold\n.temp -40\n.param vdd=1.62\n")
    assert startup.supply(header) == 1.62
    for text in ("* none\n", ".param vdd=1.62\n.param vdd=1.8\n", ".param vdd=high\n", ".param vdd=-1\n"):
        header.write_text(text)
        with pytest.raises(startup.StartupError):
            startup.supply(header)
    with pytest.raises(startup.StartupError):
        startup.supply(tmp_path / "missing.spice")


def test_replace_needs_each_element_and_the_ic_once():
    text = "vpd pd 0 0\n.ic v(x)=1\nr1 a b 1\n"
    assert startup.replace(text, {"vpd": "vpd pd 0 1"}) == "vpd pd 0 1\nr1 a b 1\n"
    with pytest.raises(startup.StartupError, match="vphc"):
        startup.replace(text, {"vpd": "x", "vphc": "y"})
    with pytest.raises(startup.StartupError, match="vpd"):
        startup.replace(text + "vpd pd 0 0\n", {"vpd": "x"})
    with pytest.raises(startup.StartupError, match=r"\.ic"):
        startup.replace("vpd pd 0 0\n", {"vpd": "x"})


def test_fast_clocks_come_first():
    start = startup.Start(fast=4, fast_period=25e-9)
    found = start.intervals((0.0, 0.5), 3)
    assert [round(begin * 1e9, 3) for begin, _ in found] == [200, 225, 250, 275, 300, 400]
    assert round(found[0][1] * 1e9, 3) == 212.5 and round(found[-1][1] * 1e9, 3) == 450


def stand_ins(folder):
    """An OTA and a cap_array with the benches' ports and no devices, for decks that are only read."""
    ota = folder / "ota.spice"
    ota.write_text(f".subckt ota {' '.join(startup.bench.OTA_PORTS)}\n.ends\n")
    ports = [f"{group}_{half}_{plate}".upper() for group in ("ci", "ck", "cf0", "cf1", "cs") for half in "pn"
             for plate in ("top", "bot")] + ["VSS"]
    array = folder / "array.spice"
    array.write_text(f".subckt cap_array {' '.join(ports)}\n.ends\n")
    return ota, array, ports


def test_the_deck_starts_in_power_down_with_no_ic(tmp_path):
    _, array, ports = stand_ins(tmp_path)
    setup = startup.bench.Setup(tmp_path, Path("h.spice"), Path("n.spice"), array, ports, 1.8, 2.1e-6)
    text = startup.deck(setup, startup.Start(reset=1e-7), "out.txt", CLOCKS)
    lines = {line.split()[0]: line for line in text.splitlines() if line.split()}
    assert ".ic" not in lines
    assert lines["vpd"].startswith("vpd pd 0 pwl(0.000n 1.8 200.000n 1.8 200.100n 0")
    assert lines["vphc"].startswith("vphc phc 0 pwl(0.000n 0 200.000n 0 200.100n 1.8")
    assert "xreset xota.cmc reset xota.nb 0" in text and "300.000n 1.8 300.100n 0" in lines["vreset"]
    assert f"tran 0.100n {(startup.RELEASE + CLOCKS * startup.PERIOD) * 1e9:.3f}n" in text


@pytest.fixture
def inputs(tmp_path):
    header = tmp_path / "tt.spice"
    header.write_text(".param vdd=1.8\n")
    ota, array, _ = stand_ins(tmp_path)
    return ["--header", str(header), "--netlist", str(ota), "--array", str(array)]


def test_main_fails_on_a_missing_netlist(tmp_path, inputs, capsys):
    assert startup.main(inputs + ["--netlist", str(tmp_path / "none.spice"), "--dir", str(tmp_path)]) == 1
    assert "none.spice is missing" in capsys.readouterr().err


def test_main_fails_on_a_failed_run(tmp_path, inputs, monkeypatch, capsys):
    def failed(*arguments):
        raise SpiceError("ngspice failed")
    monkeypatch.setattr(startup, "run", failed)
    assert startup.main(inputs + ["--dir", str(tmp_path)]) == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_main_fails_when_a_figure_never_settles(tmp_path, inputs, monkeypatch, capsys):
    never = startup.Startup(0.0, None, 0.0, 0.0, (0.0, 0.0), 0.0, 0.66)
    settled = startup.Startup(6.7e-8, 1e-7, 2e-7, 0.0, (0.0, 0.0), 0.0, 0.66)
    monkeypatch.setattr(startup, "simulate", lambda *arguments: never)
    assert startup.main(inputs + ["--dir", str(tmp_path)]) == 1
    assert "never" in capsys.readouterr().out
    monkeypatch.setattr(startup, "simulate", lambda *arguments: settled)
    assert startup.main(inputs + ["--dir", str(tmp_path)]) == 0


def test_main_refuses_unknown_runs_and_bad_options(tmp_path):
    for argv in (["nowhere"], ["--clocks", str(startup.HOLD)], ["--fast", "60", "--fast-period", "1e-7"],
                 ["--fast-period", "2e-7"], ["--reset", "-1e-9"]):
        with pytest.raises(SystemExit):
            startup.main(argv + ["--dir", str(tmp_path)])
