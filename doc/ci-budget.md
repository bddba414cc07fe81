# CI budget

CI must end within 60 minutes on a 2-core machine. We budget wall time on two cores along the critical path and aim at 50 minutes, which leaves 10 minutes of margin. A step that runs on one core (the installs, the build, a single DRC or LVS of the top cell) counts at its full length. A step that signoff spreads over both cores counts at half its core-minutes. Each issue that adds a bench measures its cost on a clean clone and fills in its line below.

When a bench is over its line, it runs fewer conversions per run. It never runs fewer corners or thresholds, and every limit in our own code stays a count, never a time.

## Lines and today's figures

| step | line (min) | measured today (s) | what runs today |
|---|---|---|---|
| apt packages and both virtual environments, no pip cache | 3 | 54 | make and patch (5 s), `make venv` (49 s), at 403f945 |
| unit tests, own checks and build | 3 | 132 and more | `make unit` (131.7 s, 1120 tests and one expected failure at 403f945), then `make check-centroid`, `make check-rings`, `make build`, `make check-figures` and `make check-ota`, which .ci/run does not time apart |
| DRC, LVS and extraction of every cell, both configurations | 4 | 59 | cap_array drc 10 s, lvs 2 s, pex 2 s, the gallery's 25 cells drc 15 s, lvs 15 s, pex 15 s, at 403f945 |
| gallery rows of signoff/primitives.toml | 4 | 178 | spec of the gallery's whole run at 403f945 (67 items); the 30-sample rows of the eight pairs and four mirrors run 396 benches, and it took 297 s at d70447c |
| ota_dc, ota_settling, ota_offset, cap_weights, array_map, comparator, mux and clocks benches, 3 corners and 30 samples | 6, with 2 of the faults' line | 450 | spec of the converter's whole run at 403f945: cap_weights and ota_offset at 30 samples, array_input at 30 samples and three inputs, cap_weights, array_map, ota_dc and ota_settling at 3 corners; no comparator, mux or clocks yet |
| convert with wake, 3 corners by 3 thresholds, 3 inputs a run, 20 bits a conversion | 20 | 0 | not built |
| map_fit and powerdown | 5 | 0 | not built |
| faults | 5, 2 of them lent to the benches | 18 | ck_extra_unit and centroid_cut (9 s), guard_ring_deleted (9 s), at 403f945 |
| total | 50 | 879 | whole `bash .ci/run` at 403f945 (5 s, 49 s and 825 s as it printed them) |

The whole run is the figure that counts. `bash .ci/run` on a clean clone of e1a741b, with a copy of shared/ beside it, an empty HOME, `PIP_NO_CACHE_DIR=1` and `taskset -c 0,1` (two cores of the 8-core development machine), took 61 s of wall time and 65 s of CPU time. Of that, `make test` took 20 s, and its `signoff run` 14 s, less than the 35 s that its groups took when each was run alone with `--only`. The first line of the table comes from the timings that .ci/run printed, and each other line was measured on its own in the same clone under `taskset -c 0,1` after that run. The install figure depends on how fast the package registry answers, and the measurement that this file held before, on a clean clone of 483e2db with an empty HOME, gave 70 s for `make venv`.

At 1955b05, which added the reference model and matplotlib to `.venv`, the same kind of run (clean clone, empty HOME, `taskset -c 0,1`) printed 3 s for the apt packages, 40 s for the virtual environments and 21 s for `make test`, with 190 unit tests in 5.3 s. At 9be2430, which added the estimator, the error budget and the case lists, it printed 2 s, 34 s and 24 s, with 238 unit tests in 11.7 s. The budget's own scripts (`make studies`, about 4 minutes on one core) do not run in CI. At 09ca227, which added `make check-centroid` and the gallery's sign-off to `make test`, it printed 3 s, 45 s and 62 s, with 267 unit tests in 15.1 s. At 0ae0617, with the differential array, its benches array_map and the new cap_weights, it printed 2 s, 34 s and 89 s, with 369 unit tests in 19.9 s. At a0fd00e, with the MOS devices and their rings in the gallery and `make check-rings`, it printed 2 s, 39 s and 147 s, with 514 unit tests in 43.7 s. At b318216, with the pairs and mirrors and their matching rows, it printed 4 s, 57 s and 437 s, with 719 unit tests in 95.2 s. The gallery's spec step took 240 s, over its line of 3 minutes, because each of the twelve pairs and mirrors runs its bench at 3 corners and 30 samples. The whole run stays far inside the 50 minutes, and the gallery line will be revisited when the converter's benches claim their share. The step times in the table are those that signoff printed inside that run. At afc1d00, which added the OTA's schematic and its benches, it printed 4 s, 50 s and 464 s, and the converter's spec step took 90 s. At e118778, with the OTA at its present sizes, it printed 4 s, 43 s and 476 s, with 849 unit tests in 90.2 s and the converter's spec step at 97 s.

