Design review status
====================

The architecture was read four times for ways in which the converter or its
checks could fail. The first reading raised R1 to R12 and a minor finding, the
second S1 to S6, the reading of the second revision T1 to T5 and two
unnumbered findings, the reading of the third revision U1 to U7, and the runs of the centred mapping and one review of their fixes U8, U9 and V1 to V5. This table gives, for each finding, the failing case, its
severity, the fix that the design now carries (or why there is none), the test
or run that covers it today, and the step of the order of work that will cover
it where nothing does yet.

Figures quoted for U1 to U7 come from the runs that doc/ota.md,
doc/cap_array.md and doc/studies/error_budget.md name, all on the tree
committed as d70447c, and those for U8, U9 and V1 to V5 from `make` on the
working tree committed as 403f945. The severities of the T, U and V findings
are the reviewer's. The others are ours,
graded by what the failing case does:

- high: a built part would miss a binding row of the specification, or cannot
  work at all
- medium: a check or row passes a part that fails, or the failure shows only in
  one corner, mode or fault
- low: the way of working, or a numerical detail of a test

Four fixes became the second revision of the architecture itself: the fully
differential integrator (S1), offset storage in the OTA (S2, T4), one feedback
factor for every transfer with the radix-only decoder (S3, T3), and START
captured on a rising CLK edge (S4). The table says so where it applies. The
third revision centred the integrator's state on the middle of the domain,
Vod = Vr (x - 3/2), with new reference levels for the same capacitors (U1),
and its model, benches, budget and case lists follow it.

The six cases of the second review were run on the map model before the second
revision, and `second_review_cases.md <second_review_cases.md>`_ gives those
runs in full. We keep studies/review2 as the record of that review: it runs the
single-ended, uncentred map of the first plan with the model's uncentred
decoder (``decode_uncentred``), and it is not ported to the centred mapping. A case that holds and whose fix is not built yet stays in
signoff/pending as a ``miss:review2_*`` row.

