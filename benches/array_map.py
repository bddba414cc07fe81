"""array_map: the extracted cap_array in a differential integrator of ideal switches and amplifier.

A sampling clock and 13 bit clocks run at theta = 1.5 for a few inputs, the centred map is fitted
to u = Vod / Vr at the end of every phiA, and a second run with 10 fF on every plate net measures
what strays move. With --sample-only it runs the sample transfer alone at SIGNOFF_X.

    .venv/bin/python benches/array_map.py [--sample-only] --header H --netlist N --dir D
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sugarcells.integrator import GROUPS, HALVES, PERIOD, SPLIT, comparator, controls, half_switches, levels, runs  # noqa: E402
from sugarcells.model import MIDDLE, S, Converter, Mapping, encode  # noqa: E402
from sugarcells.spice import SpiceError, run, signoff_options, signoff_paths, subckt  # noqa: E402

CELL = "cap_array"
THETA = 1.5
LENGTH = 13
INPUTS = (0.0, 0.4, 1.5, 1.8, 3.0)
STRAY_FF = 10.0
GAIN = 1e6

MAPPING = Mapping(vcm=0.9, vr=0.2, vsum=0.5)

# sample times inside each clock, from its start: the end of phiA, and the start of late phiB,
# when the latch has decided
SETTLED = SPLIT.phia[1] * PERIOD
DECIDED = SPLIT.late[0] * PERIOD

# the sample-only run stops after phiA of phiT has ended and before phiB begins
SAMPLE_STOP = PERIOD + (SPLIT.phia[1] + SPLIT.phib[0]) / 2 * PERIOD


class BenchError(Exception):
    pass


def check_ports(names):
    needed = {f"{group}_{half}_{plate}".upper()
              for group in ("ci",) + GROUPS for half in HALVES for plate in ("top", "bot")}
    missing = sorted(needed - set(names))
    if missing or "VSS" not in names:
        raise BenchError(f"{CELL} lacks the ports {', '.join(missing + ([] if 'VSS' in names else ['VSS']))}")


def clock_pulse(phase):
    """A pulse at 1 during phase of every clock after the sampling clock, with 0.1 ns edges."""
    begin, end = (fraction * PERIOD * 1e9 for fraction in phase)
    return f"pulse(0 1 {PERIOD * 1e9 + begin:g}n 0.1n 0.1n {end - begin:g}n {PERIOD * 1e9:g}n)"


def deck(header, netlist, names, stray_ff, outputs, m=MAPPING, inputs=INPUTS, stop=None):
    """The ngspice deck of one run over every input, to the end of the last bit clock or to stop (s)."""
    nodes = ["0" if name == "VSS" else name.lower() for name in names]
    lines = [
        "* array_map: cap_array in an ideal differential integrator",
        f".include {header}",
        f".include {netlist}",
        f"xdut {' '.join(nodes)} {CELL}",
        "",
        "* levels",
        *levels(m, THETA),
        "",
        "* clocks, 1 closes a switch: the sampling clock, then phiA, phiB, the strobe and late phiB",
        f"vphic phic 0 pwl(0 1 {PERIOD * 1e9 - 3}n 1 {PERIOD * 1e9 - 2.9}n 0)",
        *(f"v{name} {name} 0 {clock_pulse(phase)}" for name, phase in (
            ("phia", SPLIT.phia), ("phib", SPLIT.phib), ("strobe", SPLIT.strobe), ("late", SPLIT.late))),
        ".model ideal sw vt=0.5 vh=0.1 ron=10 roff=1e13",
        "* the default reltol of 1e-3 loses about 1e-4 of a domain unit in each transfer",
        ".options reltol=1e-6 vntol=1e-9 abstol=1e-15",
        "",
        "* comparator and the latch that holds the bit",
        *comparator(),
        "",
        "* switch controls",
        "bnphic nphic 0 v = 1 - v(phic)",
        *controls(),
        "",
        f"* amplifier of gain {GAIN:g} with the output common mode held at VCM",
        f"eout_p out_p vcm ci_p_top ci_n_top {-GAIN / 2:g}",
        f"eout_n out_n vcm ci_p_top ci_n_top {GAIN / 2:g}",
    ]
    for half in HALVES:
        summing = f"ci_{half}_top"
        lines += [
            "",
            f"* half {half.upper()}",
            f"sci_series_{half} ci_{half}_bot out_{half} nphic 0 ideal",
            # Hold Ci at VCM and VSUM in phiC, the charge it has at u = 0. Shorting its plates stepped the
            # summing nodes' common mode on the first transfer, about 0.003 units of offset on this array.
            f"sci_reset_{half} ci_{half}_bot vcm phic 0 ideal",
            f"ssum_reset_{half} {summing} vsum phic 0 ideal",
        ] + half_switches(half, m)
    if stray_ff:
        lines += ["", f"* {stray_ff:g} fF from every plate net to VSS"]
        for name in names:
            if name != "VSS":
                lines.append(f"cstray_{name.lower()} {name.lower()} 0 {stray_ff:g}f")

    stop = (LENGTH + 1) * PERIOD if stop is None else stop
    lines += runs(m, inputs, outputs, f"tran 0.2n {stop * 1e9:g}n 0 0.5n")
    return "\n".join(lines) + "\n"


def waveform(path):
    """Columns time, v(out_p), v(out_n) and v(bit) of one wrdata file."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: no waveform ({error})") from None
    if data.ndim != 2 or data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected time, v(out_p), v(out_n) and v(bit), all finite")
    return data.T


