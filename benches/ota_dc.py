"""ota_dc: the OTA's differential open-loop DC gain at several points of its output range.

A proportional and integral servo on the gates GP and GN holds Vod DELTA below and above each
point, and the gain is the change of Vod over the change of the servo's drive. The bench also
prints the current from VDD and IBIAS, the current in power-down, and the operating point at
Vod = 0 that make check-ota reads.

Outside signoff: .venv/bin/python benches/ota_dc.py --header H --netlist N --dir D --vdd 1.8
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sugarcells.params import ParameterError, load  # noqa: E402
from sugarcells.spice import SpiceError, run, signoff_options, signoff_paths, subckt  # noqa: E402

CELL = "ota"
PORTS = ["VDD", "VSS", "IBIAS", "PD", "PD_B", "INP", "INN", "GP", "GN", "OUTP", "OUTN", "VCM",
         "PHC", "CM1", "CM1_B", "CM2", "CM2_B"]
VCM = 0.9
PARAMS = ROOT / "cells/ota.toml"
# Vod at Vr = 0.2 V: the domain's range is +-1.5 Vr
INSIDE = (-0.3, -0.15, 0.0, 0.15, 0.3)
BEYOND = (-0.6, 0.6)
POINTS = tuple(sorted(INSIDE + BEYOND))
DELTA = 0.01
SETTLE = 3e-6
PLATEAU = 4e-6
# the integral term lets the servo settle inside a plateau although the OTA's own pole lies below 1 MHz
KP = 2e-3
KI = 1e4
# CMC is held only by capacitors and leakage, so the operating point starts it near its steady state.
# A run started in power-down failed to converge at ss_cold, and one that left CMC to leakage failed at tt.
CMC_START = 0.65
# the IBIAS source's current falls off over this much of the pin's distance from VDD (V)
COMPLIANCE = 0.05
# the target moves in a ramp, because a step of it through KP failed to converge at ff_hot
RAMP = 200e-9
NOISE_CURRENT = 1e-12
# devices whose operating point the hand calculation reads, on the side of OUTN
OP_DEVICES = {
    "input": ("xminput_p", "nfet"),
    "cascode_n": ("xmcascode_n_p", "nfet"),
    "cascode_p": ("xmcascode_p_p", "pfet"),
    "load": ("xmload_p", "pfet"),
}
FIGURES = ("gm", "gds", "gmbs", "id")


class BenchError(Exception):
    pass


def ibias_source(ibias):
    """IBIAS from VDD, whose current ends as the pin reaches VDD, as every OTA bench draws it."""
    return f"bibias vdd ibias i = {ibias:g} * tanh(max(v(vdd, ibias), 0) / {COMPLIANCE})"


def targets():
    """(start, target) of every plateau: DELTA below and above each point."""
    found = []
    for index, point in enumerate(POINTS):
        for sign, step in ((-1, 0), (1, 1)):
            found.append((SETTLE + (2 * index + step) * PLATEAU, point + sign * DELTA))
    return found


def clock(vdd, delay, hold, invert=False):
    """PWL of a 45 ns pulse in every 100 ns clock until SETTLE, then high (hold) or low."""
    high, low = (0.0, vdd) if invert else (vdd, 0.0)
    points = [(0.0, low)]
    start = delay
    while start + 45e-9 < SETTLE - 100e-9:
        points += [(start, low), (start + 0.2e-9, high), (start + 45e-9, high), (start + 45.2e-9, low)]
        start += 100e-9
    if hold:
        points += [(start, low), (start + 0.2e-9, high)]
    return " ".join(f"{time * 1e9:.1f}n {level:g}" for time, level in points)


def deck(header, netlist, vdd, ibias, output, op_output, current_output):
    plateaus = targets()
    pwl = ["0 0"]
    for start, target in plateaus:
        pwl += [f"{start * 1e9:.3f}n {pwl[-1].split()[1]}", f"{start * 1e9 + RAMP * 1e9:.3f}n {target:.6f}"]
    stop = plateaus[-1][0] + PLATEAU
    nodes = {name: name.lower() for name in PORTS}
    nodes["VSS"] = "0"
    saves = []
    for name, (device, kind) in OP_DEVICES.items():
        model = f"@m.xdut.{device}.msky130_fd_pr__{kind}_01v8"
        saves += [f"{model}[{figure}]" for figure in FIGURES]
    lines = [
        "* ota_dc: open-loop gain of the OTA with a proportional and integral servo",
        f".include {header}",
        f".include {netlist}",
        f"xdut {' '.join(nodes[name] for name in PORTS)} {CELL}",
        f"vvdd vdd 0 {vdd}",
        f"vvcm vcm 0 {VCM}",
        "* IBIAS from VDD, whose current ends as the pin reaches VDD",
        ibias_source(ibias),
        "cibias ibias 0 10f",
        "vpd pd 0 0",
        f"vpdb pd_b 0 {vdd}",
        "vinp inp vcm 0",
        "vinn inn vcm 0",
        "vphc phc 0 0",
        f"vcm1 cm1 0 pwl({clock(vdd, 52e-9, False)})",
        f"vcm1b cm1_b 0 pwl({clock(vdd, 52e-9, False, invert=True)})",
        f"vcm2 cm2 0 pwl({clock(vdd, 2e-9, True)})",
        f"vcm2b cm2_b 0 pwl({clock(vdd, 2e-9, True, invert=True)})",
        "* the servo",
        f"vtarget target 0 pwl({' '.join(pwl)})",
        "be e 0 v = v(target) - v(outp, outn)",
        "cint int 0 1",
        f"bint 0 int i = {KI:g} * v(e)",
        f"bf f 0 v = {KP:g} * v(e) + v(int)",
        f"bgp gp 0 v = {VCM} + v(f) / 2",
        f"bgn gn 0 v = {VCM} - v(f) / 2",
        "* reltol 1e-6 failed to converge at ff_hot; F comes from the servo's own state, so 1e-5 of Vod is enough",
        ".options reltol=1e-5 vntol=1e-9 abstol=1e-13",
        f".ic v(xdut.cmc)={CMC_START} v(int)=0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"save v(outp) v(outn) v(int) v(e) i(vvdd) v(ibias) {' '.join(saves)}",
        f"tran 1n {stop * 1e9:.0f}n 0 10n",
        f"wrdata {output} v(outp) v(outn) v(int) v(e)",
        f"wrdata {op_output} {' '.join(saves)}",
        f"wrdata {current_output} i(vvdd) v(ibias)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def powerdown_deck(header, netlist, vdd, ibias, output):
    """Operating point with PD high, every clock low (the CM _B pins high), IBIAS still driven.

    The inputs INP and INN sit at VCM, as the summing nodes' switches will park them; GP and
    GN are left to the OTA's own power-down switches, as in the converter.
    """
    nodes = {name: name.lower() for name in PORTS}
    nodes["VSS"] = "0"
    lines = [
        "* ota_powerdown: the OTA in power-down",
        f".include {header}",
        f".include {netlist}",
        f"xdut {' '.join(nodes[name] for name in PORTS)} {CELL}",
        f"vvdd vdd 0 {vdd}",
        f"vvcm vcm 0 {VCM}",
        ibias_source(ibias),
        f"vpd pd 0 {vdd}",
        "vpdb pd_b 0 0",
        "vinp inp vcm 0",
        "vinn inn vcm 0",
        "vphc phc 0 0",
        "vcm1 cm1 0 0",
        f"vcm1b cm1_b 0 {vdd}",
        "vcm2 cm2 0 0",
        f"vcm2b cm2_b 0 {vdd}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "op",
        f"wrdata {output} i(vvdd) v(ibias) i(vvcm)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read(path, columns):
    try:
        data = np.atleast_2d(np.loadtxt(path, skiprows=1))
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: no waveform ({error})") from None
    if data.shape[1] != columns + 1 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected a scale and {columns} finite columns, got shape {data.shape}")
    return data


def gains(data):
    """Gain of every point from the ends of its two plateaus: (point, gain) pairs."""
    time, out_p, out_n, integral, error = data.T
    found = []
    for index, point in enumerate(POINTS):
        ends = []
        for step in (0, 1):
            end = SETTLE + (2 * index + step + 1) * PLATEAU
            if end > time[-1] + 1e-12:
                raise BenchError(f"the run ends at {time[-1]:.3g} s, before the plateau that ends at {end:.3g} s")
            at = lambda wave: float(np.interp(end, time, wave))  # noqa: E731
            vod = at(out_p) - at(out_n)
            residual = at(error)
            if abs(residual) > 0.1 * DELTA:
                raise BenchError(f"the servo is {residual:.3g} V off its target at {end:.3g} s (point {point:g} V)")
            ends.append((vod, KP * residual + at(integral)))
        (vod_low, f_low), (vod_high, f_high) = ends
        if f_high == f_low or not math.isfinite(f_high - f_low):
            raise BenchError(f"no change of the gate drive at the point {point:g} V")
        gain = (vod_high - vod_low) / (f_high - f_low)
        if gain <= 0:
            raise BenchError(f"the gain at the point {point:g} V is {gain:.3g}, not positive")
        found.append((point, gain))
    return found


def summary(found):
    """Least and greatest gain of the points INSIDE, 1/least - 1/greatest, and the least gain BEYOND.

    found holds (point, gain) pairs, and every point of INSIDE and BEYOND must be among them.
    """
    gains = dict(found)
    missing = [point for point in INSIDE + BEYOND if point not in gains]
    if missing:
        raise BenchError(f"no gain at the points {', '.join(f'{point:g}' for point in missing)} V")
    inside = [gains[point] for point in INSIDE]
    least, greatest = min(inside), max(inside)
    return least, greatest, 1 / least - 1 / greatest, min(gains[point] for point in BEYOND)


def operating_point(path, data_time):
    """gm, gds, gmbs and id of each OP_DEVICES entry at the end of the Vod = 0 point's plateaus."""
    data = read(path, len(FIGURES) * len(OP_DEVICES))
    index = POINTS.index(0.0)
    end = SETTLE + (2 * index + 1) * PLATEAU
    values = {}
    for column, name in enumerate(OP_DEVICES):
        for offset, figure in enumerate(FIGURES):
            values[f"{name}_{figure}"] = float(np.interp(end, data[:, 0], data[:, 1 + len(FIGURES) * column + offset]))
    return values