Steps of the order of work
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - step
     - what it builds
   * - 1
     - foundation and the single-ended capacitor array through sign-off (done)
   * - 2
     - reference model with the voltage mapping, bit_length study, error budget and β estimator
   * - 3
     - ``make check-centroid`` with centroid_cut, and the array gallery
   * - 4
     - the differential capacitor array at the budget's unit size, beta rows and ck_extra_unit
   * - 5
     - mos, diff pair, current mirror and guard rings with their gallery, ``make check-rings`` and guard_ring_deleted
   * - 6
     - OTA schematic with common-mode feedback and offset storage, benches ota_dc, ota_settling and ota_offset
   * - 7
     - OTA layout through sign-off, with ota_tail_half_width
   * - 8
     - transmission gate, integrator switches, mux4, and the integrator with map_fit on its schematic
   * - 9
     - comparator with comparator_offset, the clocks and power-down
   * - 10
     - the converter laid out whole, clean in DRC and LVS
   * - 11
     - convert, wake, powerdown and map_fit on the extracted converter, with the case list and miss rows
   * - 12
     - crossings, datasheet and the first release

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 30 8

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - state
   * - R1
     - Ck is switched onto the output on the strobe edge and pulls it toward
       VCM while the latch decides. A 70 % pull makes θ = 1.2 act like 0.5.
     - high
     - Strobe on early φB, Ck and Cf0's reference on late φB, with the gap
       covering the latch decision at ss_cold.
     - Nothing yet. Step 9 (clocks bench, early-to-late delay against the
       latch decision at ss_cold), step 11 (convert at θ = 1.2 and 1.8 at
       every corner).
     - open
   * - R2
     - Eq. (16) read with V_i1 = 1 V puts 1.2 V too much on x(n+1) and rails
       the OTA on the first bit.
     - high
     - The voltage-mapping table of the differential integrator (left plates
       at VCM on φA, Cf0 and Cf1 sampling VREFP or VREFN per half). This table
       is part of the second revision.
     - ``sugarcells.model`` holds the mapping. In tests/test_model.py,
       ``test_left_plates_follow_the_table`` checks every left plate of both
       halves in both phases of the centred table,
       ``test_volts_and_units_agree`` runs the integrator in volts by charge
       conservation and finds the same x(n) as the map in domain units, and
       ``test_common_mode_unchanged_in_every_bit_clock`` finds u(0) = x − 3/2
       and the output common mode at VCM in every clock. array_map and the
       OTA benches take their switch levels from the same model
       (sugarcells/integrator.py). Step 8 runs the same mapping on the
       integrator's schematic with the real switches.
     - in part
   * - R3
     - ota_tail_half_width cannot fail ota_gain, because gm·ro moves only a
       few dB.
     - medium
     - The fault is caught by the project row ota_settling, whose limit comes
       from the error budget.
     - ota_settling runs on the OTA's schematic at every corner
       (benches/ota_integrator.py, doc/ota.md): the larger of the two largest
       steps settles to 0.17 %, 0.12 % and 0.24 % (tt, ss_cold, ff_hot)
       against the budget's 1 % with φA at 65 ns and IBIAS 2.1 µA. The fault
       itself comes with the layout, step 7 (``fails = "spec:ota_settling"``).
       A run of the settling bench on the schematic with the tail at 18
       fingers instead of 36 (the fault's change, by hand outside signoff,
       after b3eea0e) settled to 0.196 % at tt and 0.166 % at ss_cold, with
       settling_residual 0.042 and 0.047. The common-mode feedback drives the
       tail's gate and the pfet loads set the current, so neither row catches
       the fault as planned, and step 7 must list it or find the row that
       does.
     - open
   * - R4
     - The θ ends have margin on the outward side only. 6 mV of threshold
       error at θ = 1.8 gives 1.79 times the decode limit, and decode_error
       runs without mismatch.
     - high
     - One-sided ends in the budget, a comparator_offset row over 30 samples
       (3σ), wake_time at all three θ.
     - wake_time is written at θ = 1.2, 1.5 and 1.8 in the locked
       specification. doc/studies/error_budget.md runs every threshold error
       at both ends of the gain window (``studies/budget/errors.py``): a
       plain latch at 6.15 mV (3σ) takes 0.99 to 2.25 of the limit, so the
       comparator stores its offset, and comparator_offset gets 0.3 mV at
       3σ. Step 9 (comparator_offset), step 11 (wake).
     - in part
   * - R5
     - IBIAS in power-down was undefined, so powerdown_current read either
       leakage only or a bench with no DC path.
     - medium
     - The IBIAS source stays connected with compliance to VDD, the block
       opens the IBIAS path, its pin current counts, and wake includes the
       mirror's start-up.
     - The OTA opens its IBIAS path with an nfet_01v8_lvt switch on PD.
       ota_dc's power-down operating point drives IBIAS from a source whose
       current ends at VDD, and it measures 0.02 to 10.9 nA from VDD and IBIAS
       together (doc/ota.md). Step 11 (powerdown and wake benches on the
       converter).
     - open
   * - R6
     - A 1 µm transmission gate at 0.9 V measures 1.03 MΩ at ss, -40 °C and
       1.62 V, so Ck's switches would need about 170 µm.
     - high
     - Summing nodes sit low with plain nfet switches, and the switches at the
       outputs and references are lvt transmission gates sized from their
       ss_cold on-resistance. The first fix named a pfet-input OTA, which the
       second revision replaced with an nfet_01v8 input pair behind offset
       storage.
     - doc/studies/device_figures.md (``studies/devices/run.py``) measures
       the switches at every corner (1.04 MΩ·µm for the plain gate, 24.7
       kΩ·µm for the lvt gate at 0.9 V at ss_cold), and the switch table of
       doc/studies/error_budget.md sizes every integrator switch from them.
       Step 8 (switches), step 12 (crossings).
     - in part
   * - R7
     - check-centroid with a bar of a tenth of a pitch passed a swap of
       adjacent Ck and Cf1 units.
     - medium
     - Exact placement with zero offset, a 10 nm bar, and centroid_cut as the
       smallest swap.
     - ``make check-centroid`` (sugarcells/checks/centroid.py) finds the
       units and their plate nets in build/gds/cap_array.gds by KLayout
       connectivity and fails at 10 nm of centroid offset or 0.01 % of
       gradient ratio error, with tests/test_centroid.py on the limits, both
       orders and bad layouts. The fault centroid_cut swaps the adjacent Cs
       and Ck units of the second row, and signoff's faults check sees the
       check fail on it (Cs 7470 nm and Ck 2801 nm off). It runs in every
       ``make test``.
     - closed
   * - R8
     - Settling in a 44 ns φA with 0.2 pF units needs about 1 mS and 250 µA,
       against the 150 µA row.
     - high
     - The budget has current and leakage columns and chooses the unit, gm,
       topology and switch sizes together.
     - doc/studies/error_budget.md chooses 8 µm units and a telescopic OTA,
       which with φA at 65 ns needs 0.376 mS a side for τ = 13.0 ns by the
       budget (1 % settling, the rest taken by the estimator), and adds to
       108 µA by the allowances and 132 µA with the OTA as measured at
       ff_hot (``studies/budget/columns.py``). The OTA takes 77 to 83 µA
       at IBIAS 2.1 µA (doc/ota.md). Step 11 (active_current).
     - in part
   * - R9
     - The beta and gain rows are looser than the decode row. Decoding with
       5/3, β 1 % off gives 3.9 times the decode limit.
     - high
     - Project rows from the budget, the β estimator, and decode_error over
       mismatch by a make target outside CI.
     - The beta and beta_mismatch rows in ``make test`` now judge the
       differential β, (Ck_P + Ck_N)/(Ci_P + Ci_N) - 1, and the project rows
       edge_gain_mismatch, edge_top_mismatch and edge_bottom_mismatch hold
       the array's spread over 30 samples to what the budget assumes, with
       the centred edge figures of the third revision. ``make mc SAMPLES=300`` runs the
       same figures over 300 samples (doc/mc_report.md).
       ``sugarcells.estimator`` takes B from the converter's own bits
       (tests/test_estimator.py). decode_error over mismatch waits for the
       converter (step 11).
     - in part
   * - R10
     - A minimum-length pfet_01v8 leaks 32 to 57 nA/µm at ff_hot, so 20 µm of
       off pfet fills the 1 µA row.
     - high
     - Every pfet that is off in power-down is at L ≥ 0.25 µm or hvt, and the
       budget keeps a leakage column.
     - The leakage column of doc/studies/error_budget.md adds to 150 nA at
       ff_hot with the measured figures (pfet_01v8 at L = 0.25 µm leaks 2.7
       pA/µm). Steps 6 to 9 (device choice), step 11 (powerdown at ff_hot).
     - in part
   * - R11
     - Three corners by three thresholds at 24 to 116 s per conversion leave
       room for few conversions.
     - medium
     - A measured CI budget, each bench's cost recorded, and a CI case list
       from the model.
     - doc/ci-budget.md, measured with ``.ci/run`` on a clean clone. Step 11
       (case list).
     - in part
   * - R12
     - The order of work packed too much into its steps and fixed the unit
       before the budget.
     - low
     - Steps of about three hours, the unit kept as a parameter.
     - tests/test_params.py (unit size read from cells/cap_array.toml, sides
       below the kit's minimum refused). Step 4 sets the unit from the
       budget.
     - in part
   * - minor
     - The decode error reaches the bound exactly at x = 0 and x = s, and
       floating point puts it about 3e-16 above.
     - low
     - The bound test has a tolerance of a few units in the last place.
     - ``test_decode_error_within_bound_on_a_grid`` in tests/test_model.py
       (13 thresholds by 3001 inputs, tolerance 4 ulp of s, and the bound
       reached at both ends).
     - closed
   * - S1
     - A stray on Ck's switched plate adds to β at 1/Ci per farad. 0.80 fF
       uses the whole decode limit.
     - high
     - The fully differential integrator of the second revision, with Ck of
       each half sampling the opposite output.
     - ``studies/review2/case1_ck_stray.py`` (the failing case on the single-
       ended map). The bench array_map (benches/array_map.py, rows
       array_map_stray_beta and array_map_stray_terms) runs the extracted
       differential array in an integrator of ideal switches and amplifier:
       10 fF from every plate net to VSS moves the fitted B by 3.8e-7 at tt,
       against about 0.04 for a single-ended Ck. The couplings between the
       halves lower the fitted B by 6e-4 against cap_weights' beta
       (doc/cap_array.md). Step 8 (map_fit with the real switches), step 11
       (map_fit on the extracted converter).
     - in part, miss:review2_ck_stray
   * - S2
     - OTA offset shifts the threshold by about 2.9 Vos and offsets the
       sample, and no row limited it. About 1 mV uses the θ-end margin.
     - high
     - Offset storage in the OTA, part of the second revision, and the
       project row ota_offset (30 samples, 3σ).
     - ``studies/review2/case2_ota_offset.py``. The budget gives 30 µV of
       residual offset 0.082 of the limit and sets ota_offset at 0.0015
       units (3σ). ota_offset runs on the OTA's schematic in the integrator
       over 30 samples at x = 3/2 (finding U3) and judges the OTA's own part
       (finding U8): mean 1.71e-4, σ 3.50e-4, −8.8e-4 to +1.22e-3 at
       mean ± 3σ, met on the schematic (doc/ota.md). Step 7 (the extracted
       OTA).
     - in part, negbeta_adc:spec:ota_offset
   * - S3
     - Cf0, Cf1 and Ck transferred on the φA that moved Cs, putting one domain
       unit on x(0).
     - high
     - Every φA connects the same capacitors, so every transfer has one
       feedback factor (second revision). Under the centred mapping of the
       third revision φT is a bit transfer with b = 0 from u = 0 plus the
       input: in the sampling clock Ck samples VCM and Cf0 and Cf1 their
       b = 0 levels, so they deliver 0, 2 and −3 units and Cs delivers
       x − 1/2, and u(0) = x − 3/2.
     - ``studies/review2/case3_first_phase.py`` (the first plan's case).
       ``test_first_transfer_from_zero_gives_the_centred_input`` in
       tests/test_model.py runs φT in volts and finds u(0) = x − 3/2 with each
       group's charge as the table gives it, and
       ``test_left_plates_follow_the_table`` checks every left plate in both
       phases. array_map wires the same levels from the model
       (sugarcells/integrator.py) and reads x(0) within 7.5e-4 of x at every
       input on the extracted array. Step 8 (u(0) against the input with the
       real switches), step 9 (φT in the clocks), step 11 (convert).
     - open, miss:review2_first_phase
   * - S4
     - START and BIT had no CLK edge, and a stream framed one clock off errs
       by 85 to 108 times the limit.
     - high
     - START captured on a rising CLK edge, part of the second revision, with
       setup, hold and BIT valid times against CLK in the datasheet.
     - ``studies/review2/case4_start_edge.py``. Step 9 (clocks bench at
       ss_cold and ff_hot), step 11 (convert and wake on CLK edges), step 12
       (datasheet).
     - open, miss:review2_start_edge
   * - S5
     - Power-down current was measured in one state, so 17.5 µm of
       minimum-length pfet that is off only with CLK high goes unseen.
     - medium
     - PD forces every node and resets the SR latch, off pfets are long or
       hvt, and the bench takes all 16 states of CLK, START and SEL[1:0].
     - ``studies/review2/case5_powerdown_states.py``. Step 9 (power-down),
       step 11 (powerdown bench).
     - open, miss:review2_powerdown_states
   * - S6
     - Thirteen zeros decode within the limit of any input from 1.113 to
       1.136, so wake_time can pass on a stuck BIT.
     - medium
     - wake runs the hardest inputs of convert.csv, none near 9/8 or 15/8,
       and counts from the first conversion after which every conversion
       decodes within the limit.
     - ``studies/review2/case6_wake_fixed_point.py``. tests/cases/convert.csv
       marks four wake inputs (``studies/budget/cases.py``), none within 0.05
       of 9/8 or 15/8, none that a stuck or toggling BIT would decode within
       the limit, checked by tests/test_convert_cases.py. Step 11 (wake).
     - open, miss:review2_wake_stuck_bit
   * - T1
     - The CI budget added up to exactly 60 minutes on two idle cores, with
       nothing for installs or the gallery.
     - high
     - Wall time on two cores along the critical path, a 50-minute target,
       lines for the installs and the gallery, and fewer conversions (never
       fewer corners or thresholds) for a bench over its line.
     - doc/ci-budget.md, with the install step measured without a pip cache
       on two cores. Each later step measures its benches.
     - in part
   * - T2
     - When B = gβ exceeds 5/3 the edge two-cycle moves into the domain, and
       β 0.3 % high at 80 dB gives 0.95 of the decode limit at x = 3.
     - medium, high with a high-gain OTA
     - The budget carries the edge terms, the OTA gain has an upper bound,
       and the project row map_edges holds B below 5/3 by the 3σ spread.
     - ``test_inputs_outside_the_two_cycle_give_the_same_bits`` in
       tests/test_model.py shows the effect on the centred map (B 0.3 %
       above 5/3, every input above the two-cycle's top gives 1010... and
       every input below its bottom 0101..., error above 0.9 of the limit at
       x = 0 and x = 3). The edge formulas are the centred ones of finding
       U5, and the budget puts the top of the gain window at 76.7 dB for
       8 µm units (doc/studies/error_budget.md), which ``make check-ota``
       holds on ota_dc's greatest gain at every corner. Steps 8 and 11
       (map_edges).
     - in part
   * - T3
     - One estimated β in the eq. (6) decoder leaves 3.8 times the decode
       limit at 60 dB.
     - medium
     - The radix-only decoder and estimator of the second revision, with the
       reference terms fixed by Cf0/Ci = 2 and Cf1/Ci = 3. Under the centred
       mapping of the third revision they are +1 and −1 in u, and the
       decoder is x = 3/2 + Σ (−1)^n B^−(n+1) (2 b(n) − 1).
     - ``test_radix_only_decoder_holds_at_60_db_where_eq6_fails`` in
       tests/test_model.py: at 60 dB (g from f = 3/29) the eq. (6) form at its
       best single β is above 3 times the decode limit and the radix-only
       form with B is below 0.25. ``studies/model/decoders.py`` gives the
       figures on 30001 inputs on the centred model: 3.07 times the limit
       for eq. (6) at its best β of 1.6767 (3.81 on the uncentred model of
       the second revision), 0.127 to 0.191 for the radix-only form, and
       3.20 for a decoder fixed at 5/3. The estimator supplies B from the
       converter's own bits (tests/test_estimator.py).
     - in part
   * - T4
     - Ci left across the OTA in unity gain stores Vos, and a reset switch
       across Ci leaves the storage capacitors empty.
     - medium
     - A switch in series with Ci opens during φC while Ci is shorted. This
       is part of the offset storage of the second revision.
     - The reference model opens Ci's series switch in the sampling clock and
       leaves Ci with its plates at VSUM and VCM (shorting them, as the plan
       writes, steps the summing nodes' common mode, which the extracted
       array turned into 0.0026 to 0.0034 units of offset in array_map,
       doc/cap_array.md). It reproduces x(0) = x + (1 + 26/3) Vos/Vr
       (``test_ota_offset_in_the_sample_and_each_transfer`` in
       tests/test_model.py), and the budget sizes the series switch
       (12.8 µm lvt gate). ota_settling and ota_offset run the OTA in the
       integrator with that series switch as transistors inside the loop.
       Under the centred mapping ota_offset reads x(0) at x = 3/2
       (AIN = VREFN + 1.5 Vr), where u(0) = 0, and takes the array's own
       part away with an ideal amplifier in the same deck, because at
       AIN = VREFN it would read the common gain factor (findings U3 and
       U8, benches/ota_integrator.py, doc/ota.md).
     - in part, negbeta_adc:spec:ota_offset
   * - T5
     - The lvt switch pfet leaks 0.41 µA/µm at ff_hot, so 4 µm of it with VDD
       on its source fills the 1 µA row.
     - medium
     - Switched nodes parked at VSS or VCM, lvt pfets off in power-down only
       with both terminals well below VDD, and lvt figures in the leakage
       column.
     - The leakage column of doc/studies/error_budget.md carries the lvt
       figures (418 nA/µm measured), and shows 1 % of the lvt pfet width with
       VDD across it filling the row. Step 9 (power-down), step 11
       (powerdown at ff_hot).
     - in part
   * - T, input pair
     - A pfet_01v8 input pair needs 1.08 to 1.20 V of Vsg at ss_cold and
       cannot sit at the output common mode during offset storage.
     - medium
     - An nfet_01v8 input pair, or a pfet_01v8_lvt pair in weak inversion.
     - doc/studies/device_figures.md (``studies/devices/run.py``) measures
       the pfet_01v8 threshold at 1.08 to 1.14 V at ss_cold, and the gallery
       of doc/primitives.md gives the offset of nfet_01v8 and pfet_01v8
       pairs against their gate area. Step 6 (ota_dc and ota_offset at
       ss_cold).
     - open
   * - T, odd grid
     - Exact centroids for groups of 3 and 9 units need an odd-by-odd grid of
       sites, or a 10 nm bar fails the design itself.
     - low
     - Odd-by-odd grids. cap_array uses 5 × 7 inner sites.
     - ``test_group_centroids_at_array_centre`` on the single-ended array.
       Steps 3 and 4 (``make check-centroid`` on the differential array).
     - in part
   * - U1
     - With Vod = Vr x the domain uses Vod from 0 to 0.6 V, where the OTA
       schematic falls from 72 dB to 64 to 68 dB, and that curve costs 0.18
       (tt), 0.59 (ss_cold) and 0.27 (ff_hot) of the decode limit.
     - high
     - The third revision: the state is centred, Vod = Vr (x - 3/2), with new
       reference levels for the same capacitors. ota_gain judges the domain's
       range, Vod = ±1.5 Vr, and the own row ota_gain_spread the change of
       1/A there.
     - ``sugarcells.model`` runs the centred map, and tests/test_model.py
       holds the table (``test_left_plates_follow_the_table``,
       ``test_first_transfer_from_zero_gives_the_centred_input``,
       ``test_volts_and_units_agree``), the centred decoder against eq. (6)
       at 5/3 and against the uncentred form at 1.65 by a hand calculation
       (``test_centred_decode_against_the_uncentred_form_by_hand``).
       ota_dc prints five points inside the domain's range and two beyond:
       the least gain inside is 71.4, 71.9 and 68.6 dB and 1/A changes by
       2.3e-5, 2.6e-5 and 4.4e-5 (tt, ss_cold, ff_hot) against the
       budget's 5e-5 (ota_gain/schematic and ota_gain_spread/schematic).
       ``studies/budget/gain_curve.py`` runs those points through the model
       with the estimator: it costs 0.019 (tt), 0.034 (ss_cold) and 0.048 (ff_hot) of the decode limit beyond a flat gain, where the one-sided range of the second revision cost 0.18, 0.59 and 0.27 (doc/studies/error_budget.md). Step 7 (the rows on the extracted
       OTA).
     - in part, negbeta_adc:spec:ota_gain_spread
   * - U2
     - Cs is the one capacitor whose halves do not move in opposite
       directions, so φT steps the summing nodes' common mode, and the
       extracted halves turn that into a gain and offset error of the sample.
     - medium
     - A share of its own in the budget, measured on the extracted array,
       and the summing-node routing mirrored between the halves if the share
       is over its line.
     - ``studies/ota/sample_common_mode.py`` on the extracted array with
       array_map's ideal amplifier: the error of x(0) is 4.1e-4 − 3.9e-4 x
       (+4.1e-4 at x = 0, −7.5e-4 at x = 3), and ``studies/budget/sample_step.py`` gives the worst corner's line (ff_hot, 4.60e-4 − 4.26e-4 x) a share of 0.068 of the decode limit after estimation. Its line in the budget is the 8.2e-4 units at x = 3 (0.07 of the limit) that array_map_offset already held, and the line reaches 8.18e-4 there at ff_hot, within it by a thin margin, so the summing-node routing was not mirrored
       (doc/studies/error_budget.md).
     - in part
   * - U3
     - ota_offset at AIN = VREFN reads u(0) = -3/2, so x(0) shows 1.5 (1 - g),
       0.015 units at tt, with no offset at all.
     - high
     - ota_offset measures at x = 3/2 (AIN = VREFN + 1.5 Vr), where
       u(0) = 0, and prints the array's own part beside it.
     - benches/ota_integrator.py offset, 30 samples at tt on the schematic:
       x(0) − 3/2 has mean −1.3e-5 and σ 6.51e-4. At x = 3/2 the charges of
       Cf0, Cf1 and Cs cancel only for exact ratios, so the total carries
       the array's input offset (σ 6.25e-4 with the ideal amplifier), and
       the row judges the OTA's own part (finding U8), met on the schematic.
       Step 7 (the extracted OTA).
     - in part, negbeta_adc:spec:ota_offset
   * - U4
     - Three held inputs at three thresholds give the estimator B to 3.1e-3
       at 13 bits, and convert and wake did not fit their CI lines at 20 to
       26 bits.
     - high
     - Every convert run starts at PD release and gives the wake time,
       conversions run to 20 bits, and the CI lines are rebalanced (convert
       with wake 20 minutes, DRC, LVS and extraction 4).
     - tests/cases/convert.csv and convert_all.csv are regenerated by
       ``studies/budget/cases.py`` with the estimator calibrated on 20-bit
       conversions and a full-swing input first in each θ's list, checked by
       tests/test_convert_cases.py. doc/ci-budget.md carries the new lines.
       Step 11 (convert with wake).
     - in part
   * - U5
     - The edge formulas were the uncentred ones. In u the two-cycle is
       ±1/(B − 1), so both domain ends move in by 2.25 (B − 5/3).
     - medium
     - The model and the budget take the centred two-cycle, and map_edges
       holds it outside the images of x = 0 and x = 3 by the array's 3σ
       margins.
     - ``two_cycle`` in ``sugarcells.model`` and
       ``test_two_cycle_at_the_middle_plus_and_minus_one_over_b_less_one``
       and ``test_inputs_outside_the_two_cycle_give_the_same_bits`` in
       tests/test_model.py. The budget's 3σ edge margins for 8 µm units are 0.00559 units at the top
       and 0.00519 at the bottom, 0.00249 and 0.00231 as a shortfall of B,
       where the plan gave 0.00262 at the top (``edge_margins`` and
       ``edge_margin_spread`` in studies/budget/design.py, with
       tests/test_budget.py). They put the top of the gain window at
       76.76 dB, and ``make check-ota`` holds ota_dc's greatest gain to
       76.7 dB (72.8 dB at ss_cold). cap_weights prints the array's own
       centred margins, held over 30 samples by edge_top_mismatch
       (−0.00535 to 0.00540) and edge_bottom_mismatch (−0.00483 to 0.00467).
       Over 300 samples edge_top reaches −0.005603, past its row by 1.3e-5,
       because the limits equal the model's 3σ and the extracted array sits
       2.7e-4 off nominal (miss:edge_top_300_samples). Steps 8 and 11 (map_edges).
     - in part
   * - U6
     - The input's gain error was pinned on Cs against Cf1 alone.
     - low
     - The input's gain and offset come from Cs against Cf0 and Cf1
       together, and the mismatch share is rerun with the centred charges.
     - ``test_input_ratios_give_the_sample_offset_and_gain_error`` in tests/test_budget.py: on the model Cf1 alone 0.1 % high offsets every input by −1.875e-3 units and Cs 0.1 % high gives 1e-3 (x − 1/2). The mismatch share of doc/studies/error_budget.md is rerun with the centred charges (0.176 of the limit, worst of 200 samples, against 0.20 before).
     - closed
   * - U7
     - The reference pins' current doubles under the centred mapping, and a
       signed sum of pin currents would let VREFN's cancel VREFP's.
     - low
     - The budget's current column takes the new figure, and active_current
       adds the magnitude of each pin's own mean current.
     - ``studies/budget/columns.py`` takes each reference pin's own mean current, 3.19 µA with b = 1 in half the clocks and 3.5 µA at θ = 1.2, twice the second revision's 1.6 µA (``test_reference_pin_current_by_hand`` in tests/test_budget.py). The total by the allowances is 129.2 µA, and 137.4 µA (tt), 132.6 µA (ss_cold) and 139.8 µA (ff_hot) with the OTA as measured (doc/studies/error_budget.md). Step 11 (active_current).
     - in part
   * - U8
     - ota_offset at x = 3/2 read the array's MIM ratio error of Cs against
       Cf1 − Cf0 as well as the OTA's offset: 3σ of 1.87e-3 from the array
       alone against the row's 1.5e-3.
     - high
     - The bench runs the same mismatch sample with an ideal amplifier, and
       the row judges the difference, the OTA's own part, against the same
       1.5e-3. The total and the array's part are printed.
     - benches/ota_integrator.py offset, signoff's 30 samples at tt on the
       schematic (``make`` on the working tree committed as 403f945): x0_ota
       has mean 1.71e-4 and σ 3.50e-4, −8.8e-4 to +1.22e-3 at mean ± 3σ,
       met on the schematic. The array's part (x0_array) agrees with
       array_input's error at x = 3/2 of the same sample to within 1.4e-5
       over the 30 samples, and ``make check-figures``
       (``sugarcells.checks.input_mismatch``) compares array_input with the
       model on cap_weights' weights of the same samples. The plan's
       comparison with edge_gain − 1 was not made: at x = 3/2 Ci_P against
       Ci_N and the common-mode step move x(0) too, which edge_gain leaves
       out (doc/cap_array.md). Step 7 (the extracted OTA).
     - in part, negbeta_adc:spec:ota_offset
   * - U9
     - The settling spread's line priced a linear settling error as a
       nonlinear one, and the schematic missed it at ss_cold (1.59e-3
       against 5e-4).
     - medium
     - ota_settling runs the map's own transfers at every corner, fits the
       affine map, and the own row ota_settling_residual holds the model's
       price of the residual, the asymmetry and φT's input gain. The levers
       for a real residual are named in the plan.
     - ``studies/budget/settling.py`` with tests/test_settling.py (a linear
       error that only scales the map costs nothing, an asymmetry and a φT
       gain cost what the hand calculations say, an error quadratic in the
       step shows in the residual, a case just past 0.05 for each part).
       With φA at 2 to 47 % of the clock the schematic missed the row
       (0.066, 0.271, 0.068 at tt, ss_cold, ff_hot). With φA at 2 to 67 %
       and IBIAS 2.1 µA it gives 0.018, 0.035 and 0.022 (doc/ota.md, "The
       clock split"). Step 7 (the extracted OTA), step 8 (the real
       switches).
     - in part, negbeta_adc:spec:ota_settling_residual
   * - V1
     - The kit holds two MIM mismatch models, 2.8 %/sqrt(W L) in its older
       ngspice files and 4.7e-3/sqrt(W L) in the combined continuous set.
       Under the older one the array's mismatch alone would take 1.64 times
       the decode limit at 8 µm.
     - low
     - None to the design. signoff's headers include the combined
       continuous set, and the budget and the rows follow it.
     - doc/cap_array.md, "Unit size", names both files and which one the
       headers include (the header.spice of every bench run lists
       libs.tech/combined/continuous). The 1.64 is the review's figure and
       was not rerun here.
     - closed
   * - V2
     - A second deck without the OTA draws every unit after the first
       difference anew, so x0 − x0_array would mix two array samples.
     - medium
     - One deck with both amplifiers chosen by ``.param ideal``, run twice
       with ``alterparam`` and ``reset``, and a test that prints one unit's
       value in both runs.
     - The offset bench prints one unit's capacitance after each run and
       fails when they differ (equal in all of signoff's 30 samples).
       tests/test_ota_offset.py runs it through ngspice on kit MIM units
       with mismatch, and a second deck with one more unit ahead of the
       array is refused. On a stand-in array without strays the ideal run
       stops on a timestep too small (an xfail case,
       miss:ota_offset_ideal_run_without_strays).
     - in part, miss:ota_offset_ideal_run_without_strays
   * - V3
     - No row held the array's input gain and offset, and Ci_P against Ci_N
       escaped the named ratio 2 Cs_P/(Cf1 − Cf0).
     - medium
     - The own row array_input_mismatch, from array_map over 30 samples at
       x = 0, 3/2 and 3 with the ideal amplifier, against the budget's line.
     - array_input (``benches/array_map.py --sample-only``) and
       ``input_error_line`` in studies/budget/design.py (±5.12e-3 units):
       mean ± 3σ reaches −4.18e-3 at x = 3, met. ``make check-figures``
       compares each sample's error less the nominal with the model on
       cap_weights' group weights of both halves, within 1e-4 (worst
       4.1e-5); the check's tests fail a doubled result and swapped halves.
       The review's example does not hold on our model: with the summing
       nodes' common mode free, Ci_P 0.35 % high and Ci_N 0.35 % low move
       x(0) at x = 3/2 by −3.6e-4, not −3.5e-3, while Ci_P 1 % high alone
       moves x = 0 by 7.7e-3.
     - closed
   * - V4
     - A settling row on the residual alone reads zero for an exactly affine
       error whose asymmetry t1 + t0 costs 0.64 of the decode limit.
     - high
     - ota_settling_residual prices the residual, the asymmetry and φT's
       input gain against (t1 − t0)/2 together.
     - tests/test_settling.py holds a case just past and just inside 0.05
       for each of the three parts, and the asymmetry's and φT's prices
       against hand calculations. The schematic's asymmetry costs 0.001 to
       0.003 of the limit (doc/studies/error_budget.md, "Settling").
     - closed
   * - V5
     - Both bits from every state include transfers the converter never
       makes, whose outputs leave the domain's range.
     - medium
     - Only the map's own transfers, both bits only for |u| ≤ 0.3, the two
       largest steps among them, each compared with a slow run.
     - benches/ota_integrator.py settling runs −1.5 and −0.9 with b = 0,
       ±0.2 with both bits, 0.9 and 1.5 with b = 1, and
       tests/test_ota_benches.py holds the list and that every end state
       lies inside ±1.5. studies/budget/settling.py refuses data without
       both largest steps.
     - closed
