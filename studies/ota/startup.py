"""Start-up of the OTA from power-down: how long until its output common mode and its stored offset settle.

The offset bench's deck runs without its .ic from the operating point with PD high, PD falls at
RELEASE, and the integrator stays in phiC with the OTA's clocks running. The common mode jumps
each time CM2 opens, so VCM is judged at the end of phiA as well as over whole clocks.

    .venv/bin/python studies/ota/startup.py
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ota_integrator as bench  # noqa: E402
from sugarcells.integrator import PERIOD, SPLIT  # noqa: E402
from sugarcells.params import ParameterError, load  # noqa: E402
from sugarcells.spice import SpiceError, run, subckt  # noqa: E402

SPEC = ROOT / "build/signoff/negbeta_adc/spec"
NETLIST = ROOT / "build/signoff/negbeta_adc/netlists/ota.schematic.spice"
RUNS = {
    "tt": SPEC / "ota_settling/tt/header.spice",
    "ss_cold": SPEC / "ota_settling/ss_cold/header.spice",
    "ff_hot": SPEC / "ota_settling/ff_hot/header.spice",
    "tt_sample_1": SPEC / "ota_offset/tt_sample_1/header.spice",
    "tt_sample_2": SPEC / "ota_offset/tt_sample_2/header.spice",
    "tt_sample_3": SPEC / "ota_offset/tt_sample_3/header.spice",
}
RELEASE = 200e-9
CLOCKS = 50
# every time must be followed by at least this many clocks of the run
HOLD = 10
CM_BAND = 5e-3
# 1e-4 of Vr
OFFSET_BAND = 20e-6
# points per clock at which its common mode is compared with the last clock's, one per maximum step
GRID = 200
VDD_LINE = re.compile(r"\.param\s+vdd\s*=\s*(\S+)", re.IGNORECASE)
# the reset switch of --reset, sized as the feedback's own switches to NB and CMC
RESET_DEVICE = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1"


class StartupError(Exception):
    pass


@dataclass(frozen=True)
class Start:
    """What follows the fall of PD: fast clocks of fast_period before those of PERIOD, and PHC from storage on.

    Every clock takes phiA's and phiB's fractions of its own period for CM2 and CM1. With
    reset, a switch that the OTA does not have joins CMC to NB from time 0 until reset after
    PD falls. The common mode's shape is compared over clocks of PERIOD, so a start with fast
    clocks cannot read steady before they end.
    """
    fast: int = 0
    fast_period: float = PERIOD
    reset: float = 0.0
    storage: float = 0.0

    def intervals(self, phase, clocks):
        found = []
        begin = RELEASE
        for _ in range(self.fast):
            found.append((begin + phase[0] * self.fast_period, begin + phase[1] * self.fast_period))
            begin += self.fast_period
        while begin + PERIOD <= RELEASE + clocks * PERIOD + 1e-15:
            found.append((begin + phase[0] * PERIOD, begin + phase[1] * PERIOD))
            begin += PERIOD
        return found


@dataclass(frozen=True)
class Startup:
    """Times from the fall of PD, each None unless at least HOLD clocks of the run follow it, and the last levels.

    level is the output common mode at the end of phiA (CM2) against VCM, steady its whole
    waveform over each clock against that of the last clock, and offset GP - GN at the end of
    each clock against its last value.
    """
    level: float
    steady: float
    offset: float
    final_level: float
    ripple: tuple
    final_offset: float
    final_cmc: float


def supply(header):
    try:
        text = Path(header).read_text()
    except OSError as error:
        raise StartupError(f"{header}: {error.strerror}; run signoff on the converter first") from None
    found = VDD_LINE.findall(text)
    if len(found) != 1:
        raise StartupError(f"{header}: {len(found)} lines .param vdd=, not one")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not value > 0:
        raise StartupError(f"{header}: the supply {found[0]!r} is not a positive number")
    return value


def replace(text, lines):
    """The deck with the element of each name in lines replaced and the bench's .ic removed, each found once."""
    found = []
    seen = {name: 0 for name in lines}
    initial = 0
    for line in text.splitlines():
        name = line.split()[0].lower() if line.split() else ""
        if name in lines:
            seen[name] += 1
            found.append(lines[name])
        elif name == ".ic":
            initial += 1
        else:
            found.append(line)
    wrong = [name for name, count in seen.items() if count != 1]
    if initial != 1:
        wrong.append(".ic")
    if wrong:
        raise StartupError(f"the offset bench's deck no longer has exactly one {', '.join(wrong)}")
    return "\n".join(found) + "\n"


