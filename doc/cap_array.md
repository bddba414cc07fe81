# Capacitor array

cap_array holds every capacitor of the fully differential damped integrator as cap_mim_m3_1 units of one size. The integrator has two halves, P and N, and each half has its own Ci, Ck, Cf0, Cf1 and Cs. With Ci = 3 units, eq. (16) of "Circuit Implementation of an A/D Converter Based on the Negative β-Map with a Discrete-Time Integrator" gives the counts below, so β = Ck/Ci - 1 = 5/3 follows from unit counts alone in each half. Both halves sit in one array of 58 units with a common centroid, so a linear gradient across the die moves neither the ratios of a half nor one half against the other.

| group | units in each half | role | top plates | bottom plates |
|---|---|---|---|---|
| ci | 3 | integrating capacitor | CI_P_TOP, CI_N_TOP | CI_P_BOT, CI_N_BOT |
| ck | 8 | damping term, β + 1 = 8/3 | CK_P_TOP, CK_N_TOP | CK_P_BOT, CK_N_BOT |
| cf0 | 6 | reference charge switched by the bit, s(β - 1) = 2 | CF0_P_TOP, CF0_N_TOP | CF0_P_BOT, CF0_N_BOT |
| cf1 | 9 | fixed reference charge, s = 3 | CF1_P_TOP, CF1_N_TOP | CF1_P_BOT, CF1_N_BOT |
| cs | 3 | input sample | CS_P_TOP, CS_N_TOP | CS_P_BOT, CS_N_BOT |
| dummies | 41 | ring of 36 and 5 inner sites, both plates on VSS | VSS | VSS |

The top plate is capm with its via3 array up to met4, the bottom plate is met3. The cell has 21 ports, the two plates of each of the ten half-groups in the order of the table (ci_p, ci_n, ck_p, ck_n and so on) and then VSS.

Unit size, counts and placement live in cells/cap_array.toml, which both the layout generator and the Hdl21 netlist read through `load_mim_array`. The file declares the halves with `halves = ["p", "n"]`, [groups] gives the units of one half, and each site of the placement names its group and half (ck_p). The loader expands every group into one group per half, so the generators see ten groups and need no other change for the halves. It refuses a file in which a site names an unknown group or half or no half at all, `halves` is not a list of distinct lower-case names, or a half holds a different count of some group than [groups] gives. Files without `halves`, such as the gallery's, read as before.

## Unit size

The kit's model gives each unit C = CA (w + DW)(l + DW) with CA = 2.0 fF/µm² and DW = 0.15 µm at the nominal corner, and a relative mismatch of σu = 4.7e-3 / sqrt((w + DW)(l + DW)) per unit (sw_mm_cmim, with w and l in µm). Units are independent, so a group of n units has σ/C = σu / sqrt(n), and in each half

    σβ = (β + 1) σu sqrt(1/3 + 1/8) = 1.805 σu

The beta_mismatch row asks for the mean and 3σ inside 5/3 ± 1 %, which is σβ ≤ 0.0167 / 3 = 0.00556 with the mean at 5/3. Holding it with a factor of two in σ means σβ ≤ 0.00278, so σu ≤ 0.154 % and w + DW ≥ 3.05 µm for a square unit. A 2.9 µm unit would therefore do for the row alone.

The kit holds two mismatch models for cap_mim_m3_1, and they differ by a factor of six. The combined continuous model set (libs.tech/combined/continuous/models_capacitors.spice) takes σu = sw_mm_cmim / sqrt((w + DW)(l + DW)) with sw_mm_cmim = 4.7e-3 from measured capacitor data, 0.058 % at 8 µm. The older ngspice model files (libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice, reached through libs.tech/ngspice) take 2.8 % / sqrt(w l) on the area and perimeter capacitance, 0.34 % at 8 µm. signoff's headers include the combined continuous set (the header.spice of every bench run lists it), so every mismatch figure in this document, in the error budget and in signoff's rows uses the 4.7e-3 figure. Under the older figure the same σu would need a unit of about 48.6 µm a side, 35 times the area, and by the design review's model run the array's mismatch alone would take 1.64 times the decode limit at 8 µm (finding V1). A bench that includes the older files must therefore not be compared with these rows.

