"""The OTA benches' own arithmetic on waveforms written here: gains from the servo's plateaus,
the least and greatest of them inside the domain's range, the currents, the integrator's states,
settling errors and decks,
and their refusals of missing or garbled runs. No ngspice runs here; signoff runs the benches."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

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


def integrator_run(path, values, clocks=None):
    """A waveform whose Vod / Vr at the end of phiT and of each later phiA is values[k]."""
    clocks = clocks or integrator.schedule(integrator.PERIOD)
    rows = [(0.0, 0.9, 0.9, 0.0)]
    for (start, length), u in zip(clocks, values):
        end = start + integrator.PHI_A[1] * length
        vod = u * integrator.MAPPING.vr
        rows += [(end - 1e-9, 0.9 + vod / 2, 0.9 - vod / 2, 0.0), (end + 1e-9, 0.9 + vod / 2, 0.9 - vod / 2, 0.0)]
    path.write_text("time p n bit\n" + "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))
    return path


def test_schedule():
    fast = np.array(integrator.schedule(100e-9, first=1e-6))
    assert fast == pytest.approx(np.array([(2e-6, 1e-6), (3e-6, 100e-9), (3.1e-6, 100e-9)]))
    slow = np.array(integrator.schedule(1e-6))
    assert slow == pytest.approx(np.array([(2e-6, 1e-6), (3e-6, 1e-6), (4e-6, 1e-6)]))


@pytest.mark.parametrize("clocks", [integrator.schedule(integrator.PERIOD),
                                    integrator.schedule(integrator.PERIOD, first=integrator.SLOW * integrator.PERIOD)])
def test_states(tmp_path, clocks):
    path = integrator_run(tmp_path / "run.txt", [-1.499, 1.45, -0.1], clocks)
    assert integrator.states(path, clocks) == pytest.approx([-1.499, 1.45, -0.1])


def test_states_of_a_short_run_are_refused(tmp_path):
    clocks = integrator.schedule(integrator.PERIOD)
    path = integrator_run(tmp_path / "run.txt", [-1.499, 1.45], clocks)
    with pytest.raises(integrator.BenchError, match="before phiA"):
        integrator.states(path, clocks)


@pytest.mark.parametrize("text", [None, "time p n\n1 2 3\n", "garbled\n1 2\n", "time p n bit\n1 2 nan 0\n"])
def test_missing_or_garbled_integrator_run(tmp_path, text):
    path = tmp_path / "run.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(integrator.BenchError):
        integrator.states(path, integrator.schedule(integrator.PERIOD))


def test_settling_errors():
    # slow run: u from -1.499 to 1.485, a step of 2.984; the 10 MHz run reaches 1.455, short by 0.030
    fast = [np.array([-1.499, 1.455]), np.array([-0.503, -0.157])]
    slow = [np.array([-1.499, 1.485]), np.array([-0.503, -0.170])]
    errors = integrator.settling_errors((0.0, 1.0), fast, slow)
    assert errors[0] == pytest.approx(-0.030 / 2.984)
    assert errors[1] == pytest.approx(0.013 / 0.333)


@pytest.mark.parametrize("step, refused", [(0.099, True), (0.101, False)])
def test_settling_of_a_step_too_small_is_refused(step, refused):
    fast, slow = [np.array([0.0, step])], [np.array([0.0, step])]
    if refused:
        with pytest.raises(integrator.BenchError, match="steps by only"):
            integrator.settling_errors((0.0,), fast, slow)
    else:
        assert integrator.settling_errors((0.0,), fast, slow) == [0.0]


def test_ideal_deck_has_no_ota(tmp_path):
    clocks = integrator.schedule(integrator.PERIOD)
    ports = ["VSS"]
    common = ("header.spice", "ota.spice", "array.spice", ports, 1.8, 4.5e-6, clocks, (1.5,), ["x.txt"])
    with_ota = integrator.deck(*common)
    ideal = integrator.deck(*common, ideal=True)
    assert "xota " in with_ota and "xota" not in ideal
    assert "bamp 0 amp i = (1 - v(phic)) * 1e+06 * v(ci_p_top, ci_n_top)" in ideal
    assert "camp amp 0 0.000159155" in ideal
    assert "xsn_p " in ideal and "xsp_n " in ideal
    assert "alter vain dc = 1.100000000" in ideal


def test_clock_levels():
    # high from 0 to 10 ns, and from 20 to 30 ns, with 0.1 ns edges
    text = integrator.level(1.8, [(0, 10e-9), (20e-9, 30e-9)])
    assert text == ("0.000n 1.8 10.000n 1.8 10.100n 0 20.000n 0 20.100n 1.8 30.000n 1.8 30.100n 0")
    inverse = integrator.level(1.8, [(20e-9, 30e-9)], invert=True)
    assert inverse.split()[:2] == ["0.000n", "1.8"]
