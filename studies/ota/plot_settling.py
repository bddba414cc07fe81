"""Plot of the OTA's settling step: doc/ota_settling.png from the ota_settling runs of a signoff run.

    .venv/bin/python studies/ota/plot_settling.py [build/signoff/negbeta_adc/spec/ota_settling]

It reads fast_0.txt and slow_0.txt (u(0) = -3/2 and u(1) = +3/2, the largest step) of each
corner's folder and draws u = Vod / Vr over the first bit clock at 10 MHz, with the slow
run's u(1) as the settled value. A missing waveform stops it with an error.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ota_integrator as bench  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/negbeta_adc/spec/ota_settling"
    figure, axis = plt.subplots(figsize=(7, 4))
    fast_clocks = bench.schedule(bench.SLOW * bench.PERIOD, bench.PERIOD)
    slow_clocks = bench.schedule(bench.SLOW * bench.PERIOD, bench.SLOW * bench.PERIOD)
    start = fast_clocks[1][0]
    for corner in CORNERS:
        try:
            data = np.loadtxt(folder / corner / "fast_0.txt", skiprows=1)
            settled = bench.states(folder / corner / "slow_0.txt", slow_clocks)[1]
        except (OSError, ValueError, bench.BenchError) as error:
            print(f"plot_settling: {folder / corner}: {error}", file=sys.stderr)
            return 1
        time = data[:, 0]
        keep = (time >= start) & (time <= start + bench.PHI_A[1] * bench.PERIOD + 5e-9)
        u = (data[keep, 1] - data[keep, 2]) / bench.MAPPING.vr
        line, = axis.plot((time[keep] - start) * 1e9, u, label=corner)
        axis.axhline(settled, color=line.get_color(), linestyle=":", linewidth=0.8)
        end = bench.PHI_A[1] * bench.PERIOD
        print(f"{corner}: u at the end of phiA {np.interp(start + end, time, data[:, 1] - data[:, 2]) / bench.MAPPING.vr:.4f},"
              f" settled {settled:.4f}")
    axis.axvline(bench.PHI_A[1] * bench.PERIOD * 1e9, color="grey", linewidth=0.8)
    axis.set_xlabel("time from the start of the first bit clock (ns)")
    axis.set_ylabel("u = Vod / Vr")
    axis.set_title("OTA in the integrator, u from -3/2 to +3/2 (dotted: the slow run's u(1))")
    axis.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc/ota_settling.png", dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