The first, single-ended array used 6 µm units (C = 75.6 fF, σu = 0.076 %, σβ = 0.00138). Decoding with β = 5/3 errs by the whole decode limit at a β error of ±0.21 % (from `studies/review2/run_all.py`), which is a tighter target than the row, and 6 µm did not meet it. The error budget (doc/studies/error_budget.md) therefore takes β from the estimator and chooses 8 µm, where capacitor mismatch uses 0.20 of the decode limit. An 8 µm × 8 µm unit gives C = 132.8 fF, σu = 0.058 % and σβ = 0.00104 in each half. The unit is a parameter of cells/cap_array.toml and the build refuses sides below the kit's 2 µm.

## Placement

The 58 units sit in a grid of 7 columns and 9 rows with five inner dummies, inside a ring of dummies (9 × 11 sites in all). P and N units are interleaved over the whole grid. Taking the centre site as (0, 0), with x to the right and y upwards, the centroid of every group of each half is exactly the centre:

- Cf1_P holds the centre and four pairs of sites that are point reflections of each other.
- Ck_P and Ck_N hold four such pairs each, Cf0_P and Cf0_N three pairs each, and Cf1_N three pairs.
- Ci_P holds (1, 1), (1, -1) and (-2, 0), whose coordinates sum to zero, and Ci_N holds the point reflection of that set. Cs_P and Cs_N do the same with (2, 2), (1, -3) and (-3, 1).
- Cf1_N holds the triple (3, 3), (-1, -4) and (-2, 1) besides its pairs. The reflected triple is left as dummies, together with the pair of inner corners (-3, 4) and (3, -4).

An odd group can't be made of pairs alone, and with one centre site only Cf1_P can use it. The triples solve this for the other odd groups. A set of three sites whose coordinates add up to zero has its centroid at the centre without the centre site, and for Ci and Cs the reflected triple serves the other half.

```
-     cf1_n cf0_p ck_n  -     cf0_n cf1_p
cf1_p ck_p  cs_n  ck_p  cf0_p cf1_n cf1_n
cf0_n ck_p  cf1_n cf0_p cf0_n cs_p  cf1_p
cs_p  cf1_n ci_n  ck_n  ci_p  cf1_p ck_n
ck_n  ci_p  ck_p  cf1_p ck_p  ci_n  ck_n
ck_n  cf1_p ci_n  ck_n  ci_p  -     cs_n
cf1_p cs_n  cf0_n cf0_p cf1_n ck_p  cf0_n
-     cf1_n cf0_p ck_p  cs_p  ck_p  cf1_p
cf1_p cf0_n cf1_n ck_n  cf0_p cf1_n -
```

The sums are exact only on a uniform grid, so every column has the same pitch (see Routing). A linear gradient then changes no ratio inside a half and no ratio between the halves. `make check-centroid` reads the centroids back from build/gds/cap_array.gds by KLayout connectivity and judges each half-group against Ci of its own half. It reports all ten half-groups within 0.01 nm of the centre, and every ratio error under a gradient of 1 % per 100 µm prints as zero.

The planted fault centroid_cut (tests/faults/centroid_cut.patch) swaps Cs_N and Ck_P in the second row, the smallest break of symmetry, and check-centroid fails with Cs_N 8950 nm and Ck_P 3356 nm from the centre. The planted fault ck_extra_unit (tests/faults/ck_extra_unit.patch) plants a loader bug that turns the first inner dummy, at (-3, 4), into a ninth Ck_P unit in both views. LVS still matches, and check-centroid finds ck_p 9915 nm from the centre.

## Routing

