"""Off-pfet width that the power-down row allows, and the input states of power-down."""
from itertools import product

ROW_NA = 1000.0

# leakage per um of width at ff, 85 C and 1.98 V
MINIMUM_LENGTH_NA_PER_UM = (32.0, 57.0)
LONG_NA_PER_UM = 0.004


def main():
    print("case 5: power-down states")
    low, high = MINIMUM_LENGTH_NA_PER_UM
    print(f"  off pfet_01v8 at minimum length that uses the whole row: {ROW_NA / high:.1f} to {ROW_NA / low:.1f} um")
    print(f"  the same at L >= 0.25 um: {ROW_NA / LONG_NA_PER_UM / 1e3:.0f} mm")

    states = list(product((0, 1), (0, 1), range(4)))
    print(f"  states of CLK, START and SEL[1:0] with PD high: {len(states)}, the planned bench sets one of them"
          f" (CLK low, START and SEL left open)")
    print(f"  with the SR latch free as well: {2 * len(states)}")


if __name__ == "__main__":
    main()
