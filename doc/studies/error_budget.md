# Error budget

The decode_error row allows 2^-8 of the domain at L = 13, which is 0.01172 domain units or 3 Vr/256 of differential output, 2.34 mV at Vr = 0.2 V. This study splits that limit among the error sources of the differential integrator and sets the targets that the OTA, the comparator, the switches and the array are held to. Every share comes from the reference model (`sugarcells.model`) with the state centred on the middle of the domain, Vod = Vr (x − 3/2) = Vr u, so the map reads u(n+1) = g (2 b(n) − 1) − B u(n) with u(0) = g (x − 3/2). The radix B is taken by the estimator from the converter's own bits, as the decoder will take it.

The figures come from these scripts, run from the repository root:

    .venv/bin/python studies/budget/errors.py       # error shares and noise, about 4 min
    .venv/bin/python studies/budget/gain_curve.py   # the OTA's gain curve, from signoff's ota_dc logs
    .venv/bin/python studies/budget/sample_step.py  # the sample's error line
    .venv/bin/python studies/budget/settling.py     # the OTA's settling beyond a common factor, from signoff's ota_settling logs
    .venv/bin/python studies/budget/columns.py      # OTA, switch, current, leakage and row targets
    .venv/bin/python studies/budget/cases.py        # convert case lists, about 90 s
    .venv/bin/python studies/budget/plots.py        # estimator_bits.png and edge_error.png, about 2 min
    .venv/bin/python studies/devices/run.py         # device figures, see device_figures.md

errors.py and columns.py take `--vr V` and `--side N`, gain_curve.py and sample_step.py `--vr V`. sample_step.py takes the extracted array's line from design.py unless `--line OFFSET SLOPE` gives another or `--from FILE` reads the one that studies/ota/sample_common_mode.py printed. With `--per-volt K` it takes K units of x(0) a volt of the Cs plates' common-mode step, which is (VCM − AIN)/2 because only Cs of P moves. The design choices that the scripts share are in studies/budget/design.py. Every figure below was run on the working tree on 239408c with the centred mapping, which was committed as d70447c, unless it names another run. The OTA's gain points and the extracted array's sample errors are those that signoff printed on the same tree (build/signoff/negbeta_adc/spec/ota_dc and array_map). The OTA's gain curve, its settling, the switch table, the current and leakage columns and the array's input line follow the clock split and IBIAS of 403f945 and come from `make` on the working tree committed as 403f945 (gain_curve.py, settling.py, columns.py and design.py).

## Design point

| choice | value | reason |
|---|---|---|
| Vr | 0.2 V | the OTA's gain varies little over Vod = ±0.3 V, see the choice of Vr below. Each output swings VCM ± 0.15 V, and the decode limit is 2.34 mV |
| VCM | 0.9 V | mid-rail, the mean of VREFP = 1.0 V and VREFN = 0.8 V |
| unit capacitor | 8 µm × 8 µm, 132.8 fF (Ci = 398 fF a half) | the mismatch share and the noise fall with the unit, while the OTA's current grows with it |
| gain window | least gain 60 dB, greatest 76.7 dB, 1/A changing by at most 5e-5 over Vod = ±1.5 Vr | see the gain window below |
| estimator | three held inputs at all three thresholds, each conversion run to 20 bits | the CI convert bench. The budget's own runs feed it 30 inputs, so that its error does not blur the other shares |

The feedback factor of the array is f = Ci / (Ci + Ck + Cf0 + Cf1 + Cs) = 3/29 = 0.1034 in every transfer. The summing node's extracted stray lowers it to 0.086 (doc/ota.md).

## How a share is found

For each source the model runs 3001 inputs over [0, 3] at θ = 1.2, 1.5 and 1.8 with L = 13, and we take the worst |decoded − input| as a fraction of the limit. The share is that figure less the same figure without the source. Signed sources are run in both signs and the worse is kept. Every run is made at both ends of the gain window, because the ends behave differently: at 60 dB B sits 0.017 below 5/3 and the map has room at the domain edges and the θ ends, while at 76.8 dB it sits only 0.0025 below. The estimator is fed 30 held inputs at the three thresholds, run to 20 bits, from the same model.

## Static shares