Every site has a routing channel on its right. A channel carries one met2 track for the bottom plate and one met4 track for the top plate of each half-group that has a unit in its column, and every group track runs between two VSS tracks. A bottom plate reaches its track through a met3 finger, via2 and a met1 stub under the other bottom tracks. A top plate reaches its track through a met4 tab, via3 and a met3 stub that crosses all bottom tracks of the channel and passes under the top tracks before its own. The top tracks end in met3 buses above the array and the bottom tracks in met1 buses below it, the buses alternate with VSS buses in the same way, and a met2 strap on the left joins every VSS bus. A group's bottom track runs from its bus to 1 µm past the top stub of its highest unit in that column, and its top track from its bus to its lowest unit. Pins are at the right ends of the buses (met3 for top plates and VSS, met1 for bottom plates).

The parasitic capacitance between a group's own two nets must grow with its unit count, or the ratios move. Each top stub crosses its own bottom track once, between two VSS tracks, which gives exactly that. A first version ended the bottom track at the highest unit of the column, whose stub then missed its own track, and the extracted ratios carried small systematic errors (3 Cs/Cf1 came out 0.99981 and (Cf0 + Cf1)/Cf1 − β −0.00043 at tt). With the overhang they are 0.999996 and −0.00014 (doc/gallery.md shows the same on the gallery). The shields also keep the top plates of two groups apart. On the single-ended array they cut the largest coupling between two groups from 60 fF (CF0_TOP to CF1_TOP) to 3.3 fF. Coupling between top plates is the worst kind of parasitic for the integrator, because charge that one branch moves reaches the summing node through another branch.

The seven inner columns hold four to six of the ten half-groups each, and the ring columns hold none:

| column from the left | half-groups | tracks of each kind |
|---|---|---|
| ring | none | 1 (VSS) |
| 1 | ck_n, cf0_n, cf1_p, cs_p | 9 |
| 2 | ci_p, ck_p, cf0_n, cf1_p, cf1_n, cs_n | 13 |
| 3 | ci_n, ck_p, cf0_p, cf0_n, cf1_n, cs_n | 13 |
| 4 | ck_p, ck_n, cf0_p, cf1_p | 9 |
| 5 | ci_p, ck_p, cf0_p, cf0_n, cf1_n, cs_p | 13 |
| 6 | ci_n, ck_p, cf0_n, cf1_p, cf1_n, cs_p | 13 |
| 7 | ck_n, cf0_n, cf1_p, cf1_n, cs_n | 11 |

Inside a channel the groups keep the order of the file with VSS between them. The column pitch comes from the fullest channel (13 tracks), because a narrower column would move its units off the uniform grid that the triples need. The spare width of the other channels stays empty. Only the channel of the right-hand ring column, which has no unit to its right, is cut down to its VSS tracks.

A first build gave every channel a track for all eleven nets. Drawing only the column's own nets changes no crossing of a top stub with its own bottom track and none of the shields, and the extraction shows the same wiring between each group's own plates:

| channels | column pitch | size | area | own wiring per unit | all wiring | largest coupling between two groups |
|---|---|---|---|---|---|---|
| 21 tracks of each kind in every column | 36.61 µm | 330.29 µm × 137.38 µm | 45375 µm² | 5.805 to 5.852 fF | 3633 fF | 3.44 fF (CF0_N_TOP to CF1_P_TOP) |
| the column's own nets | 26.85 µm | 227.81 µm × 137.38 µm | 31297 µm² | 5.800 to 5.850 fF | 2954 fF | 3.43 fF (CF0_N_TOP to CF1_P_TOP) |

The figures come from `signoff run signoff/negbeta_adc.toml --only drc,lvs,pex` on both layouts, before the bottom tracks ran past their highest unit. Both were clean in DRC and LVS, and the area is cap_array.area_um2. The own wiring of every half-group moved by less than 0.01 fF per unit. The overhang adds 38 fF of wiring (2992.6 fF in all) and no area, and it brings beta of the two halves together (1.66677 and 1.66681 at tt, against 1.66685 and 1.66719 before).

