# sugarcells

sugarcells is a Python library of SKY130 layout primitives, and the switched-capacitor A/D converter that we build from it. The converter follows "Circuit Implementation of an A/D Converter Based on the Negative β-Map with a Discrete-Time Integrator" (section 3.2, the damped integrator of eq. (15)) with β = 5/3, s = 3 and L = 13 bit clocks per conversion at 10 MHz. It is meant for sensor nodes that wake, convert within microseconds and sleep again, so the specification (signoff/negbeta_adc.limits.toml) asks for a short wake time and under 1 µA in power-down as well as the decode accuracy.

The reference model `sugarcells.model` holds the map of eqs. (4) and (6), both decoder forms and the voltage mapping of the differential integrator, and every transistor-level result will be judged against it. The integrator's differential output holds the state centred on the middle of the domain, Vod = Vr (x − 3/2), so that the OTA works over Vod = ±1.5 Vr, where its gain is flattest, and the decoder is the centred radix-only form x = 3/2 + Σ (−1)^n B^−(n+1) (2 b(n) − 1) with B from the estimator. So far the capacitor array of the fully differential integrator is built: two halves of Ci 3, Ck 8, Cf0 6, Cf1 9 and Cs 3 units of 8 µm, 58 cap_mim_m3_1 units in one exact common-centroid placement inside a ring of dummies. It is clean in DRC and LVS, its extracted weights meet the beta rows and our edge rows at every corner and over 30 mismatch samples, and in an integrator of ideal switches it realises the map and ignores strays on its plates. Its design is described in [doc/cap_array.md](doc/cap_array.md). The OTA exists as a schematic (cells/ota.toml, [doc/ota.md](doc/ota.md)): a telescopic fully differential amplifier with switched-capacitor common-mode feedback, offset storage and power-down, measured in the integrator with the extracted array. With φA over two thirds of the 100 ns clock and IBIAS at 2.1 µA its schematic holds every OTA row at every corner: the least gain over the domain's range is 67.3 dB (ff_hot) against the 60 dB row, the greatest 72.6 dB under the error budget's 76.7 dB, 1/A changes by at most 4.3e-5 there against the budget's 5e-5, the largest steps settle to 0.12 to 0.24 % against the budget's 1 %, what the settling leaves beyond an affine map costs at most 0.035 of the decode limit against 0.05, and the OTA's own part of the offset reaches 1.22e-3 units at 3σ against 1.5e-3. Its current, 77 to 83 µA, is over the error budget's allowance, and that miss is listed in signoff/pending. A first layout of the OTA (sugarcells/layout/ota.py) is clean in DRC and LVS on its own, but its extracted common-mode feedback does not hold in the integrator, so it is not in the converter's library yet, and the OTA misses 2 µs of start-up from power-down unless the clocks give its common-mode feedback a faster burst first. The library's other primitives so far are the MOS device in its guard ring, the differential pair and the current mirror, with dummies, each characterised against the kit's models in the gallery ([doc/primitives.md](doc/primitives.md), [doc/gallery.md](doc/gallery.md)). The other blocks are listed in signoff/pending until they exist. Each finding of the design review, with its severity and the test or step of work that covers it, is in [doc/design_review.rst](doc/design_review.rst).

![cap_array](doc/cap_array.png)

## Sources

```
cells/                 one parameter file per cell, read by both views
  cap_array.toml       unit size, group counts of each half and placement grid
  ota.toml             the OTA's devices by role, its capacitors and IBIAS
  gallery/             MIM arrays, MOS devices, pairs and mirrors in their rings, signed off on their own
sugarcells/
  tech/sky130.py       layers and every rule value, by rule name
  params.py            reads and checks the parameter files
  integrator.py        the integrator's switches and the clock split that the benches share
  model.py             reference model: the map, both decoders, the integrator in volts and units
  estimator.py         radix B from the converter's own bits
  layout/              klayout.db generators: MIM array, MOS device, guard ring, diff pair, current mirror, and a first OTA
  netlist/             Hdl21 generators of the same
  checks/              our own checks: signoff's figures, the array's input error against the model, the common centroid, the guard rings
benches/cap_weights.sp ngspice deck for the capacitor weights
benches/array_map.py   the extracted array in an integrator of ideal switches, and its sample alone under mismatch
benches/ota_dc.py      the OTA's open-loop gain with a servo, its current and power-down current
benches/ota_integrator.py  the OTA in the integrator: settling of the map's own transfers, its own offset after storage
benches/gallery/       the same for each gallery array, written by scripts/gallery.py
benches/mos_char.py    threshold and current of a gallery device against its schematic
benches/match_char.py  offset of a gallery pair, ratio error of a gallery mirror
signoff/               sign-off configuration, locked limits, pending list
tests/                 unit tests, their cases and the planted faults
studies/
  model/               bit length, the two decoders against OTA gain, the plots
  devices/             ngspice decks for switch, leakage, gm/Id and MIM figures
  budget/              error budget, its columns, the OTA's gain curve and settling priced on the model, the convert cases
  review2/             the first plan's single-ended map behind the second review's cases, kept as its record
  ota/                 the plot of the OTA's settling step, offset storage in a short sampling clock, the summing node's stray, start-up from power-down
scripts/
  layout_png.py        layout picture for the docs
  hdl21_python.sh      finds a Python that Hdl21 installs on
  paper_table1.py      wrote tests/fixtures/paper_table1.csv from the paper's text
  gallery.py           writes the gallery's decks and signoff/primitives.toml
  mc_report.py         report of `make mc`
doc/                   design notes, design review status, CI budget
  studies/             the model studies and their plots
```

