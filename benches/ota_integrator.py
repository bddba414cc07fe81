"""ota_settling and ota_offset: the OTA in the integrator with the extracted cap_array.

The array is wired as benches/array_map.py wires it, with the OTA in place of the ideal
amplifier and a transmission gate as Ci's series switch. settling compares the largest step
of the map at 10 MHz with the same run clocked SLOW times slower, and offset reads x(0) at
x = 3/2 with the OTA and again with an ideal amplifier.

Outside signoff:
    .venv/bin/python benches/ota_integrator.py settling|offset --header H --netlist N --dir D --vdd 1.8 [--array PATH]
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ota_dc import CMC_START, ibias_source  # noqa: E402
from sugarcells.integrator import GROUPS, HALVES, comparator, controls, half_switches, levels, runs  # noqa: E402
from sugarcells.model import Mapping  # noqa: E402
from sugarcells.params import ParameterError, load  # noqa: E402
from sugarcells.spice import SpiceError, run, signoff_options, signoff_paths, subckt  # noqa: E402

CELL = "ota"
ARRAY = "cap_array"
ARRAY_NETLIST = ROOT / "build/signoff/negbeta_adc/netlists/cap_array.spice"
OTA_PORTS = ["VDD", "VSS", "IBIAS", "PD", "PD_B", "INP", "INN", "GP", "GN", "OUTP", "OUTN", "VCM",
             "PHC", "CM1", "CM1_B", "CM2", "CM2_B"]
MAPPING = Mapping(vcm=0.9, vr=0.2, vsum=0.5)
THETA = 1.5
# x = 3/2, where u(0) = 0, so that the common gain factor g scales nothing
OFFSET_INPUT = 1.5
IDEAL_GAIN = 1e6
IDEAL_GBW = 1e9
PARAMS = ROOT / "cells/ota.toml"
PERIOD = 100e-9
PRELUDE = 2e-6
CLOCKS = 2
# phiT's clock in the settling run, and every clock of the slow run, lasts SLOW periods
SLOW = 10
# the comparator's input on each output (fF)
COMPARATOR_F = 30
SERIES_W = 12.8
# CMC starts where ota_dc starts it, and the gates GP and GN at VCM, where the OTA's power-down
# switches leave them. Their common mode follows the outputs' only through the storage switches,
# slowly at ss_cold, and a start elsewhere (0.18 V above VCM at the end of a 2 us sampling clock
# at ss_cold) biased the pair wrongly.
# phases inside each clock, as fractions of PERIOD: phiA, then phiB (early), the strobe and late phiB
PHI_A = (0.02, 0.47)
PHI_B = (0.52, 0.97)
STROBE = (0.53, 0.55)
LATE = (0.58, 0.97)


class BenchError(Exception):
    pass


def schedule(period, first=None):
    """(begin, length) of phiT's clock and the CLOCKS bit clocks after PRELUDE; phiT's lasts first if given."""
    found = []
    begin = PRELUDE
    for clock in range(CLOCKS + 1):
        length = first if clock == 0 and first else period
        found.append((begin, length))
        begin += length
    return found


def pulses(phase, clocks, vdd):
    """PWL text of one phase in every clock of the schedule, with 0.1 ns edges."""
    points = ["0 0"]
    for start, length in clocks:
        begin = start + phase[0] * length
        end = start + phase[1] * length
        points += [f"{begin * 1e9:.3f}n 0", f"{begin * 1e9 + 0.1:.3f}n {vdd}",
                   f"{end * 1e9:.3f}n {vdd}", f"{end * 1e9 + 0.1:.3f}n 0"]
    return " ".join(points)


def level(vdd, intervals, invert=False):
    """PWL text at VDD during each (begin, end) interval and 0 elsewhere, or the inverse, with 0.1 ns edges."""
    high, low = (0.0, vdd) if invert else (vdd, 0.0)
    points = []
    for begin, end in intervals:
        if begin <= 0:
            points += [(0.0, high)]
        else:
            points += [(begin, low), (begin + 0.1e-9, high)]
        points += [(end, high), (end + 0.1e-9, low)]
    if points[0][0] > 0:
        points.insert(0, (0.0, low))
    return " ".join(f"{time * 1e9:.3f}n {value:g}" for time, value in points)


def cmfb(phase, clocks):
    """Intervals of a common-mode feedback phase: every PERIOD in the prelude, then each clock's phase."""
    found = []
    begin = 0.0
    while begin + PERIOD <= PRELUDE - PERIOD:
        found.append((begin + phase[0] * PERIOD, begin + phase[1] * PERIOD))
        begin += PERIOD
    for start, length in clocks:
        found.append((start + phase[0] * length, start + phase[1] * length))
    return found