Magic's full rules check capm.11 with capm.2b as 1.34 µm from capm to any met3 that does not belong to its bottom plate. That value, not the 0.5 µm of capm.11 alone, sets the channel width and the row gap. The rows are 9.6 µm apart, and the 20 buses on each side take 16 µm. Of the 31297 µm², capm covers 6336 µm² (a fifth), of which the 58 units take 3712 µm².

## Results

The rows of the array were last run on the working tree on 239408c with the centred mapping, which was committed as d70447c. cap_weights ran with signoff sim at the three corners and over 30 mismatch samples at tt:

    signoff sim signoff/negbeta_adc.toml cap_weights --samples 0 -j 2 --out build/edges/corners
    signoff sim signoff/negbeta_adc.toml cap_weights --samples 30 --corner tt -j 2 --out build/edges/samples

The array_map figures come from `make` on the same tree (build/signoff/negbeta_adc/spec/array_map), and the 300 samples from `make mc SAMPLES=300` on the same tree ([mc_report.md](mc_report.md)). The capacitances, strays and couplings below were first taken from `signoff run signoff/negbeta_adc.toml` on the working tree after 6579cd1, and the runs on 239408c printed the same values from the same extracted netlist.

benches/cap_weights.sp drives each of the 20 plate nets alone by 1 V AC at 1 MHz with every other net at AC ground, so one AC point per net gives the whole capacitance matrix. It prints each group's plate-to-plate capacitance, each plate's stray (all capacitance on its net except that to its own partner plate) and the largest couplings between nets of different groups. Ratios add both halves where the differential integrator adds them:

| figure | definition | nominal |
|---|---|---|
| beta | (Ck_P + Ck_N)/(Ci_P + Ci_N) − 1, what the locked rows judge | 5/3 |
| beta_p, beta_n | Ck/Ci − 1 of one half | 5/3 |
| cf0_ratio_p, cf1_ratio_p, cs_ratio_p (and _n) | Cf0, Cf1 and Cs of one half over its own Ci | 2, 3, 1 |
| edge_top | the edge two-cycle's top less the image of x = 3 | 0 |
| edge_bottom | the image of x = 0 less the edge two-cycle's bottom | 0 |
| edge_gain | 2 Cs_P/((Cf1_P + Cf1_N) − (Cf0_P + Cf0_N)), the input's gain against the reference terms | 1 |
| coupling_max_ff, coupling_pn_max_ff | largest capacitance between nets of different groups or halves, and between a net of P and one of N | |

The edge figures follow the centred map u(n+1) = high b(n) + low (1 − b(n)) − B u(n), with every group summed over both halves and taken against ci = Ci_P + Ci_N. Then B = beta, low = (Cf0 − Cf1)/ci (nominally −1) and high = (2 Cf0 − Cf1)/ci (nominally +1). Only Cs of P moves on φT, so the sample is u(0) = cs (x − 1/2) + low with cs = 2 Cs_P/ci. The edge two-cycle lies at (B high − low)/(B² − 1) and (B low − high)/(B² − 1), which at B = 5/3 are exactly the images of x = 3 and x = 0 (u = ±3/2). Both figures are positive while the two-cycle lies outside the images. Where one is negative, inputs near that end of the domain give the bits 1010... and can't be decoded. The figures leave out the common-mode step that Cs of P puts on the summing nodes, which reaches u(0) when the halves hold different totals. array_map measures it on the extracted array as the sample's error line, and the error budget holds that line apart. The model's edge_margins (studies/budget/design.py) holds both, and tests/test_cap_weights.py checks on a made-up array that it agrees with the deck to 3e-5 once that term is taken out.

### Rows

