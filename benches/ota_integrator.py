"""ota_settling and ota_offset: the OTA in the integrator with the extracted cap_array.

settling runs transfers of the map from six start states with the bit forced, at 10 MHz and
SLOW times slower, and phiT at three inputs. offset reads x(0) at x = 3/2 with the OTA and then
with an ideal amplifier in the same deck, so that both runs see the same mismatch sample.

    .venv/bin/python benches/ota_integrator.py settling|offset --header H --netlist N --dir D --vdd 1.8
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ota_dc import CMC_START, ibias_source  # noqa: E402
from sugarcells.integrator import (GROUPS, HALVES, PERIOD, SPLIT, Split, controls, half_switches,  # noqa: E402
                                   levels, split)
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
PRELUDE = 2e-6
# phiT's clock in every transfer run, and the bit clock of the slow runs, lasts SLOW periods
SLOW = 10
# the comparator's input on each output (fF)
COMPARATOR_F = 30
SERIES_W = 12.8
# the clock split's phases under the bench's own names
PHI_A = SPLIT.phia
PHI_B = SPLIT.phib
STROBE = SPLIT.strobe
LATE = SPLIT.late

# start state and forced bit of each transfer: the bit that every theta in [1.2, 1.8] gives,
# and both bits where |u| <= 0.3
TRANSFERS = ((-1.5, 0), (-0.9, 0), (-0.2, 0), (-0.2, 1), (0.2, 0), (0.2, 1), (0.9, 1), (1.5, 1))
LARGEST = ((-1.5, 0), (1.5, 1))
# the step that settling_error is a fraction of must be at least half the ideal step of 3
LEAST_STEP = 1.5
PHIT_INPUTS = (0.0, 1.3, 3.0)
# decimals of the data lines; the fit and settling_error take the values as printed
DECIMALS = 7
# phiT runs identically in the fast and the slow deck, so their u(0) must agree
SAME_START = 1e-6

# the MIM unit whose capacitance both offset runs print, and how closely the two must agree
UNIT_MODEL = "sky130_fd_pr__cap_mim_m3_1"
SAME_UNIT = 1e-9
UNIT_LINE = re.compile(r"(unit_ota|unit_ideal) = (\S+)")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Setup:
    folder: Path
    header: Path
    netlist: Path
    array: Path
    ports: list
    vdd: float
    ibias: float
    split: Split = SPLIT


@dataclass(frozen=True)
class Step:
    """One transfer: its nominal start state and bit, u(0) at the end of phiT, and u(1) at 10 MHz and slow."""
    nominal: float
    bit: int
    start: float
    fast: float
    slow: float


def schedule(first, bit=None):
    """(begin, length) of phiT's clock, which lasts first, and of a bit clock of length bit if given."""
    found = [(PRELUDE, first)]
    if bit:
        found.append((PRELUDE + first, bit))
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


def transient(clocks, split=SPLIT):
    """The tran command, to the start of phiB in the last clock, with the steps of PERIOD in every deck.

    The fast and the slow deck take the same steps, so that phiT runs identically in both.
    """
    start, length = clocks[-1]
    stop = start + split.phib[0] * length
    return f"tran {PERIOD * 1e-3 * 1e9:.3f}n {stop * 1e9:.3f}n 0 {PERIOD * 5e-3 * 1e9:.3f}n"


