"""The OTA benches' own arithmetic on waveforms written here: gains from the servo's plateaus,
the least and greatest of them inside the domain's range, the currents, the integrator's states,
transfers, settling error, decks and options, and their refusals of missing or garbled runs.
No ngspice runs here (tests/test_ota_offset.py runs the offset deck on stand-ins)."""

import importlib.util
import math
import sys
import types
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from studies.budget.settling import Sample, SettlingError, Transfer
from sugarcells.integrator import Split, WiringError

ROOT = Path(__file__).resolve().parents[1]


def bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


dc = bench("ota_dc")
integrator = bench("ota_integrator")


def servo_run(gains, residual=0.0):
    """Rows of (time, out_p, out_n, integral, error) with Vod = gain F at the end of every plateau."""
    rows = [(0.0, 0.9, 0.9, 0.0, 0.0)]
    for index, point in enumerate(dc.POINTS):
        for step, sign in ((0, -1), (1, 1)):
            end = dc.SETTLE + (2 * index + step + 1) * dc.PLATEAU
            vod = point + sign * dc.DELTA
            drive = vod / gains[index] - dc.KP * residual
            rows.append((end - 1e-9, 0.9 + vod / 2, 0.9 - vod / 2, drive, residual))
            rows.append((end, 0.9 + vod / 2, 0.9 - vod / 2, drive, residual))
    return np.array(rows)


def gains_at(inside, beyond=(2000.0, 2000.0)):
    """Gains in the order of dc.POINTS from those of dc.INSIDE and dc.BEYOND."""
    by_point = dict(zip(dc.INSIDE, inside)) | dict(zip(dc.BEYOND, beyond))
    return [by_point[point] for point in dc.POINTS]


def test_points():
    assert dc.INSIDE == (-0.3, -0.15, 0.0, 0.15, 0.3)
    assert dc.BEYOND == (-0.6, 0.6)
    assert dc.POINTS == (-0.6, -0.3, -0.15, 0.0, 0.15, 0.3, 0.6)


def test_gains_from_plateaus():
    wanted = [1000.0, 2000.0, 2500.0, 3000.0, 2600.0, 2100.0, 1500.0]
    found = dc.gains(servo_run(wanted))
    assert [point for point, _ in found] == list(dc.POINTS)
    assert [gain for _, gain in found] == pytest.approx(wanted, rel=1e-9)


# the least and greatest inside come from either end of the range, and the points beyond never count
@pytest.mark.parametrize("inside, beyond", [
    ([1000.0, 3000.0, 2000.0, 2000.0, 2000.0], (500.0, 4000.0)),
    ([2000.0, 2000.0, 2000.0, 3000.0, 1000.0], (4000.0, 500.0)),
    ([3000.0, 2000.0, 2000.0, 2000.0, 1000.0], (600.0, 500.0)),
])
def test_least_and_greatest_in_either_order(inside, beyond):
    least, greatest, spread, worst = dc.summary(dc.gains(servo_run(gains_at(inside, beyond))))
    assert least == pytest.approx(1000.0)
    assert greatest == pytest.approx(3000.0)
    assert spread == pytest.approx(1 / 1000 - 1 / 3000)
    assert worst == pytest.approx(500.0)


def test_flat_gain_has_no_spread():
    least, greatest, spread, worst = dc.summary(dc.gains(servo_run([2000.0] * 7)))
    assert least == pytest.approx(2000.0) and greatest == pytest.approx(2000.0)
    assert spread == pytest.approx(0.0, abs=1e-12)
    assert worst == pytest.approx(2000.0)


def test_no_gain_is_refused():
    with pytest.raises(dc.BenchError, match="no gain"):
        dc.summary([])


@pytest.mark.parametrize("dropped", [0.0, 0.3, -0.6])
def test_missing_point_is_refused(dropped):
    found = [(point, 2000.0) for point in dc.POINTS if point != dropped]
    with pytest.raises(dc.BenchError, match=f"no gain at the points {dropped:g} V"):
        dc.summary(found)