| row | limits | tt | ss_cold | ff_hot | 30 samples, mean ± 3σ |
|---|---|---|---|---|---|
| beta | 1.65 to 1.6833 | 1.66679 | 1.66677 | 1.66681 | |
| beta_mismatch | 1.65 to 1.6833 | | | | 1.66459 to 1.66880 |
| edge_gain_mismatch | 0.9973952 to 1.0026048 | (0.999954) | (0.999959) | (0.999947) | 0.99806 to 1.00181 |
| edge_top_mismatch | −0.00559 to 0.00559 | (−0.000270) | (−0.000238) | (−0.000309) | −0.00535 to 0.00540 |
| edge_bottom_mismatch | −0.00519 to 0.00519 | (−0.000319) | (−0.000281) | (−0.000364) | −0.00483 to 0.00467 |
| array_map_offset | −0.00082 to 0.00082 | −0.000107 | −0.000102 | −0.000111 | |
| array_map_stray_beta | at most 2.2e-4 | 4.9e-7 | 3.9e-7 | 5.7e-7 | |
| array_map_stray_terms | at most 1.7e-4 | 4.4e-7 | 2.2e-7 | 5.3e-7 | |
| array_input_mismatch, at x = 0, 3/2 and 3 | −0.00512 to 0.00512 | | | | −0.00131 to 0.00226, −0.00205 to 0.00169, −0.00418 to 0.00250 |

Every row is met on signoff's 30 samples. Figures in brackets are printed but judged only over samples. The nominal edges lie 2.4e-4 to 3.6e-4 inside the images, mostly because the wiring puts beta 1.2e-4 above 5/3 and the two-cycle moves by 2.25 times that.

