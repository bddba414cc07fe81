"""The sample's gain and offset error on the extracted array under the centred table.

array_map's deck runs at tt for the inputs of INPUTS, and a straight line is fitted to the
error of x(0), its slope the sample's gain error and its value at x = 0 the offset error. A
second wiring, where both halves' Cs sample VCM, gives the error at x = 1/2 without the
common-mode step on phiT.

Run from the repository root after signoff: .venv/bin/python studies/ota/sample_common_mode.py
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import array_map as bench  # noqa: E402
from sugarcells.model import MIDDLE  # noqa: E402
from sugarcells.spice import SpiceError, run, subckt  # noqa: E402

ARRAY = ROOT / "build/signoff/negbeta_adc/netlists/cap_array.spice"
HEADER = ROOT / "build/signoff/negbeta_adc/spec/array_map/tt/header.spice"
FOLDER = ROOT / "build/studies/sample_common_mode"
INPUTS = (0.0, 0.4, 1.5, 2.2, 3.0)

# Cs of P samples VCM in place of AIN, so its charge on phiT is that of x = 1/2
SAMPLE_LINE = "scs_ain_p cs_p_bot ain phic 0 ideal"
VCM_LINE = "scs_ain_p cs_p_bot vcm phic 0 ideal"
VCM_INPUT = 0.5


def first_states(name, text, inputs):
    folder = FOLDER / name
    folder.mkdir(parents=True, exist_ok=True)
    outputs = [f"x{index}.txt" for index in range(len(inputs))]
    run(folder, "run", text, outputs)
    return [bench.sample(folder / output)[0][0] for output in outputs]


def main():
    try:
        for path in (ARRAY, HEADER):
            if not path.exists():
                raise SpiceError(f"{path} is missing; run signoff on the converter first")
        ports, _ = subckt(ARRAY, bench.CELL)
        bench.check_ports(ports)

        outputs = [f"x{index}.txt" for index in range(len(INPUTS))]
        planned = bench.deck(HEADER, ARRAY, ports, 0.0, outputs, inputs=INPUTS)
        if planned.count(SAMPLE_LINE) != 1:
            raise SpiceError(f"the deck holds {planned.count(SAMPLE_LINE)} lines '{SAMPLE_LINE}', not one")
        states = first_states("planned", planned, INPUTS)

        single = bench.deck(HEADER, ARRAY, ports, 0.0, ["x0.txt"], inputs=(VCM_INPUT,))
        (vcm_state,) = first_states("vcm_sample", single.replace(SAMPLE_LINE, VCM_LINE), (VCM_INPUT,))
    except (SpiceError, bench.BenchError) as error:
        print(f"sample_common_mode: {error}", file=sys.stderr)
        return 1

    inputs = np.array(INPUTS)
    errors = np.array(states) - (inputs - MIDDLE)
    slope, offset = np.polyfit(inputs, errors, 1)
    residual = float(np.sqrt(np.mean((errors - (offset + slope * inputs)) ** 2)))
    print("error of x(0), Cs of P sampling AIN and Cs of N at VCM (the table)")
    for x, error in zip(INPUTS, errors):
        print(f"  x = {x:<4g} {error:+.3e}")
    print(f"straight line: error = {offset:+.3e} {slope:+.3e} x, rms residual {residual:.1e},"
          f" zero at x = {-offset / slope:.3f}")
    print(f"both halves' Cs sampling VCM (x = 1/2, no common-mode step on phiT): error of x(0)"
          f" {vcm_state - (VCM_INPUT - MIDDLE):+.3e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