def deck(setup, clocks, control, m=MAPPING):
    """The deck: the OTA and an ideal amplifier, chosen by the parameter ideal, then the control lines.

    Both sit in the circuit in every run, so that ngspice draws the same mismatch for every
    instance whichever runs. The one not chosen is cut off by 1e12 ohm on each of its pins
    that meet the loop, and the ideal amplifier's drive is also multiplied by ideal, because
    its output otherwise reaches kilovolts in the OTA's runs. Through 1e12 ohm the idle OTA
    moved x0_array by 4e-8 units at tt sample 1, and through 1e10 ohm by 2e-6.
    """
    split = setup.split
    nodes = ["0" if name == "VSS" else name.lower() for name in setup.ports]
    ota = {name: name.lower() for name in OTA_PORTS}
    ota.update(VSS="0", INP="ota_inp", INN="ota_inn", OUTP="ota_outp", OUTN="ota_outn")
    start = PRELUDE
    ota_path = "{ideal ? 1e12 : 1}"
    ideal_path = "{ideal ? 1 : 1e12}"
    lines = [
        "* ota_integrator: the OTA in the integrator, the extracted array, ideal switches but Ci's series switch",
        f".include {setup.header}",
        f".include {setup.netlist}",
        f".include {setup.array}",
        ".param ideal=0",
        f"xarray {' '.join(nodes)} {ARRAY}",
        "",
        "* the OTA, in the loop with ideal=0",
        f"xota {' '.join(ota[name] for name in OTA_PORTS)} {CELL}",
        f"rota_inp ota_inp ci_n_top r={ota_path}",
        f"rota_inn ota_inn ci_p_top r={ota_path}",
        f"rota_outp ota_outp out_p r={ota_path}",
        f"rota_outn ota_outn out_n r={ota_path}",
        ibias_source(setup.ibias),
        "cibias ibias 0 10f",
        "vpd pd 0 0",
        f"vpdb pd_b 0 {setup.vdd}",
        "",
        # One pole gives it a gain-bandwidth of IDEAL_GBW: without it the loop through the series
        # switch's transistors is algebraic, and the step shrank below 1e-21 s as the switch closed.
        # The outputs sit at VCM in phiC, as the OTA's do in unity gain.
        f"* amplifier of gain {IDEAL_GAIN:g} and {IDEAL_GBW:g} Hz with the output common mode held at VCM,"
        " in the loop with ideal=1",
        f"bamp 0 amp i = {{ideal}} * (1 - v(phic)) * {IDEAL_GAIN:g} * v(ci_p_top, ci_n_top)",
        "ramp amp 0 1",
        f"camp amp 0 {IDEAL_GAIN / (2 * math.pi * IDEAL_GBW):.6g}",
        "bamp_p amp_p 0 v = v(vcm) - v(amp) / 2",
        "bamp_n amp_n 0 v = v(vcm) + v(amp) / 2",
        f"ramp_p amp_p out_p r={ideal_path}",
        f"ramp_n amp_n out_n r={ideal_path}",
        "",
        f"vvdd vdd 0 {setup.vdd}",
        *levels(m, THETA),
        "",
        "* clocks at 0 and 1 for the ideal switches; phiC until PRELUDE, then phiA, phiB, strobe, late phiB",
        f"vphic phic 0 pwl(0 1 {start * 1e9 - 3:.3f}n 1 {start * 1e9 - 2.9:.3f}n 0)",
        f"vphia phia 0 pwl({pulses(split.phia, clocks, 1)})",
        f"vphib phib 0 pwl({pulses(split.phib, clocks, 1)})",
        f"vstrobe strobe 0 pwl({pulses(split.strobe, clocks, 1)})",
        f"vlate late 0 pwl({pulses(split.late, clocks, 1)})",
        "* Ci's series switch at VDD, open in phiC",
        f"vsw sw 0 pwl({level(setup.vdd, [(0, start - 3e-9)], invert=True)})",
        f"vswb sw_b 0 pwl({level(setup.vdd, [(0, start - 3e-9)])})",
        "* the OTA's clocks at VDD: PHC with phiC, CM2 with phiA and CM1 with phiB, both also in the prelude",
        f"vphc phc 0 pwl({level(setup.vdd, [(0, start - 3e-9)])})",
        f"vcm2 cm2 0 pwl({level(setup.vdd, cmfb(split.phia, clocks))})",
        f"vcm2b cm2_b 0 pwl({level(setup.vdd, cmfb(split.phia, clocks), invert=True)})",
        f"vcm1 cm1 0 pwl({level(setup.vdd, cmfb(split.phib, clocks))})",
        f"vcm1b cm1_b 0 pwl({level(setup.vdd, cmfb(split.phib, clocks), invert=True)})",
        # roff 1e13 left the top plates, which float between phiB and phiA, so weakly held that the
        # ideal amplifier's run stopped on a timestep too small as phiA closed; 1e12 leaks under 1e-8 of their charge in the gap
        ".model ideal sw vt=0.5 vh=0.1 ron=10 roff=1e12",
        "* reltol 1e-6 failed to converge in one mismatch sample of 30; 1e-5 is 1e-5 of a unit on u",
        ".options reltol=1e-5 vntol=1e-9 abstol=1e-13",
        # CMC starts where ota_dc starts it, and the gates GP and GN at VCM, where the OTA's power-down
        # switches leave them. Their common mode follows the outputs' only through the storage switches,
        # slowly at ss_cold, and a start elsewhere (0.18 V above VCM at the end of a 2 us sampling clock
        # at ss_cold) biased the pair wrongly.
        f".ic v(xota.cmc)={CMC_START} v(gp)={m.vcm} v(gn)={m.vcm}",
        "",
        "* the bit, set for each run in place of the comparator's, and the comparator's input capacitance",
        "vbit bit 0 0",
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
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ain(x, m=MAPPING):
    return f"alter vain dc = {m.vrefn + x * m.vr:.9f}"


def forced_runs(runs, tran, m=MAPPING):
    """Control lines of one run for each (x, bit, output): AIN and the bit set, the transient, the waveform written."""
    lines = []
    for x, bit, output in runs:
        lines += [ain(x, m), f"alter vbit dc = {bit}", tran, f"wrdata {output} v(out_p) v(out_n) v(bit)"]
    return lines


def offset_runs(x, outputs, tran, unit, m=MAPPING):
    """Control lines of the OTA's run and the ideal amplifier's, each printing the capacitance of one unit.

    reset loads the circuit anew, which drops what alter set, so AIN is set again after it.
    """
    capacitance = f"@c.xarray.{unit}.c1[capacitance]"
    with_ota, ideal = outputs
    return [ain(x, m), "alter vbit dc = 0", tran, f"wrdata {with_ota} v(out_p) v(out_n) v(bit)",
            f"let unit_ota = {capacitance}", "print unit_ota",
            "alterparam ideal=1", "reset",
            ain(x, m), "alter vbit dc = 0", tran, f"wrdata {ideal} v(out_p) v(out_n) v(bit)",
            f"let unit_ideal = {capacitance}", "print unit_ideal"]


def states(path, clocks, split=SPLIT, m=MAPPING):
    """u = Vod / Vr at the end of phiA in each clock, from one run's waveform."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: no waveform ({error})") from None
    if data.ndim != 2 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected time, v(out_p), v(out_n) and v(bit), all finite")
    time, out_p, out_n, _ = data.T
    found = []
    for clock, (start, length) in enumerate(clocks):
        end = start + split.phia[1] * length
        if end > time[-1]:
            raise BenchError(f"{path}: ends at {time[-1]:.3g} s, before phiA of clock {clock} ends")
        found.append((np.interp(end, time, out_p) - np.interp(end, time, out_n)) / m.vr)
    return np.array(found)


def simulate(setup, clocks, runs, tag):
    """The states of each (x, bit) run of one deck."""
    outputs = [f"{tag}_{index}.txt" for index in range(len(runs))]
    tran = transient(clocks, setup.split)
    text = deck(setup, clocks, forced_runs([(x, bit, output) for (x, bit), output in zip(runs, outputs)], tran))
    run(setup.folder, tag, text, outputs)
    return [states(setup.folder / output, clocks, setup.split) for output in outputs]


def printed(value):
    """value as a data line prints it."""
    return round(float(value), DECIMALS)


def steps_of(fast, slow):
    """A Step for each transfer from the fast and the slow deck's states (u(0), u(1)).

    The start is the slow deck's u(0), and the fast deck's must agree with it to SAME_START.
    """
    found = []
    for (nominal, bit), quick, settled in zip(TRANSFERS, fast, slow, strict=True):
        if not abs(quick[0] - settled[0]) <= SAME_START:
            raise BenchError(f"the transfer from u0 = {nominal:g} starts at {quick[0]:.7f} in the fast deck and"
                             f" {settled[0]:.7f} in the slow one, which run phiT alike")
        found.append(Step(nominal, bit, printed(settled[0]), printed(quick[1]), printed(settled[1])))
    return found


def samples_of(steps, phit):
    """(x, u(0) with phiT at 10 MHz, u(0) of the transfers from the same x) for each phiT input."""
    found = []
    for x, states_of_run in zip(PHIT_INPUTS, phit, strict=True):
        matched = [step.start for step in steps if math.isclose(step.nominal + 1.5, x, abs_tol=1e-9)]
        if not matched:
            raise BenchError(f"no transfer starts from x = {x:g}, the slow reference of phiT there")
        found.append((x, printed(states_of_run[0]), matched[0]))
    return found


def settling_error(steps):
    """The larger of |fast - slow| / |slow - start| over the transfers of LARGEST."""
    errors = []
    for nominal, bit in LARGEST:
        matched = [step for step in steps if step.nominal == nominal and step.bit == bit]
        if len(matched) != 1:
            raise BenchError(f"{len(matched)} transfers from u0 = {nominal:g} with b = {bit}, not one")
        step = matched[0]
        reference = step.slow - step.start
        if not abs(reference) >= LEAST_STEP:
            raise BenchError(f"the slow transfer from u0 = {step.start:.7f} with b = {bit} steps by only"
                             f" {reference:.3g}")
        errors.append(abs(step.fast - step.slow) / abs(reference))
    return max(errors)


def fitted(steps, samples):
    """The figures of studies/budget/settling.py on the printed values."""
    # the offset mode needs no fit, so it is imported only here
    try:
        from studies.budget.settling import Sample, SettlingError, Transfer, settling_figures
    except ImportError as error:
        raise BenchError(f"no settling fit: {error}") from None
    transfers = [Transfer(start=step.start, bit=step.bit, fast=step.fast, slow=step.slow) for step in steps]
    inputs = [Sample(x=x, fast=fast, slow=slow) for x, fast, slow in samples]
    try:
        figures = settling_figures(transfers, inputs)
    except SettlingError as error:
        raise BenchError(f"settling fit: {error}") from None
    if not figures:
        raise BenchError("settling fit: no figure")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"settling fit: {name} is {value}")
    return figures


def settling(setup):
    inputs = [(nominal + 1.5, bit) for nominal, bit in TRANSFERS]
    fast = simulate(setup, schedule(SLOW * PERIOD, PERIOD), inputs, "fast")
    slow = simulate(setup, schedule(SLOW * PERIOD, SLOW * PERIOD), inputs, "slow")
    phit = simulate(setup, schedule(PERIOD), [(x, 0) for x in PHIT_INPUTS], "phit")
    steps = steps_of(fast, slow)
    samples = samples_of(steps, phit)
    for step in steps:
        print(f"transfer: u0 {step.start:.7f} b {step.bit} fast {step.fast:.7f} slow {step.slow:.7f}")
    for x, quick, settled in samples:
        print(f"phiT: x {x:g} fast {quick:.7f} slow {settled:.7f}")
    error = settling_error(steps)
    # seven digits, so that studies/budget/settling.py can check the figures against the data lines
    for name, value in fitted(steps, samples).items():
        print(f"{name} = {value:.6e}")
    print(f"settling_error = {error:.4e}")


def unit_instance(array):
    """The lower-case name of the first MIM unit of the array that is not a dummy (both plates on VSS)."""
    _, body = subckt(array, ARRAY)
    for line in body:
        fields = line.split()
        if len(fields) < 4 or fields[0][0].lower() != "x" or fields[1] == fields[2] == "VSS":
            continue
        if fields[3] != UNIT_MODEL:
            raise BenchError(f"{array}: {fields[0]} is a {fields[3]}, not a {UNIT_MODEL}")
        return fields[0].lower()
    raise BenchError(f"{array}: {ARRAY} has no {UNIT_MODEL} off VSS")


def read_units(log):
    """(unit_ota, unit_ideal) in farads as the offset deck printed them, each exactly once."""
    found = {}
    for line in Path(log).read_text().splitlines():
        match = UNIT_LINE.fullmatch(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise BenchError(f"{log}: {name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise BenchError(f"{log}: {name}: cannot parse {text!r}") from None
    missing = [name for name in ("unit_ota", "unit_ideal") if name not in found]
    if missing:
        raise BenchError(f"{log}: no {' and no '.join(missing)}")
    return found["unit_ota"], found["unit_ideal"]


def check_units(with_ota, ideal):
    """Refuse two runs whose unit differs, because they drew different mismatch samples."""
    values = (with_ota, ideal)
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise BenchError(f"unit capacitances {with_ota!r} and {ideal!r} F are not both finite and positive")
    if not abs(with_ota - ideal) <= SAME_UNIT * max(values):
        raise BenchError(f"the unit is {with_ota * 1e15:.9f} fF in the OTA's run and {ideal * 1e15:.9f} fF in the"
                         " ideal amplifier's, so the two runs drew different mismatch samples")


def offset(setup):
    clocks = schedule(PERIOD)
    unit = unit_instance(setup.array)
    outputs = ["offset_ota.txt", "offset_ideal.txt"]
    text = deck(setup, clocks, offset_runs(OFFSET_INPUT, outputs, transient(clocks, setup.split), unit))
    log = run(setup.folder, "offset", text, outputs)
    with_ota, ideal = read_units(log)
    print(f"unit_ota_ff = {with_ota * 1e15:.6f}")
    print(f"unit_ideal_ff = {ideal * 1e15:.6f}")
    check_units(with_ota, ideal)
    (found,), (array_only,) = (states(setup.folder / output, clocks, setup.split) for output in outputs)
    print(f"x0 = {found:.4e}")
    print(f"x0_array = {array_only:.4e}")
    print(f"x0_ota = {found - array_only:.4e}")


def split_option(text):
    try:
        return split(*(float(value) for value in text.split(",")))
    except (TypeError, ValueError) as error:
        raise argparse.ArgumentTypeError(f"{text!r}: {error}") from None


def current_option(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive current in uA")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=("settling", "offset"))
    signoff_options(parser, vdd=True)
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--array", default=str(ARRAY_NETLIST))
    # for studies only: signoff runs the defaults
    parser.add_argument("--split", type=split_option, default=SPLIT,
                        help="A_END,B_START,STROBE_START,STROBE_END,LATE_START as fractions of the clock")
    parser.add_argument("--ibias", type=current_option, help="IBIAS in uA in place of the parameter file's")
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
        if arguments.ibias is None:
            try:
                ibias = load(arguments.params).ibias_ua * 1e-6
            except ParameterError as error:
                raise BenchError(str(error)) from None
        else:
            ibias = arguments.ibias * 1e-6
        setup = Setup(folder, header, netlist, array, ports, arguments.vdd, ibias, arguments.split)
        (settling if arguments.what == "settling" else offset)(setup)
    except (BenchError, SpiceError) as error:
        print(f"ota_{arguments.what}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
