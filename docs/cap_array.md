# Capacitor array

cap_array holds every capacitor of the damped integrator as cap_mim_m3_1 units of one size. With Ci = 3 units, eq. (16) of "Circuit Implementation of an A/D Converter Based on the Negative β-Map with a Discrete-Time Integrator" gives the counts below, so β = Ck/Ci - 1 = 5/3 follows from unit counts alone.

| group | units | role | top plate | bottom plate |
|---|---|---|---|---|
| ci | 3 | integrating capacitor | CI_TOP | CI_BOT |
| ck | 8 | damping term, β + 1 = 8/3 | CK_TOP | CK_BOT |
| cf0 | 6 | reference term switched by the bit, s(β - 1) = 2 | CF0_TOP | CF0_BOT |
| cf1 | 9 | reference term, s = 3 | CF1_TOP | CF1_BOT |
| cs | 3 | input sample | CS_TOP | CS_BOT |
| dummies | 34 | ring of 28 and 6 inner sites, both plates on VSS | VSS | VSS |

The top plate is capm with its via3 array up to met4, the bottom plate is met3. Unit size, counts and placement live in cells/cap_array.toml, which both the layout generator and the Hdl21 netlist read.

## Unit size

The kit's model gives each unit C = CA (w + DW)(l + DW) with CA = 2.0 fF/µm² and DW = 0.15 µm at the nominal corner, and a relative mismatch of σu = 4.7e-3 / sqrt((w + DW)(l + DW)) per unit (sw_mm_cmim, with w and l in µm). Units are independent, so a group of n units has σ/C = σu / sqrt(n), and

    σβ = (β + 1) σu sqrt(1/3 + 1/8) = 1.805 σu

The beta_mismatch row asks for the mean and 3σ inside 5/3 ± 1 %, which is σβ ≤ 0.0167 / 3 = 0.00556 with the mean at 5/3. Holding it with a factor of two in σ means σβ ≤ 0.00278, so σu ≤ 0.154 % and w + DW ≥ 3.05 µm for a square unit. A 2.9 µm unit would therefore do for the row alone.

We draw 6 µm × 6 µm instead. That gives C = 75.6 fF, σu = 0.076 % and σβ = 0.00138 (3σ = 0.0041, a factor of 4 in σ inside the row). The extra margin is there because decoding with β = 5/3 already errs by the whole decode limit at a β error near 0.25 % (finding R9 of the design review), and 3σ = 0.0041 is that 0.25 %. The error budget of the next step sets the unit together with gm, settling and current, and may change it. The unit is a parameter of cells/cap_array.toml and the build refuses sides below the kit's 2 µm.

## Placement

The 29 units sit in a 5 × 7 grid with six inner dummies, inside a ring of dummies (9 × 7 sites in all). Taking the centre site as (0, 0), every group's centroid is exactly the centre:

- Cf1 holds the centre and four pairs of sites that are point reflections of each other.
- Ck, Cf0 and the inner dummies hold four, three and three such pairs.
- Ci holds (1, 1), (1, -1) and (-2, 0), and Cs the reflection of that set, so an odd group has its centroid at the centre without the centre site.

```
-   ck  cf0 cf1 cf0 ck  -
cf1 cf0 cs  ck  ci  cf1 ck
-   ci  cf1 cf1 cf1 cs  -
ck  cf1 cs  ck  ci  cf0 cf1
-   ck  cf0 cf1 cf0 ck  -
```

A linear gradient therefore changes no ratio. The check that reads the centroids back from the GDS by connectivity comes with the centroid_cut fault in step 3 of the plan.

## Routing

Every site has a routing channel on its right, so all units see the same surroundings. The channel carries one met2 track per bottom-plate net and one met4 track per top-plate net, each set with a VSS track at both ends. A bottom plate reaches its track through a met3 finger, via2 and a met1 stub under the other bottom tracks. A top plate reaches its track through a met4 tab, via3 and a met3 stub that crosses all bottom tracks and passes under the other top tracks. The top tracks end in met3 buses above the array and the bottom tracks in met1 buses below it, and a met2 strap on the left joins the two VSS buses. Pins are on the buses (met3 for top plates and VSS, met1 for bottom plates).

The parasitic capacitance between a group's own two nets must grow with its unit count, or the ratios move. Each top stub crosses every bottom track once, which gives exactly that. In the first routing the VSS tracks were missing and the first bottom track sat right under each unit's met4 tab, so every unit coupled its top plate to CI_BOT, and each group's top track also saw its own bottom track across the channel. Extraction showed about 0.5 fF on Ci that did not scale with the count and beta came out at 1.6606 at tt. Moving the group of the first track moved the excess with it. With VSS tracks at both ends of each set, each group adds 3.44 fF of wiring per unit (from 3.441 to 3.447 fF across the five groups) and beta is 1.66656.

Magic's full rules check capm.11 with capm.2b as 1.34 µm from capm to any met3 that does not belong to its bottom plate. That value, not the 0.5 µm of capm.11 alone, sets the channel width and the row gap. The array is 11045 µm² (cap_array.area_um2), of which the capm is about a fifth. A denser channel is left for the gallery step.

## Results

From `make signoff` (signoff run signoff/negbeta_adc.toml) on the extracted array. The bench benches/cap_weights.sp drives each group's top plate in turn and reads the current into its bottom plate, so couplings between groups do not enter.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Ci (fF) | 237.27 | 271.24 | 206.11 |
| Ck (fF) | 632.69 | 723.29 | 549.61 |
| beta | 1.66656 | 1.66657 | 1.66654 |
| Cf0/Ci | 1.99993 | 1.99994 | 1.99992 |
| Cf1/Ci | 3.00004 | 3.00004 | 3.00005 |
| Cs/Ci | 1.00003 | 1.00003 | 1.00004 |

Over 30 mismatch samples at tt, beta has a mean of 1.66631 and σ = 0.00107, so mean ± 3σ runs from 1.6631 to 1.6695 against the row's 1.65 to 1.6833. The model predicts σ = 0.00132 for the extracted array (1.805 σu with the 4.5 % of wiring that has no mismatch), and 30 samples estimate σ only to about ±13 %.

By hand, Ci = 3 × 2.0 × 6.15² = 226.9 fF and Ck = 605.2 fF. The extracted values are 4.5 % higher because of the wiring, and `make check-figures` compares the printed Ci and Ck with this calculation on every `make test`.

The planted fault ck_extra_unit (tests/faults/ck_extra_unit.patch) turns an inner dummy into a ninth Ck unit. signoff catches it with the beta row at 1.99992.
