"""OTA offset in the damped integrator, seen as a move of the effective threshold."""
from fractions import Fraction

from negbeta import LIMIT, S, THETAS, VOLTS_PER_UNIT, bound, crossing, worst, worst_of_thetas

CI, CK, CF0, CF1 = 3, 8, 6, 9


def main():
    print("case 2: OTA offset")

    # Cf0, Cf1 and Ck each move their summing-node plate from a parked level onto the
    # offset virtual ground once a cycle, so each adds C * Vos to the charge on Ci
    per_cycle = Fraction(CF0 + CF1 + CK, CI)
    # a constant d in x(n+1) shifts the domain by d / (1 + beta), and Ck/Ci = 1 + beta
    threshold_move = per_cycle / Fraction(CK, CI)
    print(f"  added to x(n+1) each cycle: {per_cycle} Vos, threshold moves by {threshold_move} = {float(threshold_move)} Vos")
    allowance = (LIMIT * S - bound()) * VOLTS_PER_UNIT * 1e3
    print(f"  the theta ends allow {allowance:.2f} mV of outward threshold, or {allowance / float(threshold_move):.2f} mV of Vos")

    # the first sample: x(1) = input + k Vos, k set by how Cs reaches Ci
    samplings = (("sample offset equal to the domain shift (threshold move only)", float(threshold_move)),
                 ("Cs parked like Cf0 and Ci reset to zero charge (k = 2)", 2.0),
                 ("sample without offset (k = 0)", 0.0))
    for name, k in samplings:
        print(f"  {name}")
        for millivolts in (0.5, 1.0, -0.5, -1.0):
            offset = millivolts / 1e3 / VOLTS_PER_UNIT
            ratios = [worst(theta, offset=float(per_cycle) * offset, start=lambda x: x + k * offset)[0]
                      for theta in THETAS]
            cells = ", ".join(f"{theta}: {ratio:.2f}" for theta, ratio in zip(THETAS, ratios))
            print(f"    Vos {millivolts:+.1f} mV, worst of the limit at theta {cells}")
        reach = crossing(lambda millivolts: worst_of_thetas(
            offset=float(per_cycle) * millivolts / 1e3 / VOLTS_PER_UNIT,
            start=lambda x: x + k * millivolts / 1e3 / VOLTS_PER_UNIT), 0.0, 3.0, steps=20)
        print(f"    the limit is reached at |Vos| = {reach:.2f} mV")


if __name__ == "__main__":
    main()