## Build and test

The project needs the machine's `signoff` command, which judges DRC, LVS, extraction and every row of the specification. It also calls ngspice, Magic, Netgen and KLayout, and a PDK under `$PDK_ROOT` (sky130A). make and patch come from Debian's packages, which the commands below install, and two virtual environments install themselves on first use, `.venv` (klayout, numpy, pytest, matplotlib) on `python3` and `.venv-hdl21` (hdl21 and sky130-hdl21 7.0.0). hdl21 7.0.0 installs on Python 3.11 or 3.12 only, so the Hdl21 environment is made with python3.11 where it exists (or the interpreter named in `HDL21_PYTHON`), and the build stops with the version it found when there is none.

On a fresh machine these two commands do all the set-up:

    apt-get update && apt-get install -y make patch && make    # the converter's sign-off run
    bash .ci/run                                               # what CI runs: the same installs, then make test

| command | what it does |
|---|---|
| `make` | builds every view into build/, runs `signoff run signoff/negbeta_adc.toml`, which leaves its table in build/signoff/negbeta_adc/spec/table.md, and prints signoff/pending |
| `make test` | runs the unit tests, `make check-centroid` and `make check-rings`, then the same as `make`, then our checks on the figures that the benches printed (`make check-figures`, which also compares array_input over its 30 samples with the model, and `make check-ota`), then `make gallery` |
| `make gallery` | builds the gallery of cells/gallery/ (MIM arrays, MOS devices, pairs and mirrors) and runs `signoff run signoff/primitives.toml` ([doc/gallery.md](doc/gallery.md), [doc/primitives.md](doc/primitives.md)) |
| `make check-ota` | reads the OTA benches' printed figures and fails when the greatest gain exceeds the budget's 76.7 dB at a corner, or when the gain at tt or the settling time constant at tt is off a hand calculation from the operating point by more than a factor 1.4 |
| `make check-rings` | finds every nfet and pfet of every GDS under build/gds from its layers, and fails when one has no closed p+ tap ring (nfet) or n+ ring in its n-well (pfet) around it |
| `make check-centroid` | finds every MIM unit of build/gds/cap_array.gds and its plate nets by KLayout connectivity, and fails when a group's centroid is over 10 nm from the array centre or its ratio to Ci errs by over 0.01 % under a gradient of 1 % per 100 µm |
| `make picture` | redraws doc/cap_array.png from the layout with `klayout -zz` |
| `make studies` | prints the figures of the model studies, the device figures and the error budget, and redraws doc/studies/*.png and tests/cases/convert*.csv (about 10 minutes) |
| `make bench-shares` | after `make`, runs the OTA's printed gain points and settling transfers at every corner through the model with the estimator, and prints the error budget's shares of the gain curve and of the settling beyond a common factor |

Only a signoff run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is the normal state while blocks are missing. Each configuration has its own verdict: `make test` runs the converter's (signoff/negbeta_adc.toml, SIGNOFF OPEN today) and then the gallery's (signoff/primitives.toml), so the converter is not signed off by a PASS of the gallery.

The schematic netlists come from Hdl21. If Hdl21 stops installing, the fallback is plain ngspice netlists written from Python with the same parameter files.

## Testbenches

Run times of the converter's benches come from `signoff sim signoff/negbeta_adc.toml BENCH --corner tt` on one core of the development machine, on d70447c, except those of array_input, ota_settling and ota_offset, which ran by hand (`taskset -c` one core each, the three side by side) with signoff's headers on the working tree committed as 403f945.

| bench | cell | what it measures | run time |
|---|---|---|---|
| cap_weights | cap_array | capacitance between each pair of the 20 plate nets from AC currents at 1 MHz, giving the differential beta, each half's beta and ratios, the two edge ratios, the strays and the largest couplings | under 1 s of one core per corner or sample |
| array_map | cap_array | the extracted array in an integrator of ideal switches and amplifier under the centred table: the fitted u-form map (B and both reference terms), the error of x(0) at five inputs, and the change of the map with 10 fF on every plate | 18 s of one core at tt |
| ota_dc | ota | the OTA's open-loop gain with a servo at five points over Vod = ±1.5 Vr and two beyond, the change of 1/A inside, the current and the power-down current ([doc/ota.md](doc/ota.md)) | 7 s of one core at tt |
| array_input | cap_array | the sample transfer alone with the ideal amplifier at x = 0, 3/2 and 3, over 30 mismatch samples: the array's input gain and offset | 0.6 s of one core per input and sample |
| ota_settling | ota | the OTA in the integrator with the extracted array: eight transfers of the map and φT at three inputs, each at 10 MHz against a run 10 times slower, fitted as an affine map and priced on the model | 87 s of one core at tt |
| ota_offset | ota | the OTA's own part of x(0) − 3/2 at x = 3/2 after offset storage, over 30 samples, from one deck run with the OTA and with an ideal amplifier | 20 s of one core per sample at tt |
| `make mc SAMPLES=300` | cap_array | cap_weights over more mismatch samples, outside CI, with a report ([doc/mc_report.md](doc/mc_report.md)) | 106 s for 300 samples with two ngspice runs at a time, on the working tree of the centred mapping while other runs shared the machine |
| CELL_char | each gallery device | Vth and Id of the extracted device against its schematic at every corner ([doc/primitives.md](doc/primitives.md)) | 0.5 s of one core per corner, timed alone at tt |
| CELL_match | each gallery pair and mirror | a pair's input offset or a mirror's ratio error in mV of threshold, at every corner and over 30 samples ([doc/primitives.md](doc/primitives.md)) | 1.4 s of one core per corner or sample, timed alone at tt |
| CELL_weights | each gallery MIM array | each group's capacitance and its ratio to a reference group, at the corners and over 30 samples | 19 s of spec for the four cells on two cores (`taskset -c 0,1 signoff run signoff/primitives.toml`, working tree before 09ca227) |

## Results

The figures below come from `signoff run signoff/negbeta_adc.toml` in `make test` on a clean clone of d70447c, on the extracted differential array, as signoff wrote them to build/signoff/negbeta_adc/spec/values.csv (see doc/cap_array.md for the whole table). The edge rows judge the centred margins of the third revision.

| row | limit | measured |
|---|---|---|
| beta at tt, ss_cold, ff_hot | 1.65 to 1.6833 | 1.66679, 1.66677, 1.66681 |
| beta_mismatch, 30 samples, mean ± 3σ | 1.65 to 1.6833 | 1.66459 to 1.66880 |
| edge_gain_mismatch, 30 samples, mean ± 3σ | 0.99740 to 1.00260 | 0.99806 to 1.00181 |
| edge_top_mismatch, 30 samples, mean ± 3σ | −0.00559 to 0.00559 | −0.00535 to 0.00540 |
| edge_bottom_mismatch, 30 samples, mean ± 3σ | −0.00519 to 0.00519 | −0.00483 to 0.00467 |
| array_map_offset at tt, ss_cold, ff_hot | ±0.00082 | −0.00011, −0.00010, −0.00011 |
| array_map_stray_beta at tt, ss_cold, ff_hot | at most 2.2e-4 | 4.9e-7, 3.9e-7, 5.7e-7 |
| array_input_mismatch at x = 0, 3/2 and 3, 30 samples, mean ± 3σ (on 403f945) | −0.00512 to 0.00512 | −0.00131 to 0.00226, −0.00205 to 0.00169, −0.00418 to 0.00250 |

Over 300 samples (`make mc SAMPLES=300`, outside CI) edge_top reaches −0.005603 at mean − 3σ, just past its row, and stands in signoff/pending as a miss (doc/mc_report.md).

The gallery's own configuration, signoff/primitives.toml, ends in SIGNOFF PASS with all 67 rows met: the MIM arrays' ratios and their spread, each device's threshold and current against its schematic, and each pair's offset and mirror's ratio error against the kit's mismatch model (doc/gallery.md, doc/primitives.md).

The reference model's studies are in doc/studies/. From `make studies` (the scripts under studies/model/ at the commit that added them, decoders.py and the error budget on the working tree that was committed as d70447c):

| study | finding |
|---|---|
| [bit_length](doc/studies/bit_length.md) | the bound sγ^L/2 at L = 13 is 1.0031 × 2^-9 in domain units, so 2^-9 needs L = 14. Our limit of 2^-8 of the domain leaves 0.83 of itself for the circuit at L = 13 |
| decoders (studies/model/decoders.py) | at 60 dB of OTA gain the centred radix-only decoder with the right B errs 0.127 to 0.191 of the limit, the eq. (6) form 3.07 times it at its best single β, and a decoder fixed at 5/3 3.20 times |
| [device_figures](doc/studies/device_figures.md) | the lvt transmission gate measures 24.7 kΩ·µm at 0.9 V at ss_cold and its pfet leaks 418 nA/µm at ff_hot, as the plan expected |
| [error_budget](doc/studies/error_budget.md) | at Vr = 0.2 V with 8 µm units the static shares add to 0.85 of the limit, noise is 0.43 of it rms, the comparator must store its offset, the OTA gain must stay within 60 to 76.7 dB with 1/A changing by at most 5e-5 over Vod = ±1.5 Vr, and the current adds to 129 µA by the allowances, 140 µA at ff_hot with the OTA as measured. A Vr of 0.3 V would lower the offsets' and the noise's shares, but the gain curve would take up to 0.40 of the limit |

![decode error](doc/studies/decode_error.png)