def deck(header, netlist, array, array_ports, vdd, ibias, clocks, inputs, outputs, m=MAPPING, ideal=False):
    """One run per input, each writing time, v(out_p), v(out_n) and v(bit).

    With ideal, an amplifier of gain IDEAL_GAIN whose output common mode sits at VCM takes
    the OTA's place, as in benches/array_map.py, and everything else stays.
    """
    nodes = ["0" if name == "VSS" else name.lower() for name in array_ports]
    ota = {name: name.lower() for name in OTA_PORTS}
    ota.update(VSS="0", INN="ci_p_top", INP="ci_n_top", OUTP="out_p", OUTN="out_n")
    start = PRELUDE
    if ideal:
        # One pole gives it a gain-bandwidth of IDEAL_GBW: without it the loop through the series
        # switch's transistors is algebraic, and the step shrank below 1e-21 s as the switch closed.
        # The outputs sit at VCM in phiC, as the OTA's do in unity gain.
        amplifier = [f"* amplifier of gain {IDEAL_GAIN:g} and {IDEAL_GBW:g} Hz with the output common mode held at VCM",
                     f"bamp 0 amp i = (1 - v(phic)) * {IDEAL_GAIN:g} * v(ci_p_top, ci_n_top)",
                     "ramp amp 0 1",
                     f"camp amp 0 {IDEAL_GAIN / (2 * math.pi * IDEAL_GBW):.6g}",
                     "bout_p out_p 0 v = v(vcm) - v(amp) / 2",
                     "bout_n out_n 0 v = v(vcm) + v(amp) / 2"]
        ota_clocks = []
        start_point = []
    else:
        amplifier = [f"xota {' '.join(ota[name] for name in OTA_PORTS)} {CELL}",
                     ibias_source(ibias),
                     "cibias ibias 0 10f",
                     "vpd pd 0 0",
                     f"vpdb pd_b 0 {vdd}"]
        ota_clocks = [
            "* the OTA's clocks at VDD: PHC with phiC, CM2 with phiA and CM1 with phiB, both also in the prelude",
            f"vphc phc 0 pwl({level(vdd, [(0, start - 3e-9)])})",
            f"vcm2 cm2 0 pwl({level(vdd, cmfb(PHI_A, clocks))})",
            f"vcm2b cm2_b 0 pwl({level(vdd, cmfb(PHI_A, clocks), invert=True)})",
            f"vcm1 cm1 0 pwl({level(vdd, cmfb(PHI_B, clocks))})",
            f"vcm1b cm1_b 0 pwl({level(vdd, cmfb(PHI_B, clocks), invert=True)})",
        ]
        start_point = [f".ic v(xota.cmc)={CMC_START} v(gp)={m.vcm} v(gn)={m.vcm}"]
    lines = [
        "* ota_integrator: the OTA in the integrator, the extracted array, ideal switches but Ci's series switch",
        f".include {header}",
        f".include {netlist}",
        f".include {array}",
        f"xarray {' '.join(nodes)} {ARRAY}",
        *amplifier,
        f"vvdd vdd 0 {vdd}",
        *levels(m, THETA),
        "",
        "* clocks at 0 and 1 for the ideal switches; phiC until PRELUDE, then phiA, phiB, strobe, late phiB",
        f"vphic phic 0 pwl(0 1 {start * 1e9 - 3:.3f}n 1 {start * 1e9 - 2.9:.3f}n 0)",
        f"vphia phia 0 pwl({pulses(PHI_A, clocks, 1)})",
        f"vphib phib 0 pwl({pulses(PHI_B, clocks, 1)})",
        f"vstrobe strobe 0 pwl({pulses(STROBE, clocks, 1)})",
        f"vlate late 0 pwl({pulses(LATE, clocks, 1)})",
        "* Ci's series switch at VDD, open in phiC",
        f"vsw sw 0 pwl({level(vdd, [(0, start - 3e-9)], invert=True)})",
        f"vswb sw_b 0 pwl({level(vdd, [(0, start - 3e-9)])})",
        *ota_clocks,
        ".model ideal sw vt=0.5 vh=0.1 ron=10 roff=1e13",
        "* reltol 1e-6 failed to converge in one mismatch sample of 30; 1e-5 is 1e-5 of a unit on u",
        ".options reltol=1e-5 vntol=1e-9 abstol=1e-13",
        *start_point,
        "",
        "* comparator and the latch that holds the bit, and the comparator's input capacitance",
        *comparator(),
        f"ccmp_p out_p 0 {COMPARATOR_F}f",
        f"ccmp_n out_n 0 {COMPARATOR_F}f",
        "",
        "* switch controls",
        *controls(),
    ]
    for half in HALVES:
        summing = f"ci_{half}_top"
        lines += [
            "",
            f"* half {half.upper()}: Ci's series switch, a transmission gate in the loop",
            f"xsn_{half} ci_{half}_bot sw out_{half} 0 sky130_fd_pr__nfet_01v8_lvt w={SERIES_W} l=0.15 nf=1",
            f"xsp_{half} ci_{half}_bot sw_b out_{half} vdd sky130_fd_pr__pfet_01v8_lvt w={SERIES_W} l=0.35 nf=1",
            f"sci_reset_{half} ci_{half}_bot vcm phic 0 ideal",
            f"ssum_reset_{half} {summing} vsum phic 0 ideal",
        ] + half_switches(half, m)
    stop = sum(clocks[-1])
    shortest = min(length for _, length in clocks)
    lines += runs(m, inputs, outputs, f"tran {shortest * 1e-3 * 1e9:.3f}n {stop * 1e9:.1f}n 0 {shortest * 5e-3 * 1e9:.3f}n")
    return "\n".join(lines) + "\n"


