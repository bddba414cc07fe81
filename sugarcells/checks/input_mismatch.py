"""Check the array_input bench's error of x(0) under mismatch against the reference model.

At a mismatch sample, the bench's input_error less array_map's nominal error at tt is what the
mismatch moved, and the model's Converter on the group weights that cap_weights printed for the
same sample, less the same on the nominal weights, predicts it. Both benches run with the
sample's seed and the same instance order of the array, so they draw the same units.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from sugarcells.checks.hand_capacitance import NUMBER, FigureError, read_named, read_text, verdict
from sugarcells.model import GROUPS, MIDDLE, Converter, ModelError

# the row's inputs as signoff names their folders (at = {x = [0, 1.5, 3]})
INPUTS = ("0", "1.5", "3")
SAMPLE_LOG = "array_input/tt_x_{x}_sample_{sample}/command.log"
NOMINAL_LOG = "array_map/tt/command.log"
WEIGHTS_LOG = "cap_weights/tt_sample_{sample}/run.log"
NOMINAL_WEIGHTS_LOG = "cap_weights/tt/run.log"

# Largest |bench - model| at any input, in domain units. The model leaves out the summing nodes'
# strays (605 fF a half on the extracted array against 4023 fF of groups), which dilute the
# common-mode part of the sample. Over 30 samples of the extracted array at tt the two disagreed
# by up to 2.0e-5, 1.9e-5 and 4.1e-5 at x = 0, 3/2 and 3, and by 1.6e-5 at sample 1. A hand
# solution of the sample with those strays on the summing nodes brought the largest to 1.8e-5.
# 1e-4 is 2.4 times the largest and a sixth of the model's change at sample 1 (6.3e-4 at x = 0),
# so a bench result twice the model's fails there.
TOLERANCE = 1e-4

WEIGHTS = [f"{group}_{half}_ff" for group in ("ci",) + GROUPS for half in ("p", "n")]
INPUT_LINE = re.compile(r"\s*input\s+(\S+):\s*x\(0\) is ([^,]+)(?:, error ([^,]+),)?.*")


def number(text, where):
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise FigureError(f"{where}: cannot parse {text!r} as a number")
    value = float(text)
    if not math.isfinite(value):
        raise FigureError(f"{where}: value {text} is not finite")
    return value


def read_input_error(path, x):
    """input_error of one sample-only log, whose input line must name x."""
    path = Path(path)
    found, named = None, False
    for index, line in enumerate(read_text(path, FigureError).splitlines(), start=1):
        where = f"{path}:{index}"
        name, equals, raw = line.partition("=")
        if equals and name.strip() == "input_error":
            if found is not None:
                raise FigureError(f"{where}: input_error printed twice")
            found = number(raw, f"{where}: input_error")
        match = INPUT_LINE.fullmatch(line)
        if match:
            if number(match.group(1), f"{where}: input") != float(x):
                raise FigureError(f"{where}: the log is of input {match.group(1)}, not {x}")
            number(match.group(2), f"{where}: x(0)")
            named = True
    if found is None:
        raise FigureError(f'{path}: no line "input_error = NUMBER"')
    if not named:
        raise FigureError(f'{path}: no line "input {x}: x(0) is NUMBER"')
    return found


def read_nominal_errors(path, inputs=INPUTS):
    """{x: error of x(0)} from array_map's lines "input X: x(0) is ..., error E, bits ..."."""
    path = Path(path)
    found = {}
    for index, line in enumerate(read_text(path, FigureError).splitlines(), start=1):
        match = INPUT_LINE.fullmatch(line)
        if not match:
            continue
        where = f"{path}:{index}"
        x = number(match.group(1), f"{where}: input")
        number(match.group(2), f"{where}: x(0)")
        if match.group(3) is None:
            raise FigureError(f"{where}: no error of x(0) on the line of input {match.group(1)}")
        if x in found:
            raise FigureError(f"{where}: input {match.group(1)} printed twice")
        found[x] = number(match.group(3), f"{where}: error")
    for x in inputs:
        if float(x) not in found:
            raise FigureError(f'{path}: no line "input {x}: x(0) is NUMBER, error NUMBER, ..."')
    return {x: found[float(x)] for x in inputs}


def read_weights(path):
    """{group_half_ff: fF} of the ten groups that cap_weights prints."""
    return read_named(path, WEIGHTS, zero_allowed=False)


def converter(weights):
    """The model's converter on these weights: each group over its half's Ci, each Ci over the mean Ci."""
    mean = (weights["ci_p_ff"] + weights["ci_n_ff"]) / 2
    ratios = {}
    for half in ("p", "n"):
        ci = weights[f"ci_{half}_ff"]
        ratios[half.upper()] = {"ci": ci / mean, **{group: weights[f"{group}_{half}_ff"] / ci for group in GROUPS}}
    return Converter(ratios=ratios)


def model_errors(weights, inputs=INPUTS):
    """{x: x(0) - x} of the model on these weights."""
    values = np.array([float(x) for x in inputs])
    try:
        _, states = converter(weights).trajectory(values, MIDDLE, length=1)
    except ModelError as error:
        raise FigureError(f"the model refuses the weights: {error}") from None
    return dict(zip(inputs, (float(value) for value in states[0] - values)))


def read_sample(folder, sample):
    """(bench's change, model's change) of the error of x(0) at one sample, each {x: units}."""
    folder = Path(folder)
    nominal = read_nominal_errors(folder / NOMINAL_LOG)
    nominal_model = model_errors(read_weights(folder / NOMINAL_WEIGHTS_LOG))
    sampled_model = model_errors(read_weights(folder / WEIGHTS_LOG.format(sample=sample)))
    bench = {x: read_input_error(folder / SAMPLE_LOG.format(x=x, sample=sample), x) - nominal[x] for x in INPUTS}
    model = {x: sampled_model[x] - nominal_model[x] for x in INPUTS}
    return bench, model


def compare(sample, bench, model):
    """Rows of (sample, x, bench, model, difference, passed)."""
    rows = []
    for x in INPUTS:
        difference = bench[x] - model[x]
        rows.append((sample, x, bench[x], model[x], difference, abs(difference) <= TOLERANCE))
    return rows


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m sugarcells.checks.input_mismatch")
    parser.add_argument("specdir")
    parser.add_argument("--samples", type=int, default=1, help="check samples 1 to this, 1 unless given")
    arguments = parser.parse_args(argv[1:])
    if arguments.samples < 1:
        print(f"error: --samples {arguments.samples} is below 1", file=sys.stderr)
        return 2
    try:
        rows = []
        for sample in range(1, arguments.samples + 1):
            rows += compare(sample, *read_sample(arguments.specdir, sample))
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("change of x(0) - x from the nominal run at tt, domain units")
    print(f"{'sample':>6} {'x':>4} {'bench':>11} {'model':>11} {'difference':>11}")
    for sample, x, bench, model, difference, passed in rows:
        print(f"{sample:>6} {x:>4} {bench:>+11.3e} {model:>+11.3e} {difference:>+11.3e}"
              f"{'' if passed else '  out of tolerance'}")
    worst = max(rows, key=lambda row: abs(row[4]))
    print(f"worst: sample {worst[0]} at x = {worst[1]}, {worst[4]:+.3e}, tolerance {TOLERANCE:.1e}")
    return verdict(row[5] for row in rows)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
