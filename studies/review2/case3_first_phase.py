"""Charge that the reference branch and Ck put on the input sample on the first phiA."""
import numpy as np

from negbeta import BETA, GRID, LIMIT, S, THETAS, VOLTS_PER_UNIT, worst


def phases():
    # clock 0 is the START clock, phiC high for all of it
    rows = []
    for clock in range(3):
        for half in ("phiA", "phiB"):
            phi_a = half == "phiA"
            phi_c = clock == 0
            rows.append((clock, half, int(phi_a), int(half == "phiB"), int(phi_c), int(phi_a and not phi_c)))
    return rows


def main():
    print("case 3: the first phiA after sampling")
    print("  clock half  phiA phiB phiC phiP")
    for clock, half, phi_a, phi_b, phi_c, phi_p in phases():
        print(f"  {clock:5d} {half}  {phi_a:4d} {phi_b:4d} {phi_c:4d} {phi_p:4d}")
    print("  Ci is reset while phiC is high, so Cs reaches Ci first on the phiA of clock 1, where phiP is high")

    # the branch adds 0.3 (2b - 1) V, one domain unit, with b left in the latch
    for held in (0, 1):
        step = 2 * held - 1
        ratios = [worst(theta, start=lambda x: x + step)[0] for theta in THETAS]
        outside = np.mean((GRID + step < 0) | (GRID + step > S))
        print(f"  latch holds b = {held}: x(1) = input {step:+d}, worst {max(ratios):.0f} of the limit"
              f" ({100 * max(ratios) * LIMIT:.0f} % of the domain), {100 * outside:.0f} % of inputs start outside [0, 3]")

    # Ck adds -beta times its own sample from the START clock
    print(f"  Ck: every 10 mV between the reset output and the domain centre adds {10 * BETA:.1f} mV"
          f" ({10 * BETA / 1e3 / VOLTS_PER_UNIT / S / LIMIT:.2f} of the limit)")


if __name__ == "__main__":
    main()
