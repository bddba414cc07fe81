"""Constant bit streams: which inputs a stuck BIT decodes within the limit."""
from fractions import Fraction

import numpy as np

from negbeta import LENGTH, LIMIT, S, THETAS, decode

BETA = Fraction(5, 3)
SCALE = Fraction(3)


def stream(x, theta):
    bits = []
    for _ in range(LENGTH):
        bit = int(x >= theta)
        bits.append(bit)
        x = SCALE * (1 + (BETA - 1) * bit) - BETA * x
    return bits


def main():
    print("case 6: wake_time and a stuck BIT")
    for bit in (0, 1):
        # fixed point of x = s (1 + (beta - 1) b) - beta x, run in exact fractions
        point = SCALE * (1 + (BETA - 1) * bit) / (1 + BETA)
        held = all(stream(point, Fraction(str(theta))) == [bit] * LENGTH for theta in THETAS)
        decoded = decode(np.full((LENGTH, 1), bit))[0]
        error = abs(decoded - float(point))
        window = LIMIT * S
        print(f"  b = {bit}: fixed point {point} = {float(point)}, {LENGTH} bits of {bit} at theta 1.2, 1.5 and 1.8: {held}")
        print(f"    {LENGTH} bits of {bit} decode to {decoded:.5f}, off by {error:.5f} ({error / S / LIMIT:.3f} of the limit)")
        print(f"    inputs from {decoded - window:.4f} to {decoded + window:.4f} pass with BIT stuck at {bit}")


if __name__ == "__main__":
    main()
