"""Single-ended map with its coefficients written out, shared by the review2 runs.

The map is run as x(n+1) = base + step b(n) + offset - beta x(n), so that a circuit error
can change one term while the decoder keeps the nominal values. Inputs are swept on a
fine grid over the domain [0, s] and the worst decode error is returned as a fraction of
the decode_error limit. Constants, the bound and the decoder come from sugarcells.model.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sugarcells.model import BETA, LENGTH, S, THETAS, bound, decode_uncentred  # noqa: E402
from sugarcells.model import DECODE_LIMIT as LIMIT  # noqa: E402

VOLTS_PER_UNIT = 0.3

GRID = np.linspace(0.0, S, 300001)


def encode(inputs, theta, beta=BETA, base=S, step=S * (BETA - 1), offset=0.0, length=LENGTH):
    x = np.array(inputs, dtype=float)
    bits = np.empty((length,) + x.shape, dtype=int)
    for n in range(length):
        bits[n] = x >= theta
        x = base + step * bits[n] + offset - beta * x
    return bits, x


def decode(bits, beta=BETA, base=S, step=None, middle=None):
    if step is None:
        step = base * (beta - 1)
    return decode_uncentred(bits, beta, base, step, middle)


def trajectory(x, theta, beta=BETA, base=S, step=S * (BETA - 1), offset=0.0, count=4):
    points = [x]
    for _ in range(count - 1):
        bit = 1 if x >= theta else 0
        x = base + step * bit + offset - beta * x
        points.append(x)
    return points


def worst(theta, inputs=GRID, start=None, decoder=None, **circuit):
    """Worst |decoded - input| / s over the inputs, as a fraction of the limit, and where."""
    first = inputs if start is None else start(inputs)
    bits, _ = encode(first, theta, **circuit)
    decoded = decode(bits, **(decoder or {}))
    error = np.abs(decoded - inputs) / S
    where = int(np.argmax(error))
    return error[where] / LIMIT, float(inputs[where])


def worst_of_thetas(**kwargs):
    return max(worst(theta, **kwargs)[0] for theta in THETAS)


def crossing(ratio_of, low, high, steps=40):
    """Bisect for the parameter where ratio_of(parameter) reaches 1, ratio_of(low) < 1 <= ratio_of(high)."""
    for _ in range(steps):
        middle = (low + high) / 2
        if ratio_of(middle) < 1:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def main():
    print("ideal map, L = 13")
    print(f"  bound s*gamma^L/2 = {bound():.7f} (2^-9 = {2.0 ** -9:.7f})")
    print(f"  decode limit = {LIMIT * S:.7f} units ({LIMIT * 100:.3f} % of the domain)")
    allowance = LIMIT * S - bound()
    print(f"  limit minus bound = {allowance:.5f} units = {allowance * VOLTS_PER_UNIT * 1e3:.2f} mV at 0.3 V per unit")
    for theta in THETAS:
        ratio, where = worst(theta)
        print(f"  theta {theta}: worst error {ratio:.3f} of the limit at x = {where:.4f}")


if __name__ == "__main__":
    main()
