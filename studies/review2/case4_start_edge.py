"""Decode error when the reader frames the bits one clock off the converter."""
import numpy as np

from negbeta import GRID, LENGTH, LIMIT, S, THETAS, decode, encode


def main():
    print("case 4: bits framed one clock early or late")
    for theta in THETAS:
        # one clock more than a conversion, so the late frame has its last bit
        bits, _ = encode(GRID, theta, length=LENGTH + 1)
        late = bits[1:]

        # the early frame starts with the bit left in the latch, taken as 0
        early = np.concatenate([np.zeros((1, GRID.size), dtype=int), bits[:LENGTH - 1]])
        cells = []
        for name, frame in (("late", late), ("early", early)):
            error = np.abs(decode(frame) - GRID) / S / LIMIT
            cells.append(f"{name} median {np.median(error):.0f}, worst {error.max():.0f}")
        print(f"  theta {theta}: {', '.join(cells)} of the limit")


if __name__ == "__main__":
    main()
