"""Offset storage in a short sampling clock: u(0) at x = 3/2 with PHC high for SHORT only, against the benches' 2 us.

The offset bench's deck runs as it is and again with PHC closed only for the last SHORT of the
sampling clock, on the headers of signoff's last run, and prints u(0) of both and their difference.

    .venv/bin/python studies/ota/short_storage.py
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ota_integrator as bench  # noqa: E402
from sugarcells.params import load  # noqa: E402
from sugarcells.spice import SpiceError, run, subckt  # noqa: E402

SHORT = 87e-9
SPEC = ROOT / "build/signoff/negbeta_adc/spec"
RUNS = {
    "tt": (SPEC / "ota_settling/tt/header.spice", 1.8),
    "ss_cold": (SPEC / "ota_settling/ss_cold/header.spice", 1.62),
    "ff_hot": (SPEC / "ota_settling/ff_hot/header.spice", 1.98),
    "tt sample 1": (SPEC / "ota_offset/tt_sample_1/header.spice", 1.8),
    "tt sample 2": (SPEC / "ota_offset/tt_sample_2/header.spice", 1.8),
    "tt sample 3": (SPEC / "ota_offset/tt_sample_3/header.spice", 1.8),
}


def x0(folder, header, vdd, ibias, ports, short):
    clocks = bench.schedule(bench.PERIOD)
    setup = bench.Setup(folder, header, ROOT / "build/netlists/ota.spice", bench.ARRAY_NETLIST, ports, vdd, ibias)
    control = bench.forced_runs([(bench.OFFSET_INPUT, 0, "run.txt")], bench.transient(clocks))
    text = bench.deck(setup, clocks, control)
    if short:
        line = next(line for line in text.splitlines() if line.startswith("vphc "))
        start = bench.PRELUDE
        text = text.replace(line, f"vphc phc 0 pwl({bench.level(vdd, [(start - 3e-9 - short, start - 3e-9)])})")
    folder.mkdir(parents=True, exist_ok=True)
    run(folder, "run", text, ["run.txt"])
    return bench.states(folder / "run.txt", clocks)[0]


def main():
    ibias = load(ROOT / "cells/ota.toml").ibias_ua * 1e-6
    try:
        ports, _ = subckt(bench.ARRAY_NETLIST, bench.ARRAY)
        worst = 0.0
        for name, (header, vdd) in RUNS.items():
            if not header.exists():
                raise SpiceError(f"{header} is missing; run signoff on the converter first")
            folder = ROOT / "build/studies/short_storage" / name.replace(" ", "_")
            long_x = x0(folder / "long", header, vdd, ibias, ports, 0.0)
            short_x = x0(folder / "short", header, vdd, ibias, ports, SHORT)
            worst = max(worst, abs(short_x - long_x))
            print(f"{name:12s} u(0) {long_x:.4e} after 2 us of storage, {short_x:.4e} after"
                  f" {SHORT * 1e9:.0f} ns, difference {short_x - long_x:+.2e}")
    except (SpiceError, bench.BenchError) as error:
        print(f"short_storage: {error}", file=sys.stderr)
        return 1
    print(f"largest difference {worst:.2e} units")
    return 0


if __name__ == "__main__":
    sys.exit(main())