def currents(path, vdd, ibias):
    """Current from VDD (mean over the last plateau, or the operating point) and into IBIAS, in A.

    The IBIAS pin's current is that of the bench's source at the pin's level.
    """
    data = read(path, 2 if path.name != "powerdown.txt" else 3)
    time = data[:, 0]
    if path.name == "powerdown.txt":
        rows = data[-1:]
    else:
        last = SETTLE + (2 * len(POINTS) - 1) * PLATEAU
        rows = data[time >= last]
        if len(rows) < 10:
            raise BenchError(f"{path}: too few points on the last plateau")
    supply = float(np.mean(-rows[:, 1]))
    pin = float(np.mean(ibias * np.tanh(np.maximum(vdd - rows[:, 2], 0) / COMPLIANCE)))
    # a picoampere either way is the solver's noise on a power-down operating point
    if supply < -NOISE_CURRENT:
        raise BenchError(f"{path}: the supply current is negative ({supply:.3g} A)")
    return supply, pin


def vcm_current(path):
    """Current out of the VCM pin into the OTA in power-down, in A (the third column of the operating point)."""
    return float(-read(path, 3)[-1, 3])


def main(argv=None):
    parser = argparse.ArgumentParser()
    signoff_options(parser, vdd=True)
    parser.add_argument("--params", default=str(PARAMS))
    arguments = parser.parse_args(argv)
    try:
        folder, header, netlist = signoff_paths(arguments, vdd=True)
        try:
            ibias = load(arguments.params).ibias_ua * 1e-6
        except ParameterError as error:
            raise BenchError(str(error)) from None
        names, _ = subckt(netlist, CELL)
        if names != PORTS:
            raise BenchError(f"{CELL} has the ports {' '.join(names)}, not {' '.join(PORTS)}")
        output, op_output, current_output, pd_output = (folder / f"{name}.txt" for name in ("servo", "op", "current", "powerdown"))
        run(folder, "ota_dc", deck(header, netlist, arguments.vdd, ibias, output.name, op_output.name, current_output.name),
            [output.name, op_output.name, current_output.name])
        run(folder, "ota_powerdown", powerdown_deck(header, netlist, arguments.vdd, ibias, pd_output.name), [pd_output.name])
        data = read(output, 4)
        found = gains(data)
        least, greatest, spread, beyond = summary(found)
        op = operating_point(op_output, data[:, 0])
        active, active_ibias = currents(current_output, arguments.vdd, ibias)
        down, down_ibias = currents(pd_output, arguments.vdd, ibias)
        down_vcm = vcm_current(pd_output)
    except (BenchError, SpiceError) as error:
        print(f"ota_dc: {error}", file=sys.stderr)
        return 1

    for point, gain in found:
        print(f"gain at Vod {point:+.2f} V: {20 * math.log10(gain):.2f} dB")
    print(f"gain_db = {20 * math.log10(least):.3f}")
    print(f"gain_db_max = {20 * math.log10(greatest):.3f}")
    print(f"gain_spread = {spread:.3e}")
    print(f"gain_db_beyond = {20 * math.log10(beyond):.3f}")
    print(f"current_ua = {1e6 * (active + active_ibias):.3f}")
    print(f"current_vdd_ua = {1e6 * active:.3f}")
    print(f"current_ibias_ua = {1e6 * active_ibias:.3f}")
    print(f"powerdown_current_ua = {1e6 * (down + down_ibias):.5f}")
    print(f"powerdown_vdd_ua = {1e6 * down:.5f}")
    print(f"powerdown_ibias_ua = {1e6 * down_ibias:.5f}")
    print(f"powerdown_vcm_ua = {1e6 * down_vcm:.5f}")
    for name, value in op.items():
        print(f"op_{name} = {value:.5e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