@pytest.mark.parametrize("residual, refused", [(0.99 * 0.1 * dc.DELTA, False), (1.01 * 0.1 * dc.DELTA, True)])
def test_servo_off_its_target(residual, refused):
    data = servo_run([2000.0] * 7, residual)
    if refused:
        with pytest.raises(dc.BenchError, match="off its target"):
            dc.gains(data)
    else:
        assert len(dc.gains(data)) == 7


def test_run_that_ends_early_is_refused():
    data = servo_run([2000.0] * 7)
    with pytest.raises(dc.BenchError, match="before the plateau"):
        dc.gains(data[:-3])


def test_negative_gain_is_refused():
    with pytest.raises(dc.BenchError, match="not positive"):
        dc.gains(servo_run([2000.0, -2000.0, 2000.0, 2000.0, 2000.0, 2000.0, 2000.0]))


@pytest.mark.parametrize("text", [None, "", "time a b\n1 2\n", "time a b\n1 2 nan\n", "time a b\n1 x 3\n"])
def test_missing_or_garbled_waveform(tmp_path, text):
    path = tmp_path / "servo.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(dc.BenchError):
        dc.read(path, 2)


def test_currents(tmp_path):
    # the last plateau at 90 uA from VDD (ngspice gives the source's current as negative), the
    # IBIAS pin 1 V below VDD, where the source gives its whole current
    last = dc.SETTLE + (2 * len(dc.POINTS) - 1) * dc.PLATEAU
    times = np.linspace(last, last + dc.PLATEAU, 20)
    path = tmp_path / "current.txt"
    path.write_text("time i v\n" + "".join(f"{t:.9e} -9e-05 0.8\n" for t in times))
    supply, pin = dc.currents(path, 1.8, 2.4e-6)
    assert supply == pytest.approx(90e-6)
    assert pin == pytest.approx(2.4e-6)


def test_negative_supply_current_is_refused(tmp_path):
    last = dc.SETTLE + (2 * len(dc.POINTS) - 1) * dc.PLATEAU
    path = tmp_path / "current.txt"
    path.write_text("time i v\n" + "".join(f"{last + k * 1e-7:.9e} 1e-05 0.8\n" for k in range(20)))
    with pytest.raises(dc.BenchError, match="negative"):
        dc.currents(path, 1.8, 2.4e-6)


FAST = integrator.schedule(integrator.SLOW * integrator.PERIOD, integrator.PERIOD)
SLOW = integrator.schedule(integrator.SLOW * integrator.PERIOD, integrator.SLOW * integrator.PERIOD)
PHIT = integrator.schedule(integrator.PERIOD)
LONG_PHI_A = integrator.split(0.62, 0.67, 0.68, 0.70, 0.73)
SHORT_PHI_A = integrator.split(0.47, 0.52, 0.53, 0.55, 0.58)
SETUP = integrator.Setup(Path("run"), Path("header.spice"), Path("ota.spice"), Path("array.spice"), ["VSS"], 1.8,
                         2.4e-6)
# the map's ideal terms and B in u
HIGH, LOW, RADIX = 1.0, -1.0, 5 / 3


