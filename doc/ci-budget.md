# CI budget

CI must end within 60 minutes on a 2-core machine, and the plan keeps the whole of .ci/run inside 120 core-minutes. We count core-minutes as user plus system CPU time, so the figure does not depend on how many cores the machine has or what else it runs. Each issue that adds a bench measures its cost and updates this table.

## Measured

Each step was run on its own on a clean clone with an empty HOME, under `/usr/bin/time`, on the 8-core development machine. The signoff groups were run one at a time with `signoff run signoff/negbeta_adc.toml --only GROUP`, so their sum is a little above the cost of one whole run.

| step | command | wall (s) | core-minutes | plan's line | plan's budget |
|---|---|---|---|---|---|
| apt packages | `apt-get install make patch` in .ci/run | 5.6 | 0.09 | | |
| virtual environments | `make venv` | 70.4 | 1.15 | | |
| unit tests | `make unit` (88 tests) | 10.1 | 0.24 | unit tests, own checks and build | 6 |
| build | `make build` | 2.9 | 0.06 | unit tests, own checks and build | |
| own checks on figures | `make check-figures` | 0.2 | 0.00 | unit tests, own checks and build | |
| DRC of cap_array | `--only drc` | 10.5 | 0.22 | DRC, LVS and extraction | 20 |
| LVS and extraction of cap_array | `--only lvs,pex` | 2.7 | 0.06 | DRC, LVS and extraction | |
| cap_weights, 3 corners and 30 samples | `--only spec` | 4.6 | 0.29 | ota_dc ... cap_weights ... | 10 |
| fault ck_extra_unit | `--only faults` | 14.7 | 0.50 | faults | 19 |
| total | | | 2.6 | | 120 |

A whole `bash .ci/run` on a clean clone, with a copy of shared/ beside it and an empty HOME, took 116 s of wall time and 2.3 core-minutes (136 s of CPU). On a 2-core machine the wall time should stay under 3 minutes, because only the virtual environments and DRC take long and neither runs in parallel.

## What is left

The cap_weights bench costs about 0.5 s of CPU per run, so its 33 runs are negligible against the plan's lines. The budget will be set by the convert bench (45 core-minutes for 3 corners by 3 thresholds) and the wake and powerdown benches, which come with the converter. The fault runs repeat the build and the checked row in a copy of the project, so each new fault costs about as much as the row it fails.