From `.venv/bin/python studies/budget/errors.py` (the gain curve from gain_curve.py, the sample's line per corner from sample_step.py):

| source | target | share at 60 dB | share at 76.8 dB |
|---|---|---|---|
| bound s B^-13 / 2 with B known | | 0.191 | 0.170 |
| error of B estimated from 30 inputs, 20 bits | | 0.000 | 0.001 |
| error of B estimated from the first three inputs of convert.csv, 20 bits | the CI convert bench | 0.015 | 0.012 |
| capacitor mismatch, worst of 200 samples of the kit's MIM model | 8 µm units | 0.176 | 0.176 |
| comparator offset after storage | 0.3 mV (3σ) | 0.000 | 0.000 |
| OTA offset after storage | 30 µV (3σ) | 0.082 | 0.082 |
| charge injection left after the halves cancel | 100 aC a transfer | 0.067 | 0.067 |
| kickback left on Ck's sample of the output | 50 µV | 0.082 | 0.081 |
| the sample's error line of the extracted array (tt, ss_cold, ff_hot) | | 0.061, 0.058, 0.066 | 0.062, 0.058, 0.068 |
| the OTA's gain curve over Vod = ±0.3 V (tt, ss_cold, ff_hot), IBIAS 2.1 µA | 1/A within 5e-5 | 0.012, 0.025, 0.042 | |
| the OTA's settling beyond a common factor (tt, ss_cold, ff_hot), φA of 65 ns | settling_residual ≤ 0.05 | 0.018, 0.035, 0.022 | |
| error of B estimated in silicon from 400 noisy inputs | | 0.125 | |
| sum, each share at its worse end and corner | | 0.88 | |

The shares add to 0.88 of the limit, which leaves 0.12 for what the model does not hold (switch nonlinearity, reference settling and the real switches' part of the settling). Against the second revision's budget three lines moved because of the centred mapping, and four are new.

- Capacitor mismatch fell from 0.20 to 0.18. The input's gain and offset now come from Cs against Cf0 and Cf1 together. In the model Cf1 alone 0.1 % high offsets every input by −1.875e-3 units, and Cs 0.1 % high gives 1e-3 (x − 1/2), which pivots at AIN = VCM, so the largest gain error at x = 3 is 2.5 instead of 3 times the ratio error (tests/test_budget.py holds both).
- Charge injection rose from 0.040 to 0.067. φT is now a bit transfer with b = 0, so a charge that every transfer leaves reaches the sample too, and the decoder sees c B/(B + 1) of it instead of c/(B + 1).
- The plain latch costs 0.54 of the limit at 60 dB instead of 0.99, because a g below 1 now shrinks the states towards the middle of the domain and leaves room at both θ ends. At 76.8 dB it still takes 2.27 times the limit, so the comparator stores its offset. At 76.8 dB 0.6 mV costs 0.001, so 0.3 mV stays the target.
- The OTA's residual offset enters the sample through every capacitor, x(0) gains (1 + 26/3) Vos/Vr, and 30 µV is already 0.08 of the limit. That is why the OTA stores its offset and the ota_offset row is tight.
- The CI convert bench gives the estimator only three inputs, and its line is the error of that B against the true one, taken with the first three rows of convert.csv (see the convert cases below). The other shares use 30 inputs, so that the estimator's error does not blur them.
- Kickback is modelled as Ck's sample off by ±50 µV with the sign of the bit just decided, in every bit transfer and not on φT, where Ck samples VCM.
- The sample's error line is new (finding U2). Cs is the one capacitor whose halves do not move in opposite directions, so φT steps the summing nodes' common mode by about (VCM − AIN) Cs/(2 Ctot), and the halves' differences turn that into an error of x(0) that is linear in x. array_map on the extracted array with an ideal amplifier prints x(0) at five inputs, and a straight line fits them to 3e-8: +4.11e-4 − 3.86e-4 x at tt, +3.68e-4 − 3.51e-4 x at ss_cold and +4.60e-4 − 4.26e-4 x at ff_hot. The error is common to every threshold, so the estimator does not see it. The same data of the second-revision array (doc/ota.md) split into 1.9e-3 units a volt of the step of Cs of P and 8.6e-3 of that of Cs of N, and the centred table moves only Cs of P, which predicts a slope of 3.9e-4 a unit at Vr = 0.2 V, as measured. Reading the earlier "1e-2 units per volt" as a pure common-mode figure would give a share of 0.21 (`sample_step.py --per-volt 1e-2`).
- The OTA's gain curve is new (finding U1). gain_curve.py reads the points that ota_dc printed at each corner (Vod = −0.6, −0.3, −0.15, 0, 0.15, 0.3 and 0.6 V), interpolates 1/A linearly between them and takes it at the level that each transfer settles to. The summing node's stray lowers the feedback factor to 0.086, so 1/A is scaled by 0.1034/0.086 to give the real common factor g. The share is taken against the same converter with 1/A fixed at its value at Vod = 0. The schematic's 1/A changes by 2.3e-5 (tt), 2.6e-5 (ss_cold) and 4.4e-5 (ff_hot) over ±0.3 V at IBIAS 2.4 µA, and by 2.0e-5, 2.1e-5 and 4.3e-5 at 2.1 µA, where it costs 0.012, 0.025 and 0.042.

Each corner's curve scaled to change by 5e-5 over the domain's range cost 0.050 to 0.052 at IBIAS 2.4 µA (`gain_curve.py --spread 5e-5`), so ota_gain_spread is judged against 5e-5, with a share of 0.05. At 2.1 µA the same scaling gives 0.056 (tt), 0.069 (ss_cold) and 0.052 (ff_hot), because the curves' shapes changed. The measured curves stay well inside, but a curve of that shape that used the whole 5e-5 would cost up to 0.07.

### The array's input gain and offset

Cs sits on the P half only, so on φT the input's charge is scaled by Ci_P alone while the reference terms are scaled by both halves, and the sample carries a gain and offset error from Cs against Cf0 and Cf1 and from Ci_P against Ci_N (findings U6 and V3). With the summing nodes' common mode free, as in the integrator, Ci_P 0.35 % high and Ci_N 0.35 % low move x(0) at x = 3/2 by −3.6e-4 units on the model, and Ci_P 1 % high alone moves x = 0 by 7.7e-3. The mismatch share above holds all of it. design.py states its line for the row array_input_mismatch (`input_error_spread` and `input_error_line`): the 3σ of x(0) − x from the kit's unit mismatch, every group of both halves moved with Ci, is 1.96e-3 at x = 0, 1.85e-3 at x = 3/2 and 3.09e-3 at x = 3. The line takes the largest, widens it by 1 + 3/sqrt(58) for a σ estimated from 30 samples, as edge_gain_mismatch does, and adds the 8.18e-4 units that the sample's error line reaches at x = 3 (every sample carries it), which gives ±5.12e-3 units. On the extracted array over signoff's 30 samples at tt the error runs from −1.31e-3 to +2.26e-3 at x = 0, from −2.05e-3 to +1.69e-3 at x = 3/2 and from −4.18e-3 to +2.50e-3 at x = 3 at mean ± 3σ (doc/cap_array.md).

### The gain window

The OTA gain has a lower bound from the specification (60 dB) and an upper one from the domain edges. In u the map's edge two-cycle is ±1/(B − 1), so at B = 5/3 it sits on both ends of the domain, and every input outside it gives the same bits 1010... Finite gain shrinks every transfer by g, the images of x = 0 and x = 3 to ∓1.5 g and the two-cycle to ±g/(B − 1), so it leaves a margin of g (1/(B − 1) − 3/2), about 2.25 (5/3 − B) at each end, with 5/3 − B about (5/(3f) + 1)/A. Both ends move in by about 2.25 (B − 5/3) when B is above 5/3 (2.23 at B 0.3 % high, where a 13-bit run errs by 1.11 of the limit at both ends).

Under mismatch the margins move with Ck against Ci and with Cs, Cf0 and Cf1 against each other. design.py computes the images of x = 0 and x = 3 and the two-cycle with the terms from the ratios (`edge_margins`) and sums the first-order change of each group of each half with the kit's unit mismatch (`edge_margin_spread`). For 8 µm units the 3σ margins are 0.00559 units at the top and 0.00519 at the bottom, 0.00249 and 0.00231 as a shortfall of B. 2000 mismatch samples of the model give 0.00566 and 0.00523. The top margin sets the window: the greatest gain that still leaves it at f = 0.1034 is 76.76 dB (B = 1.66419). With the stray's f = 0.086 the same margin would allow about 78.4 dB, and we keep the array's figure as the bound. The units set the window: 6 µm allows 74.3 dB, 10 µm 78.7 dB and 12 µm 80.2 dB. A charge left on every transfer moves one margin by 0.625 times its size in units, 0.0008 for 100 aC, which map_edges sees on the extracted converter. Inside the window the estimator takes up whatever gain the part has, and only the gain's variation over the swing costs.

### Settling

Linear settling of a single-pole OTA that got every charge at once would scale every transfer by one factor, which the estimator takes into B. In the integrator the charges of Ck, Cf0, Cf1 and Cs arrive through different switches, and Ck's charge follows u(n) while Cf0's and Cf1's follow the bit, so a linear settling error is affine in u(n) and b(n) without being one factor (finding U9). Its part along u(n) moves B, and its common part scales both terms and the sample alike, which cancels in the radix-only decoder. What costs is the rest: the residual after an affine fit (a slewing or compressing input pair on the largest steps), the asymmetry t1 + t0 of the terms (a shift of the domain) and φT's input gain against the terms' scale (t1 − t0)/2, a gain error of the converter that no estimator sees, because φT moves Cs's charge through its own switch (finding V4).

ota_settling therefore runs only transfers that the map makes, from six start states with the bit that every θ gives them and both bits only for |u| ≤ 0.3, the two largest steps among them, and φT at three inputs, each at 10 MHz and slowly (doc/ota.md). A transfer with the wrong bit would swing the outputs beyond the domain's range and count the gain curve there (finding V5). studies/budget/settling.py fits u(n+1) = t1 b(n) + t0 (1 − b(n)) − B u(n) to the fast and to the slow transfers and takes fast less slow, so that the gain curve, which has its own share, is not counted twice. It prices three parts on the budget's converter at 60 dB, as gain_curve.py prices the gain curve:

- the residual of the affine fit of fast less slow, added to every transfer from u with bit b, linear in u between the measured start states of that bit;
- the asymmetry, half of it added to each term;
- φT's line against the terms' scale, (gain error) (x − 3/2) + (offset error), added to u(0).

Each part's price is the worst error over the grid and the three thresholds with B from the estimator, in the worse of its two signs, less the same without it, and ota_settling_residual holds their sum at 0.05 of the limit, the share of the gain curve. A part of size zero costs exactly zero, and a made-up error that only scales the map costs nothing (tests/test_settling.py). Each price is a difference of two maxima over 3001 inputs, so it moves in steps of 3e-3 to 6e-3 of the limit, and a corner near 0.05 is decided within that step. On the OTA schematic (`make` on the working tree committed as 403f945, `.venv/bin/python studies/budget/settling.py` on its logs):

| corner | B fast | t1 + t0 | φT's gain error | largest residual | residual | asymmetry | φT | sum |
|---|---|---|---|---|---|---|---|---|
| tt | 1.65940 | −1.13e-4 | −2.0e-5 | 1.44e-4 | 0.010 | 0.002 | 0.006 | 0.018 |
| ss_cold | 1.65969 | −9.7e-5 | −8.5e-5 | 1.81e-4 | 0.014 | 0.001 | 0.019 | 0.035 |
| ff_hot | 1.65465 | −1.66e-4 | +1.4e-5 | 2.23e-4 | 0.012 | 0.003 | 0.007 | 0.022 |

With φA from 2 to 47 % of the clock and IBIAS 2.4 µA the same bench gave 0.066, 0.271 and 0.068, and the split and IBIAS of doc/ota.md came from those runs. The line that this section held before, a difference of 5e-4 between the settling errors of the largest and a small step priced as an error linear in the step (settling_spread.py, 0.151 at ss_cold on the first schematic), priced a linear error as a nonlinear one and is gone.

## Noise

The transfer noise is kT/C of every input capacitor in both phases, in both halves, plus half as much again for the OTA. At 85 °C and 8 µm units that is 0.80 mV rms of Vod per transfer. The decoder sums it with weights B^-(n+1), so the decoded value carries σ B / sqrt(B² − 1), 1.25 σ, which is 0.43 of the limit rms at Vr = 0.2 V.

| unit side | unit | transfer noise (85 °C) | decode noise rms | 3σ edge margins, top and bottom | top of gain window |
|---|---|---|---|---|---|
| 6 µm | 75.6 fF | 1.06 mV | 0.57 | 0.0074, 0.0069 | 74.3 dB |
| 8 µm | 132.8 fF | 0.80 mV | 0.43 | 0.0056, 0.0052 | 76.8 dB |
| 10 µm | 206.0 fF | 0.64 mV | 0.35 | 0.0045, 0.0042 | 78.7 dB |
| 12 µm | 295.2 fF | 0.54 mV | 0.29 | 0.0038, 0.0035 | 80.2 dB |

The decode_error row is judged on transient runs without noise, so the static shares above must fit inside it, and noise is a separate figure that the datasheet will give as rms. A single conversion at 3σ of noise errs by 1.3 times the limit from noise alone. Noise also sets how many conversions the estimator needs in silicon. With 400 held inputs at three thresholds and 20 bits B comes out within 5.1e-4 rms, most of it a bias (4.6e-4 on average over 5 runs), which is the 0.125 share in the table. The noise part of each decode shrinks as B grows, so the spread between the thresholds is least at a B slightly above the true one, and more inputs do not remove it.

## The choice of Vr

The decode limit in volts is 3 Vr/256, so offsets, kickback, injection and noise count less at a larger Vr. The domain's range is Vod = ±1.5 Vr, so the OTA's gain varies more, and each output swings ±0.75 Vr. We compared 0.2 V and 0.3 V with the same scripts (`errors.py --vr 0.3`, `gain_curve.py --vr 0.3`, `sample_step.py --vr 0.3`, `columns.py --vr 0.3`):

| figure | Vr = 0.2 V | Vr = 0.3 V |
|---|---|---|
| decode limit | 2.34 mV | 3.52 mV |
| each output's swing | ±0.15 V | ±0.225 V |
| OTA offset, 30 µV | 0.082 | 0.055 |
| charge injection, 100 aC | 0.067 | 0.046 |
| kickback, 50 µV | 0.082 | 0.058 |
| the sample's error line, scaled with Vr | 0.068 | 0.104 |
| the OTA's gain curve (tt, ss_cold, ff_hot) | 0.019, 0.034, 0.048 | 0.146, 0.400, 0.284 |
| static sum with the bound, mismatch and the CI estimator | 0.73 | 1.05 |
| decode noise rms | 0.43 | 0.29 |
| B from 400 noisy inputs | 0.125 | 0.071 |
| each reference pin's current | 3.5 µA | 5.2 µA |

At 0.3 V the gain curve alone takes 0.40 of the limit at ss_cold, and the static shares no longer fit. The gains at Vod = ±0.45 V are interpolated between the printed points at ±0.3 and ±0.6 V, where this OTA loses 4 to 9 dB, so the figure is rough, but a curve that fitted would need an OTA of another kind. We keep Vr = 0.2 V.

## The estimator

The estimator (`sugarcells.estimator.estimate_radix`) takes conversions of the same held inputs at two or more thresholds and finds the B at which the radix-only decodes of each input agree. It uses no true input value, only the fact that the input was held. The tests in tests/test_estimator.py hold it to these bounds on model streams:

| streams | error of B, as the tests bound it |
|---|---|
| 3 inputs at 3 thresholds, 13 bits each | above 1e-4 (the remainder of 13 bits) |
| 3 inputs at 3 thresholds, 20 bits each | below 1e-4 |
| 3 inputs at 3 thresholds, 26 bits each, with offsets, settling or mismatch | below 2e-5 |
| 100 inputs at 3 thresholds, 26 bits, 0.5 mV of noise | below 3e-3 |

From `.venv/bin/python studies/budget/plots.py`, three random inputs without noise give B to 6.7e-4 rms at 13 bits, 5.5e-5 at 20 and 2.3e-6 at 26. With the budget's 0.80 mV of transfer noise, three inputs give only 8.3e-3 and thirty 3.5e-4, so in silicon the estimator must take many conversions. Transient runs have no noise, so the CI bench is not affected.

![estimator error against bits](estimator_bits.png)

A free-running stream (the chaos-generator mode of section 4.1 of the paper) is not enough on its own. Its bits are also an exact orbit of every map with a slightly larger radix, so they bound B only from below (`radix_lower_bound`).

Below 5/3 the error at both domain ends stays under 0.24 of the limit. Above it both ends cross the limit at B = 1.6712, which leaves 0.0070 between the top of the gain window (1.6642) and the crossing.

![error at the domain ends against B](edge_error.png)

## Convert cases

tests/cases/convert.csv holds the inputs that the transistor-level convert bench runs in CI, and tests/cases/convert_all.csv the longer list for `make cases`. Both are written by `.venv/bin/python studies/budget/cases.py` in about 90 s. The script runs the model with every static error of the table above at its target, in all 32 sign combinations of the comparator offset, the OTA offset, charge injection, kickback and the sample's error line, at both ends of the gain window (64 converters), each decoded with B from the estimator at 20 bits. On 30001 inputs it takes, at each θ, the inputs with the largest worst error over those converters, at least 0.05 apart. The CI list holds the three hardest of each θ (none within 0.05 of one taken at another θ), both domain ends and the three inputs of Table 1, 14 inputs in all, and every input is listed at all three thresholds.

Every convert run starts at PD release and takes three inputs at least, so every θ opens with the same three: a full-swing wake input at each end, the harder first, and then the input of Table 1 with which the estimator comes closest to its B from the full calibration. The hardest inputs follow. They all lie near the domain ends, where the bits tell the estimator little. With the next hardest input (2.9931) in third place, the estimator's B lay up to 6.6e-4 from that of 30 inputs, and the worst error of the set grew from 0.491 to 0.578 of the limit. With 0.8 in third place B lies within 1.1e-4, and the worst error is 0.494.

| θ | first rows | budget_error of each |
|---|---|---|
| 1.2 | 2.9345, 0.0589, 0.8 | 0.487, 0.351, 0.188 |
| 1.5 | 2.9345, 0.0589, 0.8 | 0.356, 0.318, 0.278 |
| 1.8 | 2.9345, 0.0589, 0.8 | 0.375, 0.457, 0.252 |

The worst of the set is 0.493 of the limit at x = 2.9795, and the hardest inputs lie within 0.4 of an end, most of them near x = 3, where the sample's error line is largest and adds to the offsets and the kickback. Four inputs are marked for wake: 2.9345 and 0.0589 (full swing at each end) and 2.8821 and 2.6006. None lies within 0.05 of 9/8 or 15/8, each has both bit values in its stream at every θ, and none would decode within the limit from a BIT that toggles every clock (finding S6).

## OTA and switches

From `.venv/bin/python studies/budget/columns.py`. The OTA drives 507 fF on each output during φA (150 fF of its own output, the comparator and wiring, and Ci in series with the summing node). The settling times follow the clock split of sugarcells/integrator.py (doc/ota.md): 60 ns of the 65 ns φA for a transfer and 15 ns of the 19 ns late φB for a left plate's sample. 1 % in 60 ns is τ = 13.0 ns, which at f = 0.1034 needs gm = 0.376 mS on each side, 24.8 µA in each input device at gm/Id = 15.2 (an nfet_01v8 of L = 0.5 µm at 3 µA/µm, tt, and 17.5 at ss_cold). With φA from 2 to 47 % of the clock the same figures were 8.7 ns, 0.565 mS and 37 µA. The OTA as built needs more, because the summing node's stray lowers f to 0.084 and ota_settling_residual, not the 1 % of the largest step, sets its current.

Each switch is sized from its on-resistance at ss_cold. A sampling switch pair (left and right plate) must settle its capacitor to 1e-4 in 15 ns, and a transfer pair must add no more than a quarter of the OTA's τ, of which three quarters go to the left plate's transmission gate and a quarter to the right plate's nfet. Widths are for the lvt transmission gate (nfet_01v8_lvt at 0.15 µm and pfet_01v8_lvt at 0.35 µm, both W wide) or a plain nfet_01v8 at 0.15 µm. Under the centred table Cf0's left plate joins VREFN (P) or VREFP (N) on every φA.

| switch, one half | units | level | device | phase | R at ss_cold | W |
|---|---|---|---|---|---|---|
| Cf1 left, VREFN (P) or VREFP (N) | 9 | 0.8 V | lvt gate | sample | 1.02 kΩ | 19.8 µm |
| Cf0 left, VCM or the other reference | 6 | 0.9 V | lvt gate | sample | 1.53 kΩ | 16.1 µm |
| Ck left, opposite output | 8 | 0.75 to 1.05 V | lvt gate | sample | 1.15 kΩ | 24.2 µm |
| Cs left, AIN | 3 | 0.8 to 1.4 V | lvt gate | sample | 3.06 kΩ | 9.1 µm |
| Cf1 left, VCM | 9 | 0.9 V | lvt gate | transfer | 2.04 kΩ | 12.1 µm |
| Cf0 left, VREFN (P) or VREFP (N) | 6 | 0.8 V | lvt gate | transfer | 3.06 kΩ | 6.6 µm |
| Ck left, VCM | 8 | 0.9 V | lvt gate | transfer | 2.30 kΩ | 10.7 µm |
| Cs left, VCM | 3 | 0.9 V | lvt gate | transfer | 6.13 kΩ | 4.0 µm |
| Cf1 right, summing node or VSUM | 9 | 0.5 V | nfet_01v8 | transfer | 0.68 kΩ | 3.8 µm |
| Ck right, summing node or VSUM | 8 | 0.5 V | nfet_01v8 | transfer | 0.77 kΩ | 3.4 µm |
| Ci series switch | 3 | 0.75 to 1.05 V | lvt gate | in the loop | 3.27 kΩ | 8.5 µm |

The sampling switches are the largest now, because late φB is short, and Ck's, which swings with the output, most of all, because an lvt gate is at its weakest just below mid-rail at ss_cold (24.7 kΩ·µm at 0.9 V, 27.8 kΩ·µm at 0.86 V). With φA from 2 to 47 % of the clock the transfer switches were the largest (Cf1's VCM switch 18.1 µm) and the sampling switches 3.9 to 10.4 µm. The integrator benches keep Ci's series switch at 12.8 µm, the width of that table.

## Current and leakage

From `.venv/bin/python studies/budget/columns.py`:

| consumer | allowance | with the OTA as measured |
|---|---|---|
| OTA, telescopic, both input devices | 49.5 µA | 81.1 µA (tt), 77.1 µA (ss_cold), 83.2 µA (ff_hot) from VDD and IBIAS, at IBIAS 2.1 µA |
| OTA bias mirror and the IBIAS pin | 10.0 µA | in the line above |
| comparator, preamplifier with offset storage and latch | 12.0 µA | |
| clock drivers and logic (147 µm² of switch gate and 0.3 pF of wiring, once a clock) | 27.4 µA | |
| VREFP pin | 3.5 µA | |
| VREFN pin | 3.5 µA | |
| VCM and threshold pins | 2.0 µA | |
| total, against the 150 µA row | 107.9 µA | 129.4 µA (tt), 125.4 µA (ss_cold), 131.6 µA (ff_hot) |

Each reference pin's current is the magnitude of its own mean current. In every clock Cf1 of N steps from VCM to VREFP (Vr/2), Cf0 of N steps to VREFP on φA (Vr/2 from VCM, a full Vr from VREFN when b = 1), and Cf0 of P steps from VREFN to VREFP on φB when b = 1. All of these draw charge from VREFP, so nothing cancels, and the pin carries (9/2 + 3 + 9 b) units of charge times Vr a clock. With b = 1 in half the clocks that is 3.19 µA, twice the second revision's figure. At θ = 1.2 the bits are 1 in 0.62 of the clocks (a conversion has 14 transfers, φT with b = 0), which gives 3.5 µA. VREFN sinks the same. On the VCM pin the halves' charges cancel, apart from Cs of P once a conversion. The comparator and bias figures are allowances for their own issues to meet. The measured OTA is 18 to 24 µA over its allowance, which takes the array's f and 1 % of settling (see above), and the total with the OTA as measured stays 18 µA below the row at ff_hot.

In power-down at ff_hot, with the device figures of device_figures.md:

| off device | width | leakage |
|---|---|---|
| lvt nfets of the transmission gates | 289 µm | 144 nA |
| nfet_01v8 switches at the summing nodes | 19 µm | 1.7 nA |
| logic nfets | 200 µm | 18.4 nA |
| logic pfets at L = 0.25 µm | 200 µm | 0.5 nA |
| OTA tail and input devices | 60 µm | 5.5 nA |
| lvt pfets of the transmission gates, both terminals parked at one level | 289 µm | 0 |
| total, against the 1 µA row | | 170 nA |

The lvt pfets hold the whole row in their hands. At 418 nA per µm, 1 % of their width with VDD across it would leak 1.2 µA, so every lvt transmission gate must have both of its terminals parked at the same level (VSS or VCM) in power-down, as finding T5 asks.

## Targets

| target | value | reason | figure from |
|---|---|---|---|
| Vr, VCM | 0.2 V, 0.9 V | the gain curve and the output swing | errors.py, gain_curve.py |
| unit capacitor | 8 µm × 8 µm | mismatch 0.18, noise 0.43 rms, OTA current 50 µA by the allowance | errors.py, columns.py |
| ota_gain (spec) | ≥ 60 dB at every corner over Vod = ±0.3 V | specification | |
| greatest OTA gain | ≤ 76.7 dB at every corner | the edge margins' 3σ at f = 0.1034 | design.py gain_high |
| ota_gain_spread | 1/A changing by at most 5e-5 over Vod = ±0.3 V | share 0.05 | gain_curve.py |
| clock split | φA 2 to 67 ns, φB 72 to 97 ns, strobe 73 to 75 ns, late φB from 78 ns | the OTA's settling, doc/ota.md | sugarcells/integrator.py |
| ota_settling | ≤ 1e-2 at the end of φA, the two largest steps, every corner | τ = 13.0 ns, linear part taken by the estimator | columns.py |
| ota_settling_residual | ≤ 0.05 of the limit: the affine fit's residual, t1 + t0 and φT's input gain against the terms | the gain curve's share | settling.py |
| OTA gm | ≥ 0.376 mS a side at every corner | τ with a 507 fF load | columns.py |
| ota_offset | the OTA's own part of u(0) within ±0.0015 units at 3σ at x = 3/2 (30 µV at the OTA) | share 0.082, x(0) = (1 + 26/3) Vos/Vr | errors.py |
| array_input_mismatch | x(0) − x at x = 0, 3/2 and 3 within ±5.12e-3 units at 3σ over 30 samples | the mismatch share's 3σ with a 30-sample allowance and the sample's error line | design.py input_error_line |
| comparator | offset storage, comparator_offset ≤ 0.3 mV at 3σ (0.0015 units) | a plain latch takes 0.54 to 2.27 of the limit | errors.py |
| kickback | ≤ 50 µV left on the output when Ck samples | share 0.082 | errors.py |
| charge injection | ≤ 100 aC a transfer after the halves cancel | share 0.067 | errors.py |
| the sample's error line | the extracted array's line, \|error\| ≤ 8.2e-4 units at x = 3 | share 0.068 | sample_step.py |
| map_edges | fitted two-cycle outside the image of x = 3 by 0.00559 units and of x = 0 by 0.00519 at every corner | the 3σ edge margins | design.py edge_margin_spread |
| map_beta | B from 1.6332 to 1.6642, term_high from 0.9781 to 1.0011, term_low from −1.0003 to −0.9788 | the window, with 1 % of settling at its low end and the terms' 3σ mismatch (0.0025 and 0.0017) | columns.py |
| switches | the widths of the switch table | on-resistance at ss_cold | columns.py |
| active current | ≤ 108 µA by the allowances, 132 µA with the OTA as measured at ff_hot | 150 µA row | columns.py |
| leakage | ≤ 170 nA, no lvt pfet with VDD across in power-down | 1 µA row, finding T5 | columns.py |
| convert bench | every input at all three thresholds, conversions run to 20 bits, 3 inputs a run at least, opening with both full-swing inputs | the estimator and wake | cases.py |

The map_beta window takes its low end from 60 dB with 1 % of settling, B = 0.99 × 1.6497, which scales both terms by the same 0.99.