def states(path, clocks, m=MAPPING):
    """u = Vod / Vr at the end of phiT and of each later phiA, from one run's waveform."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: no waveform ({error})") from None
    if data.ndim != 2 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected time, v(out_p), v(out_n) and v(bit), all finite")
    time, out_p, out_n, _ = data.T
    found = []
    for clock, (start, length) in enumerate(clocks):
        end = start + PHI_A[1] * length
        if end > time[-1]:
            raise BenchError(f"{path}: ends at {time[-1]:.3g} s, before phiA of clock {clock} ends")
        found.append((np.interp(end, time, out_p) - np.interp(end, time, out_n)) / m.vr)
    return np.array(found)


def simulate(setup, clocks, inputs, tag, ideal=False):
    folder, header, netlist, array, ports, vdd, ibias = setup
    outputs = [f"{tag}_{index}.txt" for index in range(len(inputs))]
    run(folder, tag, deck(header, netlist, array, ports, vdd, ibias, clocks, inputs, outputs, ideal=ideal), outputs)
    return [states(folder / output, clocks) for output in outputs]


def settling_errors(inputs, fast, slow):
    """(u(1) at 10 MHz - slow u(1)) / slow step for each input, from the states of both runs.

    The transfer starts from the u(0) of the 10 MHz run. The slow run's step is the step that
    the error is a fraction of, and one under 0.1 of a unit is refused.
    """
    errors = []
    for x, quick, settled in zip(inputs, fast, slow, strict=True):
        reference = settled[1] - settled[0]
        if abs(reference) < 0.1:
            raise BenchError(f"the slow run from x = {x:g} steps by only {reference:.3g}")
        errors.append((quick[1] - settled[1]) / reference)
    return errors


def settling(setup):
    inputs = (0.0, 1.0)
    fast = simulate(setup, schedule(PERIOD, first=SLOW * PERIOD), inputs, "fast")
    slow = simulate(setup, schedule(SLOW * PERIOD), inputs, "slow")
    errors = settling_errors(inputs, fast, slow)
    for x, quick, settled in zip(inputs, fast, slow):
        print(f"x = {x:g}: u(0) {quick[0]:.6f}, u(1) {quick[1]:.6f} at 10 MHz;"
              f" u(0) {settled[0]:.6f}, u(1) {settled[1]:.6f} slow")
    print(f"settling_error = {abs(errors[0]):.4e}")
    print(f"settling_error_signed = {errors[0]:.4e}")
    print(f"settling_error_small = {errors[1]:.4e}")
    print(f"settling_spread = {abs(errors[0] - errors[1]):.4e}")


def offset(setup):
    clocks = schedule(PERIOD)
    (found,) = simulate(setup, clocks, (OFFSET_INPUT,), "offset")
    (array_only,) = simulate(setup, clocks, (OFFSET_INPUT,), "offset_array", ideal=True)
    print(f"x0 = {found[0]:.4e}")
    print(f"x0_array = {array_only[0]:.4e}")
    print(f"x0_ota = {found[0] - array_only[0]:.4e}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=("settling", "offset"))
    signoff_options(parser, vdd=True)
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--array", default=str(ARRAY_NETLIST))
    arguments = parser.parse_args(argv)
    try:
        folder, header, netlist = signoff_paths(arguments, vdd=True)
        array = Path(arguments.array).resolve()
        names, _ = subckt(netlist, CELL)
        if names != OTA_PORTS:
            raise BenchError(f"{CELL} has the ports {' '.join(names)}, not {' '.join(OTA_PORTS)}")
        ports, _ = subckt(array, ARRAY)
        needed = {f"{group}_{half}_{plate}".upper() for group in ("ci",) + GROUPS for half in HALVES
                  for plate in ("top", "bot")} | {"VSS"}
        if needed - set(ports):
            raise BenchError(f"{array}: {ARRAY} lacks the ports {' '.join(sorted(needed - set(ports)))}")
        try:
            ibias = load(arguments.params).ibias_ua * 1e-6
        except ParameterError as error:
            raise BenchError(str(error)) from None
        setup = (folder, header, netlist, array, ports, arguments.vdd, ibias)
        (settling if arguments.what == "settling" else offset)(setup)
    except (BenchError, SpiceError) as error:
        print(f"ota_{arguments.what}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