def first_state(path, mapping=MAPPING):
    """u(0) = Vod / Vr at the end of phiT's phiA."""
    time, out_p, out_n, _ = waveform(path)
    end = PERIOD + SETTLED
    if end > time[-1]:
        raise BenchError(f"{path}: ends at {time[-1]:.3g} s, before the end of phiT")
    vod = np.interp(end, time, out_p) - np.interp(end, time, out_n)
    return float(vod / mapping.vr)


def sample(path, mapping=MAPPING):
    """u = Vod / Vr at the end of every phiA and the bit decided after it, for one input."""
    time, out_p, out_n, bit = waveform(path)
    states, bits = [], []
    for clock in range(1, LENGTH + 1):
        start = clock * PERIOD
        if start + DECIDED > time[-1]:
            raise BenchError(f"{path}: ends at {time[-1]:.3g} s, before clock {clock} is decided")
        vod = np.interp(start + SETTLED, time, out_p) - np.interp(start + SETTLED, time, out_n)
        level = np.interp(start + DECIDED, time, bit)
        if 0.1 < level < 0.9:
            raise BenchError(f"{path}: bit {clock - 1} is undecided at {level:.3f}")
        states.append(vod / mapping.vr)
        bits.append(int(level > 0.5))
    return np.array(states), np.array(bits, dtype=np.int8)


def fit(runs):
    """Least-squares B, high and low of u(n+1) = high b(n) + low (1 - b(n)) - B u(n) over every input, and the rms residual."""
    rows, targets = [], []
    for states, bits in runs:
        for n in range(len(states) - 1):
            rows.append((bits[n], 1 - bits[n], -states[n]))
            targets.append(states[n + 1])
    matrix, targets = np.array(rows, dtype=float), np.array(targets)
    if np.linalg.matrix_rank(matrix) < 3:
        raise BenchError("the runs do not hold both bits and enough states to fit B and both terms")
    solution, *_ = np.linalg.lstsq(matrix, targets, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - targets) ** 2)))
    terms = {"high": float(solution[0]), "low": float(solution[1]), "beta": float(solution[2])}
    return terms, residual


def fitted_model(terms):
    """The reference model's converter whose matched halves give the fitted map."""
    high, low = terms["high"], terms["low"]
    ratios = {"ck": terms["beta"] + 1, "cf0": high - low, "cf1": high - 2 * low}
    return Converter(ratios={half: dict(ratios) for half in ("P", "N")})


def bit_errors(runs, terms):
    """Bits that differ from the reference model run on the fitted map from each measured x(0) = u(0) + 3/2."""
    model = fitted_model(terms)
    errors = 0
    for states, bits in runs:
        expected, _ = model.trajectory(0.0, THETA, LENGTH, start=states[0] + MIDDLE)
        errors += int(np.sum(expected != bits))
    return errors