def deck(setup, start, output, clocks):
    stop = RELEASE + clocks * PERIOD
    tran = f"tran {PERIOD * 1e-3 * 1e9:.3f}n {stop * 1e9:.3f}n 0 {PERIOD * 5e-3 * 1e9:.3f}n"
    control = [bench.ain(bench.OFFSET_INPUT), "alter vbit dc = 0", tran,
               f"wrdata {output} v(out_p) v(out_n) v(gp) v(gn) v(xota.cmc)"]
    text = bench.deck(setup, bench.schedule(PERIOD), control)
    vdd = setup.vdd
    down = [(0.0, RELEASE)]
    cm2 = start.intervals(SPLIT.phia, clocks)
    cm1 = start.intervals(SPLIT.phib, clocks)
    text = replace(text, {
        "vpd": f"vpd pd 0 pwl({bench.level(vdd, down)})",
        "vpdb": f"vpdb pd_b 0 pwl({bench.level(vdd, down, invert=True)})",
        "vphc": f"vphc phc 0 pwl({bench.level(vdd, [(0.0, RELEASE + start.storage)], invert=True)})",
        "vcm2": f"vcm2 cm2 0 pwl({bench.level(vdd, cm2)})",
        "vcm2b": f"vcm2b cm2_b 0 pwl({bench.level(vdd, cm2, invert=True)})",
        "vcm1": f"vcm1 cm1 0 pwl({bench.level(vdd, cm1)})",
        "vcm1b": f"vcm1b cm1_b 0 pwl({bench.level(vdd, cm1, invert=True)})",
        "vphic": "vphic phic 0 1",
        "vphia": "vphia phia 0 0",
        "vphib": "vphib phib 0 0",
        "vstrobe": "vstrobe strobe 0 0",
        "vlate": "vlate late 0 0",
        "vsw": "vsw sw 0 0",
        "vswb": f"vswb sw_b 0 {vdd}",
    })
    if start.reset:
        # ngspice joins a top-level element to a node inside an instance by its flattened name
        reset = ["* CMC tied to NB in power-down and after it, a switch that the OTA does not have",
                 f"xreset xota.cmc reset xota.nb 0 {RESET_DEVICE}",
                 f"vreset reset 0 pwl({bench.level(vdd, [(0.0, RELEASE + start.reset)])})"]
        text = text.replace("\n.control\n", "\n" + "\n".join(reset) + "\n\n.control\n", 1)
    return text


def read(path):
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise StartupError(f"{path}: no waveform ({error})") from None
    if data.ndim != 2 or data.shape[1] != 6 or not np.all(np.isfinite(data)):
        raise StartupError(f"{path}: expected time, out_p, out_n, gp, gn and cmc, all finite")
    return data


def last_entry(time, inside):
    """The first time from which every point is inside, or None if the last one is not."""
    outside = np.flatnonzero(~inside)
    if outside.size == 0:
        return time[0]
    if outside[-1] == time.size - 1:
        return None
    return time[outside[-1] + 1]


def held(found, clocks):
    """found as a time from the fall of PD, if at least HOLD clocks of the run follow it."""
    if found is None or found - RELEASE > (clocks - HOLD) * PERIOD + 1e-12:
        return None
    return found - RELEASE