Over 300 samples beta runs from 1.66467 to 1.66886 (σ 6.97e-4, against 7.05e-4 from the kit's model), edge_gain from 0.99811 to 1.00180 and edge_bottom from −0.00515 to 0.00464, all inside their rows. edge_top runs from −0.005603 to 0.005189 and misses its row by 1.3e-5. Its σ of 1.80e-3 is close to the kit's model for this figure (1.87e-3), and the mean of −2.1e-4 carries the nominal offset. The edge rows take the model's 3σ as their limits, with no allowance for that offset or for the spread of a σ estimated from 30 samples (about 13 %). A set of 30 samples from this array therefore lands on either side of either edge row about equally often, and the pass on signoff's seeds is no margin.

edge_gain_mismatch holds the input's gain to the kit's model. Cs_P is 3 units and Cf1 − Cf0 of both halves is 6 units, the difference of 30 independent units, so σ = σu sqrt(1/3 + 30/36) = 6.23e-4 with σu = 4.7e-3/8.15, and the limits are 1 ± 3σ (1 + 3/sqrt(58)), where the factor allows for a σ estimated from 30 samples. The edge rows take the error budget's 3σ edge margins for 8 µm units, 0.00559 at the top and 0.00519 at the bottom, which set the top of its gain window at 76.7 dB ([error_budget.md](studies/error_budget.md)). Before the centred mapping the rows held 3 (Cs_P + Cs_N)/(Cf1_P + Cf1_N) and (Cf0 + Cf1)/Cf1 − β, which guard the wrong combinations of the centred map (finding U6). The array before the overhang of the bottom tracks missed both of those (edge_gain 0.998857 against 0.998863, edge_top −0.002434 against −0.0022).

array_input_mismatch holds the array's input gain and offset over mismatch (finding V3). Cs sits on the P half only, so on φT the input's charge is scaled by Ci_P alone while the reference terms are scaled by both halves, and Ci_P against Ci_N moves x(0) besides Cs against Cf0 and Cf1, which edge_gain_mismatch does not see. `benches/array_map.py --sample-only` runs the same deck as array_map as far as the end of φT, once for each x = 0, 3/2 and 3 (`at = {x = [0, 1.5, 3]}`) and each of signoff's 30 samples at tt, and prints x(0) − x. Its line, ±5.12e-3 units, is the error budget's (doc/studies/error_budget.md, "The array's input gain and offset"). The figures above come from `make` on the working tree committed as 403f945. σ is 5.95e-4, 6.24e-4 and 1.11e-3 at the three inputs against 6.5e-4, 6.2e-4 and 1.03e-3 from the kit's model, and the means, +4.7e-4, −1.8e-4 and −8.4e-4, are the sample's error line of the nominal array. With the summing nodes' common mode free, Ci_P against Ci_N counts for little at x = 3/2 (Ci_P 0.35 % high and Ci_N 0.35 % low move x(0) there by −3.6e-4 on the model) and fully at the ends (Ci_P 1 % high alone moves x = 0 by 7.7e-3).

`make check-figures` runs `python -m sugarcells.checks.input_mismatch build/signoff/negbeta_adc/spec --samples 30`. For every sample it takes array_input's error less array_map's nominal error at tt at each x, and the model's x(0) error on the group weights that cap_weights printed for the same sample (both halves, Ci included) less the same on the nominal weights. Both benches use the sample's seed and draw the array's units first and in the same order, so they see the same units (all 99 units printed equal in a cap_weights deck and an array_input deck with the header of sample 1). The two differ by 4.1e-5 at most (sample 21, x = 3) against a tolerance of 1e-4, most of it because the model leaves out the summing nodes' strays. A model result doubled fails at sample 1. Swapped halves fail at 28 of the 30 samples, because at samples 1 and 24 Cs_P and Cs_N happen to match closely, which is why the check reads all 30.

### Capacitances and strays at tt

| group | P (fF) | N (fF) | P top stray | P bottom stray | N top stray | N bottom stray |
|---|---|---|---|---|---|---|
| Ci | 416.14 | 416.14 | 82.1 | 75.0 | 82.8 | 75.1 |
| Ck | 1109.74 | 1109.75 | 141.2 | 135.5 | 116.5 | 111.2 |
| Cf0 | 832.26 | 832.24 | 124.9 | 117.6 | 146.8 | 141.2 |
| Cf1 | 1248.39 | 1248.41 | 158.7 | 153.4 | 171.5 | 164.0 |
| Cs | 416.13 | 416.13 | 98.6 | 91.5 | 87.2 | 84.8 |

From the unit count and the kit's capacitance per area, Ci of a half is 3 × 2.0 × 8.15² = 398.5 fF, and the extracted value is 4.4 % higher because of the wiring. `make check-figures` compares Ci and Ck of both halves with that calculation, and every printed capacitance, stray and coupling with a sum over the extracted netlist (within 0.0005 %). Extraction gives one wiring for every corner, so the strays are the same at all three.

### Couplings

The largest coupling between two nets of different groups is 3.43 fF, between CF0_N_TOP and CF1_P_TOP, and it is also the largest between the halves. We judge each coupling between the halves by the voltage-mapping table: it is harmless when the table drives both nets alike in both phases. The 25 couplings between two top plates are (27.5 fF in all), because both top plates sit on the summing nodes, at one level, on φA and on VSUM on φB. The 25 between two bottom plates (28.1 fF) join nets that are driven in both phases, so their charge passes between drivers and loads the references and the OTA outputs without reaching a summing node. The 43 between a top plate and a bottom plate of the other half (7.7 fF, the largest 0.49 fF between CK_N_TOP and CF1_P_BOT) move charge into a summing node on every φA, and so do those between a bottom plate and another group's top plate in one half. A hand sum over the extracted netlist with ideal switches gives an effective Ck_N 0.85 fF short, which lowers the differential β by about 1e-3. The bench below measures it.

### The array in an ideal integrator

benches/array_map.py wires the extracted array as the voltage-mapping table says, with ideal switches and an ideal differential amplifier of gain 1e6 that holds its output common mode at VCM, at Vr = 0.2 V, VCM = 0.9 V and summing nodes at 0.5 V. It runs a sampling clock and 13 bit clocks at θ = 1.5 for the inputs 0, 0.4, 1.5, 1.8 and 3, fits u(n+1) = high b(n) + low (1 − b(n)) − B u(n) to u = Vod/Vr at the end of every φA, and repeats the run with 10 fF from every plate net to VSS. The ideal elements are in this bench only. The input 1.5 lies on the threshold, so the array's own error decides its first bit, and its bits are not counted against the ideal map.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| fitted B (beta_eff) | 1.6661874 | 1.6662426 | 1.6661212 |
| fitted term_high (b = 1) | 0.9987889 | 0.9989318 | 0.9986175 |
| fitted term_low (b = 0) | −1.0000572 | −1.0000493 | −1.0000664 |
| rms residual of the fit (domain units) | 8.2e-5 | 7.3e-5 | 9.2e-5 |
| error of x(0) at x = 0 and x = 3 | +4.11e-4, −7.49e-4 | +3.68e-4, −6.84e-4 | +4.60e-4, −8.19e-4 |
| mean error of x(0) over the five inputs (sample_offset) | −1.073e-4 | −1.019e-4 | −1.112e-4 |
| fitted two-cycle outside the images of x = 3 and x = 0 | 7.2e-4, 8.6e-4 | 6.6e-4, 7.7e-4 | 7.9e-4, 9.7e-4 |
| change of B with 10 fF on every plate (stray_beta_shift) | 4.94e-7 | 3.94e-7 | 5.69e-7 |
| change of a term with 10 fF on every plate (stray_term_shift) | 4.40e-7 | 2.19e-7 | 5.31e-7 |
| bits that differ from the model on the fitted map | 0 | 0 | 0 |
| bits that differ from the ideal map | 0 | 0 | 0 |

With the gain of 1e6, B should be 1.66677 if the integrator used exactly the ratios of cap_weights (g (β − 1/A) with g = 1 − 9.7e-6 and beta 1.66679). The fitted B is 5.9e-4 lower at tt, which is the effect of the couplings between a top plate and a bottom plate that the hand sum predicted. term_high comes out 1.0e-3 to 1.3e-3 below 2 Cf0/Ci − Cf1/Ci of the weights and term_low within 2.5e-5 of Cf0/Ci − Cf1/Ci, so Cf0 and Cf1 each deliver about that much less charge than their weights. A run of the bench on a copy of the extracted netlist without the couplings between groups gave B = 1.667051 and terms within 3e-4 of 3 and 2 (before the overhang and the centred mapping, with beta 1.66702). The fitted two-cycle lies 6.6e-4 to 9.7e-4 outside the measured images of both domain ends, where cap_weights' figures put it 2.4e-4 to 3.6e-4 inside. At the top nearly all of that comes from the sample's error line (x(0) 7.5e-4 low at x = 3 at tt), and at the bottom about half. map_fit and map_edges on the real integrator must hold these terms and edges inside the budget (step 8). The strays move nothing, as the differential integrator was chosen for: 10 fF on a single-ended Ck would move B by 0.04 (finding S1).

The error of x(0) lies on a straight line in x to within 5e-8 (+4.11e-4 − 3.86e-4 x at tt), and the error budget holds it as the sample's error line. Cs of P is the one capacitor without a partner that moves the other way, so φT steps the summing nodes' common mode, and the small differences between the halves turn that step into a differential error (finding U2). The sample_offset row takes its mean over the five inputs.

A first version of the bench, and of the reference model, shorted Ci's plates in the sampling clock as the plan wrote. Ci then left the clock with no charge while its plates must sit at the summing node and VCM, so the summing nodes took a common-mode step of Ci (VCM − VSUM) over all they hold on the first transfer, and the small differences between the halves turned it into an offset of 0.0026 to 0.0034 domain units (0.22 to 0.29 of the decode limit, uncentred mapping). Holding Ci's output plate at VCM and its summing plate at VSUM in the sampling clock leaves it the charge it has at u = 0 and removes the step. The switches of step 8 must reset Ci that way.

### Faults

The planted fault ck_extra_unit gives Ck of half P a ninth unit, and signoff catches it with the beta row at 1.83346 (ff_hot), against (9 + 8)/6 − 1 = 1.8333 by the count. centroid_cut makes `make check-centroid` exit with 2 and print "check-centroid: fail".