At d70447c, which took the model and the benches to the centred mapping, a clean clone with a copy of shared/ beside it, an empty HOME, `PIP_NO_CACHE_DIR=1` and `taskset -c 0,1` printed 5 s, 87 s and 748 s, with 940 unit tests in 164.5 s, and the whole run took 14.0 minutes of wall time. The converter's spec step took 196 s, against 97 s at e118778, because ota_offset now runs each of its 30 samples twice (with the OTA and with an ideal amplifier) and ota_dc holds seven points instead of five. The gallery's spec step took 297 s, 57 s over its line of 4 minutes, and we let it borrow that from the DRC, LVS and extraction line, which measured 80 s of its 240. A single `signoff sim` run on another core of the machine was running for part of that time.

At 403f945, which ran ota_settling over the map's own transfers, ota_offset from one deck and the new array_input, the same kind of run (clean clone with a copy of shared/ beside it, an empty HOME, CI=true, `PIP_NO_CACHE_DIR=1`, `taskset -c 0,1`) printed 5 s, 49 s and 825 s, with 1120 unit tests in 131.7 s, and the whole run took 14.7 minutes. The converter's spec step took 450 s, against 196 s at d70447c. ota_settling now runs 19 transients a corner, eight transfers in a fast and a slow deck and φT at three inputs, with the slow deck on the fast deck's time steps so that φT runs alike in both, and it takes 87 s of one core at tt against 20 s. array_input adds 90 short runs (0.6 s each). That puts the benches' line 90 s over its 6 minutes, and it borrows 2 minutes from the faults' line, which measured 18 s of its 5. The gallery's spec step came back to 178 s, inside its own line, so it no longer borrows from the DRC, LVS and extraction line.

.ci/run prints the wall time of the installs, the virtual environments and `make test` at the end of every run, so each CI log gives these three figures again. Two cores of a larger machine are not quite a 2-core machine, because the other cores keep the memory and disk less busy, so we keep the 10 minutes of margin rather than spend them.

## What the lines allow

The planning figure for the converter's transistor-level benches is 48 s of one core per 1.4 µs conversion (14 clocks) at a 1 ns step. Every convert run starts at PD release, so each of its 9 runs (3 corners by 3 thresholds) also gives the wake time, and no separate wake bench runs in CI. Each run holds three inputs, a full-swing one first, and each conversion runs to 20 bits so that the estimator gets B to about 2e-4 from the corner's own runs (finding U4). Three inputs of 21 clocks in each of 9 runs are 567 clocks, or 32 core-minutes at the planning figure, which is 16 minutes of wall time on two cores. That leaves 4 minutes of the convert line for the start from PD release. The DRC, LVS and extraction line gave up 6 of its 10 minutes to convert, because it measures about one minute today. A bench over its line never runs fewer than three inputs per θ, fewer than 20 bits, or fewer corners or thresholds, and the whole case list runs with `make cases` outside CI.

These lines follow the third revision of the plan. Before it, convert had 12 minutes for three corners by three thresholds at 13 bits, and wake had a bench of its own that shared 8 minutes with map_fit and powerdown. One wake run of four hard inputs costs about 230 s, so wake alone at 3 corners by 3 thresholds (34 core-minutes) did not fit there.