def integrator_run(path, values, clocks, split=integrator.SPLIT):
    """A waveform whose Vod / Vr at the end of phiA in each clock is values[k]."""
    rows = [(0.0, 0.9, 0.9, 0.0)]
    for (start, length), u in zip(clocks, values):
        end = start + split.phia[1] * length
        vod = u * integrator.MAPPING.vr
        rows += [(end - 1e-9, 0.9 + vod / 2, 0.9 - vod / 2, 0.0), (end + 1e-9, 0.9 + vod / 2, 0.9 - vod / 2, 0.0)]
    path.write_text("time p n bit\n" + "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))
    return path


def test_schedule():
    assert np.array(FAST) == pytest.approx(np.array([(2e-6, 1e-6), (3e-6, 100e-9)]))
    assert np.array(SLOW) == pytest.approx(np.array([(2e-6, 1e-6), (3e-6, 1e-6)]))
    assert np.array(PHIT) == pytest.approx(np.array([(2e-6, 100e-9)]))


# every deck takes the same steps and stops where phiB of its last clock begins
@pytest.mark.parametrize("clocks, split, text", [
    (FAST, integrator.SPLIT, "tran 0.100n 3072.000n 0 0.500n"),
    (SLOW, integrator.SPLIT, "tran 0.100n 3720.000n 0 0.500n"),
    (PHIT, integrator.SPLIT, "tran 0.100n 2072.000n 0 0.500n"),
    (FAST, SHORT_PHI_A, "tran 0.100n 3052.000n 0 0.500n"),
    (SLOW, SHORT_PHI_A, "tran 0.100n 3520.000n 0 0.500n"),
    (FAST, LONG_PHI_A, "tran 0.100n 3067.000n 0 0.500n"),
])
def test_transient(clocks, split, text):
    assert integrator.transient(clocks, split) == text


def test_bench_names_follow_the_split():
    assert integrator.PHI_A == (0.02, 0.67) == integrator.SPLIT.phia
    assert integrator.PHI_B == (0.72, 0.97) == integrator.SPLIT.phib
    assert integrator.STROBE == (0.73, 0.75) == integrator.SPLIT.strobe
    assert integrator.LATE == (0.78, 0.97) == integrator.SPLIT.late
    assert integrator.PERIOD == 100e-9


def test_split_moves_only_the_inner_edges():
    assert integrator.split(0.67, 0.72, 0.73, 0.75, 0.78) == integrator.SPLIT
    assert LONG_PHI_A == Split(phia=(0.02, 0.62), phib=(0.67, 0.97), strobe=(0.68, 0.70), late=(0.73, 0.97))


# each edge on the next one, and a value that is no number
@pytest.mark.parametrize("edges", [
    (0.52, 0.52, 0.53, 0.55, 0.58),
    (0.02, 0.52, 0.53, 0.55, 0.58),
    (0.47, 0.52, 0.515, 0.55, 0.58),
    (0.47, 0.52, 0.55, 0.55, 0.58),
    (0.47, 0.52, 0.53, 0.58, 0.58),
    (0.47, 0.52, 0.53, 0.55, 0.97),
    (0.47, 0.97, 0.97, 0.98, 0.99),
    (math.nan, 0.52, 0.53, 0.55, 0.58),
    (0.47, 0.52, 0.53, math.nan, 0.58),
])
def test_split_out_of_order_is_refused(edges):
    with pytest.raises(WiringError):
        integrator.split(*edges)


def test_split_with_edges_just_apart():
    found = integrator.split(0.519, 0.52, 0.52, 0.521, 0.522)
    assert found.phia == (0.02, 0.519) and found.strobe == (0.52, 0.521) and found.late == (0.522, 0.97)


@pytest.mark.parametrize("clocks, split", [(FAST, integrator.SPLIT), (SLOW, integrator.SPLIT),
                                           (PHIT, integrator.SPLIT), (FAST, LONG_PHI_A)])
def test_states(tmp_path, clocks, split):
    values = [-1.499, 1.45][:len(clocks)]
    path = integrator_run(tmp_path / "run.txt", values, clocks, split)
    assert integrator.states(path, clocks, split) == pytest.approx(values)


def test_states_of_a_short_run_are_refused(tmp_path):
    path = integrator_run(tmp_path / "run.txt", [-1.499], FAST)
    with pytest.raises(integrator.BenchError, match="before phiA of clock 1"):
        integrator.states(path, FAST)


@pytest.mark.parametrize("text", [None, "time p n\n1 2 3\n", "garbled\n1 2\n", "time p n bit\n1 2 nan 0\n",
                                  "time p n bit\n1 2 x 0\n"])
def test_missing_or_garbled_integrator_run(tmp_path, text):
    path = tmp_path / "run.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(integrator.BenchError):
        integrator.states(path, PHIT)


def ideal_steps(errors=None, offset=0.0):
    """(fast, slow) states of every transfer on the ideal map, fast short of slow by errors[(u0, bit)] of the step."""
    errors = errors or {}
    fast, slow = [], []
    for nominal, bit in integrator.TRANSFERS:
        start = nominal + offset
        settled = HIGH * bit + LOW * (1 - bit) - RADIX * start
        quick = settled - errors.get((nominal, bit), 0.0) * (settled - start)
        fast.append(np.array([start, quick]))
        slow.append(np.array([start, settled]))
    return fast, slow


def test_transfers_and_their_bits():
    assert integrator.TRANSFERS == ((-1.5, 0), (-0.9, 0), (-0.2, 0), (-0.2, 1), (0.2, 0), (0.2, 1), (0.9, 1), (1.5, 1))
    assert integrator.LARGEST == ((-1.5, 0), (1.5, 1))
    assert integrator.PHIT_INPUTS == (0.0, 1.3, 3.0)
    fast, slow = ideal_steps()
    ends = [states[1] for states in slow]
    assert max(abs(end) for end in ends) == pytest.approx(1.5)
    steps = [abs(states[1] - states[0]) for states in slow]
    assert steps[0] == pytest.approx(3.0) and steps[-1] == pytest.approx(3.0)
    assert sorted(steps)[-3] < 3.0


def test_steps_take_the_printed_values():
    fast, slow = ideal_steps(offset=1.23456789e-4)
    steps = integrator.steps_of(fast, slow)
    assert [(step.nominal, step.bit) for step in steps] == list(integrator.TRANSFERS)
    assert steps[0].start == -1.4998765
    assert steps[0].slow == round(1.5 - 5 / 3 * 1.23456789e-4, 7)


# phiT runs alike in both decks, so their starts must agree
@pytest.mark.parametrize("apart, refused", [(0.99e-6, False), (1.01e-6, True), (-1.01e-6, True)])
def test_fast_and_slow_starts_must_agree(apart, refused):
    fast, slow = ideal_steps()
    fast[4] = fast[4] + np.array([apart, 0.0])
    if refused:
        with pytest.raises(integrator.BenchError, match="from u0 = 0.2 starts at"):
            integrator.steps_of(fast, slow)
    else:
        assert len(integrator.steps_of(fast, slow)) == 8


def test_steps_need_every_transfer():
    fast, slow = ideal_steps()
    with pytest.raises(ValueError):
        integrator.steps_of(fast[:-1], slow)


# the larger of the two largest steps' errors, from either of them, and never a smaller step's
@pytest.mark.parametrize("errors, worst", [
    ({(-1.5, 0): 0.004, (1.5, 1): 0.007, (-0.2, 1): 0.05}, 0.007),
    ({(-1.5, 0): 0.007, (1.5, 1): 0.004, (0.9, 1): 0.05}, 0.007),
    ({(-1.5, 0): -0.007, (1.5, 1): 0.004}, 0.007),
    ({(-1.5, 0): 0.0101, (1.5, 1): 0.0099}, 0.0101),
])
def test_settling_error_of_the_largest_steps(errors, worst):
    steps = integrator.steps_of(*ideal_steps(errors))
    assert integrator.settling_error(steps) == pytest.approx(worst, rel=1e-5)


@pytest.mark.parametrize("index, step, refused", [(0, 1.49, True), (0, 1.51, False), (7, 1.49, True), (7, 1.51, False)])
def test_settling_of_a_step_too_small_is_refused(index, step, refused):
    fast, slow = ideal_steps()
    start = slow[index][0]
    end = start + step if start < 0 else start - step
    slow[index] = np.array([start, end])
    fast[index] = np.array([start, end])
    steps = integrator.steps_of(fast, slow)
    if refused:
        with pytest.raises(integrator.BenchError, match="steps by only"):
            integrator.settling_error(steps)
    else:
        assert integrator.settling_error(steps) == 0.0


def test_settling_error_needs_both_largest_steps():
    steps = integrator.steps_of(*ideal_steps())[:-1]
    with pytest.raises(integrator.BenchError, match="0 transfers from u0 = 1.5 with b = 1"):
        integrator.settling_error(steps)


def test_samples_take_the_starts_of_the_same_input():
    steps = integrator.steps_of(*ideal_steps(offset=0.001))
    samples = integrator.samples_of(steps, [np.array([-1.48]), np.array([-0.19]), np.array([1.47])])
    assert samples == [(0.0, -1.48, -1.499), (1.3, -0.19, -0.199), (3.0, 1.47, 1.501)]


def test_samples_without_a_transfer_from_their_input_are_refused():
    steps = [step for step in integrator.steps_of(*ideal_steps()) if step.nominal != -0.2]
    with pytest.raises(integrator.BenchError, match="no transfer starts from x = 1.3"):
        integrator.samples_of(steps, [np.array([-1.48]), np.array([-0.19]), np.array([1.47])])


def stand_in_fit(monkeypatch, figures=None, error=None):
    """studies.budget.settling with a settling_figures that records its input and returns figures."""
    module = types.ModuleType("studies.budget.settling")
    module.Transfer, module.Sample, module.SettlingError = Transfer, Sample, SettlingError
    module.calls = []

    def settling_figures(transfers, samples):
        module.calls.append((transfers, samples))
        if error:
            raise SettlingError(error)
        return figures if figures is not None else {"beta_fast": 1.6461, "settling_residual": 0.06608}
    module.settling_figures = settling_figures
    monkeypatch.setitem(sys.modules, "studies.budget.settling", module)
    return module


def stand_in_runs(monkeypatch, fast, slow, phit):
    def simulate(setup, clocks, runs, tag):
        assert tag in ("fast", "slow", "phit")
        assert clocks == {"fast": FAST, "slow": SLOW, "phit": PHIT}[tag]
        if tag == "phit":
            assert runs == [(0.0, 0), (1.3, 0), (3.0, 0)]
        else:
            assert [(round(x, 9), bit) for x, bit in runs] == [(0.0, 0), (0.6, 0), (1.3, 0), (1.3, 1), (1.7, 0),
                                                              (1.7, 1), (2.4, 1), (3.0, 1)]
        return {"fast": fast, "slow": slow, "phit": phit}[tag]
    monkeypatch.setattr(integrator, "simulate", simulate)


# the lines that the log readers take, with the fit's figures in its order and the settling error last
def test_settling_prints_data_lines_and_figures(monkeypatch, capsys):
    fast, slow = ideal_steps({(-1.5, 0): 0.0101, (1.5, 1): 0.004})
    fast[0], slow[0] = np.array([-1.499213, 1.468874]), np.array([-1.499213, 1.48967])
    phit = [np.array([-1.482]), np.array([-0.195]), np.array([1.481])]
    stand_in_runs(monkeypatch, fast, slow, phit)
    module = stand_in_fit(monkeypatch)
    integrator.settling(SETUP)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "transfer: u0 -1.4992130 b 0 fast 1.4688740 slow 1.4896700"
    assert lines[1] == "transfer: u0 -0.9000000 b 0 fast 0.5000000 slow 0.5000000"
    assert lines[3] == "transfer: u0 -0.2000000 b 1 fast 1.3333333 slow 1.3333333"
    assert lines[8:11] == ["phiT: x 0 fast -1.4820000 slow -1.4992130", "phiT: x 1.3 fast -0.1950000 slow -0.2000000",
                           "phiT: x 3 fast 1.4810000 slow 1.5000000"]
    assert lines[11:] == ["beta_fast = 1.646100e+00", "settling_residual = 6.608000e-02", "settling_error = 6.9578e-03"]
    ((transfers, samples),) = module.calls
    assert transfers[0] == Transfer(start=-1.499213, bit=0, fast=1.468874, slow=1.48967)
    assert transfers[3] == Transfer(start=-0.2, bit=1, fast=1.3333333, slow=1.3333333)
    assert samples[1] == Sample(x=1.3, fast=-0.195, slow=-0.2)


def test_settling_error_just_past_one_percent(monkeypatch, capsys):
    stand_in_runs(monkeypatch, *ideal_steps({(-1.5, 0): 0.0101, (1.5, 1): 0.0099}),
                  [np.array([-1.5]), np.array([-0.2]), np.array([1.5])])
    stand_in_fit(monkeypatch)
    integrator.settling(SETUP)
    assert capsys.readouterr().out.splitlines()[-1] == "settling_error = 1.0100e-02"


@pytest.mark.parametrize("figures, error, message", [
    (None, "the transfers fix only 2 of B, t1 and t0", "settling fit: the transfers fix only 2"),
    ({"beta_fast": 1.6, "residual_max": math.nan}, None, "settling fit: residual_max is nan"),
    ({"beta_fast": math.inf}, None, "settling fit: beta_fast is inf"),
    ({}, None, "settling fit: no figure"),
])
def test_settling_fit_that_fails_is_refused(monkeypatch, figures, error, message):
    stand_in_runs(monkeypatch, *ideal_steps(), [np.array([-1.5]), np.array([-0.2]), np.array([1.5])])
    stand_in_fit(monkeypatch, figures, error)
    with pytest.raises(integrator.BenchError, match=message):
        integrator.settling(SETUP)


def test_settling_without_the_fit_is_refused(monkeypatch):
    stand_in_runs(monkeypatch, *ideal_steps(), [np.array([-1.5]), np.array([-0.2]), np.array([1.5])])
    monkeypatch.setitem(sys.modules, "studies.budget.settling", None)
    with pytest.raises(integrator.BenchError, match="no settling fit"):
        integrator.settling(SETUP)


def test_deck_holds_the_ota_and_the_ideal_amplifier():
    text = integrator.deck(SETUP, FAST, ["tran 1n 2n"])
    lines = text.splitlines()
    assert ".param ideal=0" in lines
    assert "xota vdd 0 ibias pd pd_b ota_inp ota_inn gp gn ota_outp ota_outn vcm phc cm1 cm1_b cm2 cm2_b ota" in lines
    for name, node in (("inp", "ci_n_top"), ("inn", "ci_p_top"), ("outp", "out_p"), ("outn", "out_n")):
        assert f"rota_{name} ota_{name} {node} r={{ideal ? 1e12 : 1}}" in lines
    assert "bamp 0 amp i = {ideal} * (1 - v(phic)) * 1e+06 * v(ci_p_top, ci_n_top)" in lines
    assert "camp amp 0 0.000159155" in lines
    assert "ramp_p amp_p out_p r={ideal ? 1 : 1e12}" in lines and "ramp_n amp_n out_n r={ideal ? 1 : 1e12}" in lines
    # nothing but those resistors and the switches reaches the loop's nodes from either amplifier
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "be":
            assert not {"out_p", "out_n", "ci_p_top", "ci_n_top"} & set(fields[1:3]), line
    assert "vbit bit 0 0" in lines and not any(line.startswith("bcmp") for line in lines)
    assert "xsn_p ci_p_bot sw out_p 0 sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.15 nf=1" in lines
    assert lines[-4:] == ["option numdgt=12", "tran 1n 2n", ".endc", ".end"]


def test_deck_follows_the_split():
    setup = replace(SETUP, split=LONG_PHI_A)
    lines = integrator.deck(setup, PHIT, []).splitlines()
    phases = {line.split()[0]: line for line in lines if line.split()[:1] and line.split()[0] in
              ("vphia", "vphib", "vstrobe", "vlate")}
    assert phases["vphia"] == "vphia phia 0 pwl(0 0 2002.000n 0 2002.100n 1 2062.000n 1 2062.100n 0)"
    assert phases["vphib"] == "vphib phib 0 pwl(0 0 2067.000n 0 2067.100n 1 2097.000n 1 2097.100n 0)"
    assert phases["vstrobe"] == "vstrobe strobe 0 pwl(0 0 2068.000n 0 2068.100n 1 2070.000n 1 2070.100n 0)"
    assert phases["vlate"] == "vlate late 0 pwl(0 0 2073.000n 0 2073.100n 1 2097.000n 1 2097.100n 0)"
    # CM2 closes with every phiA, those of the prelude at PERIOD among them
    cm2 = next(line for line in lines if line.startswith("vcm2 "))
    assert "2.000n 0 2.100n 1.8 62.000n 1.8 62.100n 0" in cm2 and "2062.000n 1.8 2062.100n 0" in cm2


def test_forced_runs():
    lines = integrator.forced_runs([(0.0, 0, "a.txt"), (3.0, 1, "b.txt")], "tran 1n 2n")
    assert lines == ["alter vain dc = 0.800000000", "alter vbit dc = 0", "tran 1n 2n",
                     "wrdata a.txt v(out_p) v(out_n) v(bit)",
                     "alter vain dc = 1.400000000", "alter vbit dc = 1", "tran 1n 2n",
                     "wrdata b.txt v(out_p) v(out_n) v(bit)"]


# the ideal run comes from the same circuit, and AIN is set again after reset, which drops alter's values
def test_offset_runs():
    lines = integrator.offset_runs(1.5, ["ota.txt", "ideal.txt"], "tran 1n 2n", "x7")
    assert lines == ["alter vain dc = 1.100000000", "alter vbit dc = 0", "tran 1n 2n",
                     "wrdata ota.txt v(out_p) v(out_n) v(bit)",
                     "let unit_ota = @c.xarray.x7.c1[capacitance]", "print unit_ota",
                     "alterparam ideal=1", "reset",
                     "alter vain dc = 1.100000000", "alter vbit dc = 0", "tran 1n 2n",
                     "wrdata ideal.txt v(out_p) v(out_n) v(bit)",
                     "let unit_ideal = @c.xarray.x7.c1[capacitance]", "print unit_ideal"]


ARRAY_HEAD = ".subckt cap_array CI_P_TOP CI_P_BOT VSS\n"


@pytest.mark.parametrize("body, name", [
    ("X0 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=8 w=8\nX1 CF1_P_TOP CF1_P_BOT sky130_fd_pr__cap_mim_m3_1 l=8 w=8\n", "x1"),
    ("Cw0 CI_P_TOP VSS 1e-15\nX12 CK_N_TOP VSS sky130_fd_pr__cap_mim_m3_1 l=8 w=8\n", "x12"),
    ("X3 CI_P_TOP CI_P_BOT sky130_fd_pr__cap_mim_m3_1 l=8 w=8\nX0 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=8 w=8\n", "x3"),
])
def test_unit_instance(tmp_path, body, name):
    path = tmp_path / "array.spice"
    path.write_text(ARRAY_HEAD + body + ".ends\n")
    assert integrator.unit_instance(path) == name


@pytest.mark.parametrize("body, message", [
    ("X0 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=8 w=8\n", "no sky130_fd_pr__cap_mim_m3_1 off VSS"),
    ("X0 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=8 w=8\nX1 CI_P_TOP CI_P_BOT sky130_fd_pr__cap_mim_m3_2 l=8 w=8\n",
     "X1 is a sky130_fd_pr__cap_mim_m3_2"),
    ("", "no sky130_fd_pr__cap_mim_m3_1 off VSS"),
])
def test_array_without_a_unit_is_refused(tmp_path, body, message):
    path = tmp_path / "array.spice"
    path.write_text(ARRAY_HEAD + body + ".ends\n")
    with pytest.raises(integrator.BenchError, match=message):
        integrator.unit_instance(path)


def test_units_from_the_log(tmp_path):
    path = tmp_path / "offset.log"
    path.write_text("Circuit: ota\nunit_ota = 1.328918917043e-13\nReset re-loads circuit\n"
                    "unit_ideal = 1.328918917044e-13\n")
    assert integrator.read_units(path) == (1.328918917043e-13, 1.328918917044e-13)


@pytest.mark.parametrize("text, message", [
    ("unit_ota = 1.3e-13\n", "no unit_ideal"),
    ("unit_ideal = 1.3e-13\n", "no unit_ota"),
    ("", "no unit_ota and no unit_ideal"),
    ("unit_ota = 1.3e-13\nunit_ideal = 1.3e-13\nunit_ideal = 1.3e-13\n", "unit_ideal printed twice"),
    ("unit_ota = 1.3e-1e3\nunit_ideal = 1.3e-13\n", "unit_ota: cannot parse '1.3e-1e3'"),
])
def test_missing_or_garbled_units_are_refused(tmp_path, text, message):
    path = tmp_path / "offset.log"
    path.write_text(text)
    with pytest.raises(integrator.BenchError, match=message):
        integrator.read_units(path)


# 1e-9 of the larger value apart at most, in either order
@pytest.mark.parametrize("apart, refused", [(0.99e-9, False), (1.01e-9, True), (0.0, False)])
@pytest.mark.parametrize("order", [1, -1])
def test_units_must_agree(apart, refused, order):
    unit = 132.9e-15
    with_ota, ideal = (unit, unit * (1 + apart))[::order]
    if refused:
        with pytest.raises(integrator.BenchError, match="drew different mismatch samples"):
            integrator.check_units(with_ota, ideal)
    else:
        integrator.check_units(with_ota, ideal)


@pytest.mark.parametrize("with_ota, ideal", [(math.nan, 1e-13), (1e-13, math.inf), (0.0, 0.0), (-1e-13, -1e-13)])
def test_units_that_are_no_capacitance_are_refused(with_ota, ideal):
    with pytest.raises(integrator.BenchError, match="not both finite and positive"):
        integrator.check_units(with_ota, ideal)


def bench_files(tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text(f".subckt ota {' '.join(integrator.OTA_PORTS)}\n.ends\n")
    ports = [f"{group}_{half}_{plate}".upper() for group in ("ci", "ck", "cf0", "cf1", "cs") for half in "pn"
             for plate in ("top", "bot")] + ["VSS"]
    array = tmp_path / "array.spice"
    array.write_text(f".subckt cap_array {' '.join(ports)}\n.ends\n")
    return ["--header", str(tmp_path / "header.spice"), "--netlist", str(netlist), "--dir", str(tmp_path / "run"),
            "--vdd", "1.8", "--array", str(array)]


@pytest.mark.parametrize("options, ibias, split", [
    ([], 2.1e-6, integrator.SPLIT),
    (["--ibias", "3.1"], 3.1e-6, integrator.SPLIT),
    (["--split", "0.62,0.67,0.68,0.70,0.73"], 2.1e-6, LONG_PHI_A),
])
def test_study_options(monkeypatch, tmp_path, options, ibias, split):
    found = []
    monkeypatch.setattr(integrator, "settling", found.append)
    assert integrator.main(["settling", *bench_files(tmp_path), *options]) == 0
    (setup,) = found
    assert setup.ibias == pytest.approx(ibias, rel=1e-12)
    assert setup.split == split


@pytest.mark.parametrize("options", [
    ["--split", "0.62,0.67,0.68,0.70"],
    ["--split", "0.62,0.60,0.68,0.70,0.73"],
    ["--split", "0.47,0.52,0.53,0.59,0.58"],
    ["--split", "0.47,0.52,0.53,0.55,0.98"],
    ["--split", "0.47,0.52,x,0.55,0.58"],
    ["--ibias", "0"],
    ["--ibias", "-2.4"],
    ["--ibias", "nan"],
    ["--ibias", "2.4u"],
])
def test_bad_study_options_are_refused(tmp_path, capsys, options):
    with pytest.raises(SystemExit) as exit:
        integrator.main(["settling", *bench_files(tmp_path), *options])
    assert exit.value.code == 2
    assert options[0] in capsys.readouterr().err


def test_clock_levels():
    # high from 0 to 10 ns, and from 20 to 30 ns, with 0.1 ns edges
    text = integrator.level(1.8, [(0, 10e-9), (20e-9, 30e-9)])
    assert text == ("0.000n 1.8 10.000n 1.8 10.100n 0 20.000n 0 20.100n 1.8 30.000n 1.8 30.100n 0")
    inverse = integrator.level(1.8, [(20e-9, 30e-9)], invert=True)
    assert inverse.split()[:2] == ["0.000n", "1.8"]
