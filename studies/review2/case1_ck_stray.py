"""Stray capacitance on the switched plate of Ck, and what it does to beta and the domain."""
from negbeta import BETA, LIMIT, S, THETAS, crossing, decode, encode, trajectory, worst, worst_of_thetas

# units of cap_array by the kit's model, 6 um x 6 um
UNIT_FF = 75.6
CI_FF = 3 * UNIT_FF


def exact_decoder(beta):
    # knows the damping that the circuit really has, and the reference terms 3 and 2
    return dict(beta=beta, step=2.0)


def main():
    print("case 1: stray on Ck's switched plate")

    # the case as filed
    beta = (400 + 10) / 150 - 1
    print(f"  Ck 400 fF, Ci 150 fF, 10 fF stray: beta = {beta:.4f}")
    path = ", ".join(f"{x:.3f}" for x in trajectory(0.0, 1.5, beta=beta, step=2.0, count=4))
    print(f"  input 0 at theta 1.5 runs {path}")
    for theta in THETAS:
        bits, _ = encode([0.0], theta, beta=beta, step=2.0)
        error = abs(decode(bits, **exact_decoder(beta))[0])
        print(f"  theta {theta}: input 0 decoded by a decoder that knows beta is off by {error:.4f}"
              f" ({100 * error / S:.2f} % of the domain)")
    for name, decoder in (("5/3", None), ("the true beta", exact_decoder(beta))):
        ratio, where = max(worst(theta, beta=beta, step=2.0, decoder=decoder) for theta in THETAS)
        print(f"  worst over inputs, decoder with {name}: {ratio:.2f} of the limit at x = {where:.4f}")
    shrunk = 2 / (beta - 1)
    shift = (shrunk - S) / (1 + beta)
    print(f"  the map is a beta-map of s = {shrunk:.4f} on [{-shift:.4f}, {shrunk - shift:.4f}],"
          f" so the ends of [0, 3] are outside it")

    # our array, Ci = 3 units
    print(f"  cap_array: Ci = {CI_FF:.1f} fF, beta moves {1 / CI_FF:.5f} per fF of stray")
    ratio = worst_of_thetas(beta=BETA + 10 / CI_FF, step=2.0)
    print(f"  10 fF on our Ck: beta = {BETA + 10 / CI_FF:.4f}, worst {ratio:.2f} of the limit (decoder 5/3)")
    plain = crossing(lambda stray: worst_of_thetas(beta=BETA + stray / CI_FF, step=2.0), 0.0, 10.0, steps=20)
    known = crossing(lambda stray: worst_of_thetas(beta=BETA + stray / CI_FF, step=2.0,
                                                   decoder=exact_decoder(BETA + stray / CI_FF)),
                     0.0, 10.0, steps=20)
    print(f"  stray that uses the whole limit: {plain:.3f} fF with decoder 5/3, {known:.3f} fF with the true beta")

    # beta error alone, as the beta rows see it
    high = crossing(lambda value: worst_of_thetas(beta=value, step=2.0), BETA, 1.01 * BETA, steps=20)
    low = crossing(lambda value: worst_of_thetas(beta=value, step=2.0), BETA, 0.99 * BETA, steps=20)
    print(f"  decoder 5/3 reaches the limit at beta = {low:.5f} and {high:.5f}"
          f" ({100 * (low / BETA - 1):+.3f} % and {100 * (high / BETA - 1):+.3f} %)")


if __name__ == "__main__":
    main()