def simulate(folder, header, netlist, names, stray_ff, mapping, inputs=INPUTS, tag=None):
    tag = tag or ("stray" if stray_ff else "plain")
    outputs = [folder / f"{tag}_{index}.txt" for index in range(len(inputs))]
    run(folder, tag, deck(header, netlist, names, stray_ff, outputs, mapping, inputs), [output.name for output in outputs])
    return [sample(output, mapping) for output in outputs]


def domain_input(text):
    """x of --x or SIGNOFF_X, a number inside the domain [0, 3]."""
    if text is None or not text.strip():
        raise BenchError("SIGNOFF_X (or --x) is needed with --sample-only")
    try:
        x = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_X (or --x) {text!r} is not a number") from None
    if not (math.isfinite(x) and 0 <= x <= S):
        raise BenchError(f"SIGNOFF_X (or --x) {text!r} lies outside the domain [0, {S:g}]")
    return x


def sample_only(folder, header, netlist, names, mapping, x):
    """x(0) of one input, from a run that stops after phiT."""
    output = folder / "sample_0.txt"
    run(folder, "sample", deck(header, netlist, names, 0.0, [output], mapping, (x,), stop=SAMPLE_STOP), [output.name])
    return first_state(output, mapping) + MIDDLE


def main(argv=None):
    parser = argparse.ArgumentParser()
    signoff_options(parser)
    # a study of the summing nodes' level, never set by signoff
    parser.add_argument("--vsum", type=float, default=MAPPING.vsum)
    parser.add_argument("--sample-only", action="store_true")
    parser.add_argument("--x", default=os.environ.get("SIGNOFF_X"))
    arguments = parser.parse_args(argv)
    mapping = Mapping(vcm=MAPPING.vcm, vr=MAPPING.vr, vsum=arguments.vsum)
    try:
        x = domain_input(arguments.x) if arguments.sample_only else None
        folder, header, netlist = signoff_paths(arguments)
        names, _ = subckt(netlist, CELL)
        check_ports(names)
        if arguments.sample_only:
            first = sample_only(folder, header, netlist, names, mapping, x)
        else:
            plain = simulate(folder, header, netlist, names, 0.0, mapping)
            stray = simulate(folder, header, netlist, names, STRAY_FF, mapping)
            terms, residual = fit(plain)
            stray_terms, _ = fit(stray)
            errors, stray_errors = bit_errors(plain, terms), bit_errors(stray, stray_terms)
    except (BenchError, SpiceError) as error:
        print(f"array_map: {error}", file=sys.stderr)
        return 1

    if arguments.sample_only:
        print(f"input {x:g}: x(0) is {first:.9f}")
        print(f"input_error = {first - x:.6e}")
        return 0

    # an input on the threshold is a tie for its first bit, which the array's own error decides
    ideal = [int(np.sum(encode(x, THETA, length=LENGTH) != bits)) for x, (_, bits) in zip(INPUTS, plain)]
    sample_errors = [states[0] - (x - MIDDLE) for x, (states, _) in zip(INPUTS, plain)]
    for x, (states, bits), error, count in zip(INPUTS, plain, sample_errors, ideal):
        tie = ", on the threshold" if x == THETA else ""
        print(f"input {x:g}: x(0) is {states[0] + MIDDLE:.6f}, error {error:+.3e}, bits {''.join(map(str, bits))},"
              f" {count} differ from the ideal map{tie}")
    print(f"sample_offset = {float(np.mean(sample_errors)):.3e}")
    print(f"beta_eff = {terms['beta']:.7f}")
    print(f"term_high = {terms['high']:.7f}")
    print(f"term_low = {terms['low']:.7f}")
    print(f"fit_residual = {residual:.3e}")
    print(f"bit_errors = {errors}")
    print(f"ideal_map_bit_errors = {sum(count for x, count in zip(INPUTS, ideal) if x != THETA)}")
    print(f"stray_beta_eff = {stray_terms['beta']:.7f}")
    print(f"stray_beta_shift = {abs(stray_terms['beta'] - terms['beta']):.3e}")
    print(f"stray_term_shift = {max(abs(stray_terms[k] - terms[k]) for k in ('high', 'low')):.3e}")
    print(f"stray_bit_errors = {stray_errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