def settled(data, vcm, clocks):
    time, out_p, out_n, gp, gn, cmc = data.T
    stop = RELEASE + clocks * PERIOD
    if not time[-1] >= stop - 1e-12:
        raise StartupError(f"the run ends at {time[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    common = (out_p + out_n) / 2 - vcm
    starts = RELEASE + PERIOD * np.arange(clocks)

    # each figure from the instant at which it is read: the end of phiA, the clock's start, the clock's end
    level_times = starts + SPLIT.phia[1] * PERIOD
    level = np.interp(level_times, time, common)
    shape = np.interp(starts[:, None] + np.linspace(0, PERIOD, GRID, endpoint=False)[None, :], time, common)
    offset = np.interp(starts + PERIOD, time, gp) - np.interp(starts + PERIOD, time, gn)
    times = [held(last_entry(instants, inside), clocks) for instants, inside in (
        (level_times, np.abs(level) <= CM_BAND),
        (starts, np.max(np.abs(shape - shape[-1]), axis=1) <= CM_BAND),
        (starts + PERIOD, np.abs(offset - offset[-1]) <= OFFSET_BAND))]
    return Startup(*times, level[-1], (shape[-1].min(), shape[-1].max()), offset[-1], cmc[-1])


def simulate(folder, header, netlist, array, ibias, start, clocks):
    vdd = supply(header)
    ports, _ = subckt(array, bench.ARRAY)
    folder.mkdir(parents=True, exist_ok=True)
    setup = bench.Setup(folder, Path(header).resolve(), Path(netlist).resolve(), Path(array).resolve(), ports, vdd,
                        ibias)
    run(folder, "startup", deck(setup, start, "startup.txt", clocks), ["startup.txt"])
    return settled(read(folder / "startup.txt"), bench.MAPPING.vcm, clocks)


def shown(value):
    return "never" if value is None else f"{value * 1e9:.0f} ns"


def report(name, found):
    return (f"{name:12s} common mode at the end of phiA within {CM_BAND * 1e3:g} mV of VCM after"
            f" {shown(found.level)}, the whole clock within {CM_BAND * 1e3:g} mV of the last clock's after"
            f" {shown(found.steady)}, GP - GN within {OFFSET_BAND * 1e6:g} uV of its last after {shown(found.offset)};"
            f" in the last clock the common mode is VCM {found.final_level * 1e3:+.2f} mV at the end of phiA and"
            f" {found.ripple[0] * 1e3:+.2f} to {found.ripple[1] * 1e3:+.2f} mV over the clock,"
            f" GP - GN {found.final_offset * 1e6:+.1f} uV, CMC {found.final_cmc:.4f} V")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="*", help=f"among {' '.join(RUNS)}; all of them if neither these nor --header")
    parser.add_argument("--header", action="append", default=[], help="a corner's header, a run named by its stem")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--array", default=str(bench.ARRAY_NETLIST))
    parser.add_argument("--params", default=str(bench.PARAMS), help="the parameter file that gives IBIAS")
    parser.add_argument("--dir", default=str(ROOT / "build/studies/startup"))
    parser.add_argument("--clocks", type=int, default=CLOCKS, help="clocks after PD falls")
    parser.add_argument("--fast", type=int, default=0, help="clocks of --fast-period before the 100 ns ones")
    parser.add_argument("--fast-period", type=float, default=PERIOD, help="in seconds")
    parser.add_argument("--reset", type=float, default=0.0, help="seconds after PD falls that CMC stays tied to NB")
    parser.add_argument("--storage", type=float, default=0.0, help="seconds after PD falls that PHC rises")
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.runs if name not in RUNS]
    if unknown:
        parser.error(f"no run {' '.join(unknown)}")
    if arguments.clocks <= HOLD:
        parser.error(f"--clocks must exceed {HOLD}")
    if not (arguments.fast >= 0 and 0 < arguments.fast_period <= PERIOD
            and arguments.fast * arguments.fast_period <= (arguments.clocks - HOLD) * PERIOD):
        parser.error(f"--fast clocks of --fast-period (at most {PERIOD:g} s) must end {HOLD} clocks before the run")
    for name in ("reset", "storage"):
        if not 0 <= getattr(arguments, name) <= (arguments.clocks - HOLD) * PERIOD:
            parser.error(f"--{name} must end {HOLD} clocks before the run")
    start = Start(arguments.fast, arguments.fast_period, arguments.reset, arguments.storage)
    runs = {name: RUNS[name] for name in arguments.runs}
    runs.update((Path(header).stem, Path(header)) for header in arguments.header)
    if len(runs) < len(arguments.runs) + len(arguments.header):
        parser.error("two runs of one name")
    failed = []
    try:
        ibias = load(arguments.params).ibias_ua * 1e-6
        for path in (arguments.netlist, arguments.array):
            if not Path(path).is_file():
                raise StartupError(f"{path} is missing; run signoff on the converter first")
        ports, _ = subckt(arguments.netlist, bench.CELL)
        if ports != bench.OTA_PORTS:
            raise StartupError(f"{bench.CELL} has the ports {' '.join(ports)}, not {' '.join(bench.OTA_PORTS)}")
        for name, header in (runs or RUNS).items():
            found = simulate(Path(arguments.dir) / name, header, arguments.netlist, arguments.array, ibias,
                             start, arguments.clocks)
            print(report(name, found), flush=True)
            for figure, value in (("common mode at the end of phiA", found.level),
                                  ("common mode over the clock", found.steady), ("GP - GN", found.offset)):
                if value is None:
                    failed.append(f"{name}: the {figure} does not settle at least {HOLD} clocks before the end")
    except (StartupError, SpiceError, bench.BenchError, ParameterError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for line in failed:
        print(f"startup: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
