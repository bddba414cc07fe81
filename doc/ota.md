# The OTA

This is the converter's integrating amplifier, signed off at schematic level. A first layout is drawn (see "Layout, a first version"), and bringing it through sign-off is step 7 of the order of work. The parameter file is cells/ota.toml, the netlist generator is sugarcells/netlist/ota.py, and the benches are benches/ota_dc.py and benches/ota_integrator.py. The figures below come from the `signoff run signoff/negbeta_adc.toml` of `make` on the working tree committed as 403f945, which split the clock into a φA of 65 ns and a φB of 25 ns and set IBIAS to 2.1 µA, unless a line names another run. The devices of cells/ota.toml have had their present sizes since e118778. The same figures are printed by every CI run in build/signoff/negbeta_adc/spec/.

## What it has to do

The error budget (doc/studies/error_budget.md) sets the targets:

| target | value | where it is judged |
|---|---|---|
| open-loop gain | at least 60 dB over the domain's range, Vod = ±1.5 Vr, at every corner (specification) | ota_gain/schematic |
| greatest gain | at most 76.7 dB, so that the edge two-cycle stays outside the images of x = 0 and x = 3 by the array's 3σ margins (findings T2 and U5) | make check-ota |
| gain flatness | 1/A within 5e-5 over the domain's range | ota_gain_spread/schematic |
| settling | 1 % at the end of φA for the two largest steps of the map | ota_settling/schematic |
| settling beyond a common factor | the model's price of the affine fit's residual, the terms' asymmetry and φT's input gain, at most 0.05 of the decode limit | ota_settling_residual/schematic |
| offset | the OTA's own part of x(0) − 3/2 at x = 3/2 within ±0.0015 units at 3σ after offset storage | ota_offset/schematic, 30 samples |
| current | 49.5 µA in the input devices and 10 µA of bias, 59.5 µA | printed (current_ua), listed |
| power-down | 5.5 nA for the OTA's devices at ff_hot | printed (powerdown_current_ua), listed |

The domain spans Vod = ±1.5 Vr, so each output moves at most 0.75 Vr (0.15 V at Vr = 0.2 V) from VCM = 0.9 V, which a telescopic cascode holds at 1.62 V with room to spare. A folded cascode would double the current, which the 150 µA row does not allow. In the sampling clock the OTA sits in unity gain behind its offset-storage capacitors, so its inputs sit at its output common mode, about 0.9 V. That rules out a pfet_01v8 input pair, so the pair is nfet_01v8.

## The circuit

Read with the netlist generator open (sugarcells/netlist/ota.py); device roles are the tables of cells/ota.toml.

- **Amplifier.** input (nfet_01v8, 16 fingers of 2 µm at 0.25 µm on each side) on a common tail. nfet cascodes (24 × 2 µm at 1 µm) and pfet cascodes (16 × 2 µm at 1 µm) under pfet loads (18 × 2 µm at 1 µm). GP drives the side of OUTN and GN that of OUTP, so Vod = OUTP − OUTN rises with GP − GN.
- **Bias.** IBIAS (2.1 µA) flows through ibias_switch (nfet_01v8_lvt, 2 µm) into the diode bias_n (one 2 µm finger at 1 µm). Its mirrors draw 2.1 µA from the pfet diode bias_p, which sets the loads' gate VBP, and 2.1 µA from the pfet diode vcp_diode (0.42/2.25 µm), which sets the pfet cascodes' gate VCP. A 2.1 µA copy of bias_p feeds the nfet diode vcn_diode (0.42/5.5 µm), which sets VCN. Each mirror output is a whole number of its reference's unit fingers, and the parameter file is refused otherwise. The tail has 36 of bias_n's fingers, 75.6 µA by design, and each load 18 of bias_p's, 37.8 µA.
- **Common-mode feedback.** Cc (2 × 2 µm MIM) runs from each output to CMC, the tail's gate. Cr (the same size) samples VCM against bias_n's gate NB on CM1 and lies beside Cc on CM2. In steady state CMC − NB equals the outputs' common mode less VCM, so the tail carries what the loads give and the outputs sit at VCM. The output-side switches are lvt transmission gates (1 µm), and the bias-side ones are nfet_01v8.
- **Offset storage.** Cos (30 × 30 µm MIM, about 1.8 pF) lies between each input pin (INP, INN, the summing nodes) and the gate of its input device. On PHC an nfet_01v8_lvt (2 µm) joins each gate to the output of its own side. The amplifier is then in unity gain, and Cos holds the offset with the summing node at VSUM. GP and GN are pins too, for the gain bench. The converter leaves them open.
- **Power-down.** PD opens the IBIAS path, pulls NB, VCN and CMC to VSS and VBP and VCP to VDD, and parks both outputs and both gates at VCM. The pfets that are then off with VDD across them (loads, pfet cascodes, bias_p, vcp_diode and the VCN source) are pfet_01v8 at L ≥ 0.25 µm, and the loader refuses anything else. The lvt pfets of the feedback's gates have both terminals near VCM.

Operating point at tt, Vod = 0 (ota_dc's op_ figures, on the side of OUTN):

| device | Id | gm | gds | gmbs |
|---|---|---|---|---|
| input | 35.4 µA | 0.720 mS | 24.9 µS | 0.154 mS |
| nfet cascode | 35.4 µA | 0.631 mS | 5.00 µS | 0.122 mS |
| pfet cascode | 35.4 µA | 0.357 mS | 1.52 µS | 0.080 mS |
| load | 35.4 µA | 0.362 mS | 8.37 µS | |

From these figures, Rn = (gm + gmbs)/(gds gds_in) of the nfet cascode over the input is 6.05 MΩ, and Rp of the pfet cascode over the load is 34.3 MΩ. So A = gm_in (Rn ∥ Rp), 71.38 dB, against 71.39 dB from the bench at that point. `make check-ota` (sugarcells/checks/ota_hand.py) computes this on every run and fails at a factor 1.4 either way.

## Benches

- **ota_dc** (benches/ota_dc.py). A proportional and integral servo drives GP and GN and holds Vod at −0.3, −0.15, 0, 0.15 and 0.3 V inside the domain's range (±1.5 Vr) and at ±0.6 V beyond it (±3 Vr), each point 10 mV below and above. gain_db and gain_db_max are the least and greatest gain inside the range, gain_spread the change of 1/A there, and gain_db_beyond the lesser of the two points beyond it, printed only. The gain is ΔVod over the change of the servo's drive, so no 0.9 V node needs to be read to a microvolt. This is the gain from the gates, and in the integrator Cos and the gates' own capacitance lower it by a few per cent more. The feedback clocks run for 3 µs. CM2 then stays closed and Cc and Cr hold the charge they converged to, which keeps clock edges out of the plateaus. The bench also averages the current from VDD over the last plateau, and runs an operating point with PD high and IBIAS still driven, its source cut off as the pin reaches VDD.
- **ota_settling and ota_offset** (benches/ota_integrator.py). The OTA works in the integrator, wired as benches/array_map.py wires the extracted cap_array. Ci's series switch is an lvt transmission gate of 12.8 µm inside the loop (finding T4), and every other integrator switch is ideal. The sampling clock lasts 2 µs, while the feedback converges and the OTA stores its offset. Ci then leaves its reset with its plates at VCM and VSUM, and φT follows. CM2 closes with every φA, φT's among them, and CM1 with every φB. The clock is split as sugarcells/integrator.py gives it (see "The clock split" below).
- **settling** runs only transfers that the map makes. A start state u0 is set by sampling x = u0 + 3/2 on φT, whose clock is 10 periods long so that u0 is settled, and then one bit clock runs with the bit forced by a source in place of the comparator (30 fF stay on each output for its input). The start states are −1.5 and −0.9 with b = 0, ±0.2 with both bits, and 0.9 and 1.5 with b = 1, each with the bit that every θ in [1.2, 1.8] gives it, so no output leaves the domain's range (finding V5). The fast deck runs the bit clock at 10 MHz and the slow deck 10 times slower, and a third deck runs φT itself at 10 MHz at x = 0, 1.3 and 3. Fast less slow is the settling error alone, because the slow run carries the same gain curve, which ota_gain_spread prices. The bench prints every transfer and φT input as a data line, then the figures of studies/budget/settling.py: the fits of u(n+1) = t1 b(n) + t0 (1 − b(n)) − B u(n) to the fast and the slow transfers, φT's input gain, and what fast less slow leaves beyond an affine map, priced on the budget's converter with the estimator (settling_residual, doc/studies/error_budget.md). settling_error is the larger relative error of the two largest steps, u from −3/2 with b = 0 and from +3/2 with b = 1.
- **offset** prints x(0) − 3/2 at x = 3/2 (AIN = VREFN + 1.5 Vr), where u(0) = 0 and the common gain factor scales nothing (finding U3). One deck holds both the OTA and an ideal amplifier (gain 1e6, 1 GHz of gain-bandwidth, output common mode at VCM), each joined to the loop through resistors of 1 Ω or 1e12 Ω chosen by `.param ideal`. The control block runs the transient with the OTA, then `alterparam ideal=1` and `reset` and runs it again, so that both runs see the same mismatch sample of every unit (finding V2). The deck prints the capacitance of one array unit after each run, and the bench fails when the two differ. x0 is the total, x0_array the run with the ideal amplifier and x0_ota their difference, which the ota_offset row judges (finding U8).

## Figures

From the run named above. Each row's figure is printed by its bench under the name in brackets.

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| least gain inside the domain's range (gain_db) | 70.8 dB | 71.8 dB | 67.3 dB | ≥ 60 dB, met |
| greatest gain inside it (gain_db_max) | 71.4 dB | 72.6 dB | 68.3 dB | ≤ 76.7 dB, met |
| change of 1/A inside it (gain_spread) | 2.03e-5 | 2.09e-5 | 4.29e-5 | ≤ 5e-5, met |
| gain at Vod = −0.6 and +0.6 V, beyond the range | 68.0 and 68.4 dB | 66.5 and 65.7 dB | 63.6 and 65.2 dB | printed |
| settling error, larger of the two largest steps (settling_error) | 0.17 % | 0.12 % | 0.24 % | 1 %, met |
| B of the fast transfers (beta_fast), and of the slow ones | 1.65940, 1.66369 | 1.65969, 1.66272 | 1.65465, 1.66065 | printed |
| largest residual of fast less slow after an affine fit (residual_max) | 1.44e-4 | 1.81e-4 | 2.23e-4 | priced |
| t1 + t0, fast less slow (asymmetry) | −1.13e-4 | −9.7e-5 | −1.66e-4 | priced |
| φT's input gain over the terms' scale, fast less slow (input_gain_error) | −2.0e-5 | −8.5e-5 | +1.4e-5 | priced |
| price of the residual, the asymmetry and φT's line, of the decode limit | 0.010, 0.002, 0.006 | 0.014, 0.001, 0.019 | 0.012, 0.003, 0.007 | |
| their sum (settling_residual) | 0.018 | 0.035 | 0.022 | ≤ 0.05, met |
| current from VDD and IBIAS (current_ua) | 81.1 µA | 77.1 µA | 83.2 µA | 59.5 µA, not met |
| power-down current (powerdown_current_ua) | 0.05 nA | 0.02 nA | 10.9 nA | 5.5 nA, not met at ff_hot |

The gain points are those of the same OTA that the second revision measured over Vod = 0 to 0.6 V. At ±0.6 V the output at 0.6 V leaves the nfet cascode little Vds at ff_hot, because the input pair's source rides at VCM − Vgs, and at ss_cold the output at 1.2 V leaves the pfet load and cascode about 0.42 V between them, so the gain falls by 4 to 9 dB there. Inside ±0.3 V it falls by at most 1 dB, and the change of 1/A meets the budget's 5e-5 at every corner, where the one-sided range of the second revision gave 1.6e-4 to 4.2e-4 (finding U1). The error budget runs these points through the model with the estimator (doc/studies/error_budget.md).

The fast transfers' B sits 3e-3 to 6e-3 below the slow ones', and both terms shrink by about the same factor, which is the linear part of the settling that the estimator and the radix-only decoder take. What costs is left after an affine fit, and at ss_cold the largest part of it is φT's input gain against the terms: φT moves Cs's charge through its own switch, so it settles a little differently from a bit transfer. The current is over the budget's allowance, which assumes the array's f = 0.1034 and 1 % of settling, while the summing node's stray lowers f to 0.084 and the settling_residual row, not the 1 % row, sets the current (see below). It stands in signoff/pending as miss:ota_current_column.

### Offset

ota_offset over 30 mismatch samples at tt gives the OTA's own part of x(0) − 3/2 at x = 3/2 (x0_ota) with a mean of 1.71e-4 units and σ = 3.50e-4, so mean ± 3σ runs from −8.8e-4 to +1.22e-3 against the row's ±1.5e-3, and the row is met on the schematic. The total (x0) has a mean of −1.3e-5 and σ = 6.51e-4, and the array's part (x0_array) a mean of −1.84e-4 and σ = 6.25e-4. At x = 3/2 Cf0 delivers 2 units, Cf1 −3 and Cs +1, and these cancel only for exact ratios, so the array's part is the input offset that the MIM mismatch of those groups gives, with Ci_P against Ci_N on top. The RSS of the unit spreads of Cs, Cf0 and Cf1 at 8 µm, σu sqrt(3)/3, σu sqrt(12)/6 and σu sqrt(18)/6 with σu = 4.7e-3/8.15, is 6.2e-4, as measured. The error budget counts the array's part in its capacitor mismatch share, and the row array_input_mismatch judges it (doc/cap_array.md), so ota_offset judges only the OTA's part (finding U8).

Before the offset bench ran both amplifiers from one deck, the ideal run came from a second deck without the OTA, and ngspice drew every unit after the first difference anew (finding V2). The same 30 samples then gave σ = 3.24e-4 for x0_ota about a mean of 1.98e-4, close to today's, because the array came first in both decks, so only the instances after it (the series switch's transistors among them) drew new values. x0_array of each sample agrees with array_input's error at x = 3/2 of the same sample (another deck, with ideal switches in place of the series switch's transistors) to within 1.4e-5 over the 30 samples, compared on the logs of the run named above, which shows that both benches draw the same units.

`.venv/bin/python studies/ota/sample_common_mode.py` runs array_map's deck (ideal switches and amplifier, no mismatch) at tt on the extracted array and the header that signoff wrote for array_map, so signoff must have run first. On the header and extracted array of `make` on the working tree that was committed as d70447c (the clean clone's array_map prints the same errors at 0, 0.4, 1.5 and 3) it gives the array's own error of x(0):

| x | 0 | 0.4 | 1.5 | 2.2 | 3 |
|---|---|---|---|---|---|
| error of x(0) | +4.11e-4 | +2.56e-4 | −1.69e-4 | −4.40e-4 | −7.49e-4 |

A straight line fits these to 1.4e-8 rms: 4.105e-4 − 3.864e-4 x, a gain and offset error of the sample that the estimator does not see. With both halves' Cs sampling VCM (x = 1/2, no common-mode step on φT) the error is +2.17e-4, the line's own value there, so the offset at x = 1/2 comes from the extracted array's ratios and the slope from the common-mode step that Cs of P alone puts on the summing nodes (finding U2). The worst end, 7.5e-4 at x = 3, is 0.064 of the decode limit. The error budget takes this line as its share for the sample's common-mode step.

![settling of the largest step at the three corners](ota_settling.png)

The plot comes from `.venv/bin/python studies/ota/plot_settling.py`, which read the waveforms of the run named at the top.

## The clock split

The 100 ns clock is split as sugarcells/integrator.py gives it, and the clocks cell must take the same split:

| phase | from | to | length |
|---|---|---|---|
| φA | 2 ns | 67 ns | 65 ns |
| φB | 72 ns | 97 ns | 25 ns |
| strobe, early in φB | 73 ns | 75 ns | 2 ns |
| late φB | 78 ns | 97 ns | 19 ns |

φA takes two thirds of the clock because the OTA's settling sets the error of every transfer, while φB only latches the bit and lets Ck sample the output with the OTA holding Ci alone. The gaps stay those of the earlier split: 5 ns between φA and φB, and 3 ns between the strobe's end and late φB for the latch to decide (finding R1). The price is on the φB side. Late φB is 19 ns instead of 39 ns, so the left-plate switches that sample in it grow about 2.3 times in the error budget's switch table, and the clock drivers' allowance grows from 24.0 to 27.4 µA (doc/studies/error_budget.md).

With φA at 2 to 47 % the schematic OTA missed ota_settling_residual at every corner, and at ss_cold by more than five times. We moved the split first, and then spent the margin on IBIAS, which every current of the OTA follows. Each attempt ran ota_settling at the three corners with `--split` and `--ibias` (benches/ota_integrator.py) on the working tree before 403f945, in /tmp, not committed. ota_dc does not depend on the split and ran at each IBIAS with a copy of cells/ota.toml.

| attempt | φA, φB, strobe, late φB (% of the clock) | IBIAS | settling_residual, tt / ss_cold / ff_hot | settling_error, tt / ss_cold / ff_hot |
|---|---|---|---|---|
| 1 | 2–47, 52–97, 53–55, 58 | 2.4 µA | 0.066 / 0.271 / 0.068 | 0.70 / 0.62 / 0.85 % |
| 2 | 2–62, 67–97, 68–70, 73 | 2.4 µA | 0.012 / 0.041 / 0.012 | 0.13 / 0.10 / 0.17 % |
| 3 | as 2 | 2.3 µA | 0.017 / 0.045 / 0.016 | 0.16 / 0.13 / 0.22 % |
| 4 | as 2 | 2.2 µA | 0.021 / 0.055 / 0.023 | 0.21 / 0.16 / 0.28 % |
| 5 | as 2 | 2.0 µA | 0.032 / 0.083 / 0.054 | 0.36 / 0.27 / 0.51 % |
| 6 | 2–67, 72–97, 73–75, 78 | 2.4 µA | 0.005 / 0.018 / 0.005 | 0.07 / 0.06 / 0.10 % |
| 7 | as 6 | 2.2 µA | 0.011 / 0.030 / 0.015 | 0.13 / 0.09 / 0.17 % |
| 8 | as 6 | 2.1 µA | 0.019 / 0.035 / 0.022 | 0.17 / 0.12 / 0.24 %, kept |
| 9 | as 6 | 2.0 µA | 0.020 / 0.051 / 0.043 | 0.23 / 0.16 / 0.33 % |

| IBIAS | change of 1/A at ff_hot (gain_spread) | least gain at ff_hot | current_ua, tt / ss_cold / ff_hot |
|---|---|---|---|
| 2.4 µA | 4.42e-5 | 68.6 dB | 92.5 / 87.7 / 94.9 µA |
| 2.2 µA | 4.26e-5 | 67.9 dB | 84.9 / 80.6 / 87.1 µA |
| 2.1 µA | 4.29e-5 | 67.3 dB | 81.1 / 77.1 / 83.2 µA |
| 2.0 µA | 4.40e-5 | 66.6 dB | 77.3 / 73.5 / 79.3 µA |
| 1.9 µA | 4.66e-5 | 65.7 dB | 73.5 / 69.9 / 75.4 µA |
| 1.8 µA | 5.13e-5, over 5e-5 | 64.5 dB | 69.7 / 66.3 / 71.5 µA |

At the kept split the least IBIAS that holds every OTA row lies between 2.0 and 2.1 µA: 2.0 µA misses ota_settling_residual at ss_cold by 7e-4, and ota_gain_spread alone would hold down to 1.9 µA. We keep 2.1 µA, which holds ota_settling_residual at 0.035 of the 0.05 at ss_cold and ota_offset over 30 samples (above). It saves 11.4 µA at tt, 10.6 µA at ss_cold and 11.7 µA at ff_hot against 2.4 µA, about 12 % of the OTA's current. A lower IBIAS lowers the least gain at ff_hot and raises the change of 1/A there, and the gain's upper bound of 76.7 dB is far away at every IBIAS tried. At ss_cold the residual's largest part is φT's input gain against the terms. The summing node's first jump on the largest step is about f times the 0.6 V output step, 50 mV, against a linear range of about √2 (Vgs − Vt), 0.14 V by the square law at gm/Id = 20 /V, so we did not resize the input pair, and Cc and Cr stayed at 2 × 2 µm.

## The summing node's stray

The extracted array puts 760 fF on the summing node of half P and 754 fF on that of N. `.venv/bin/python studies/ota/summing_stray.py` splits it by the net at the other end of each capacitor line of build/signoff/negbeta_adc/netlists/cap_array.spice: 170 fF is the wiring between each group's own plates, 501 fF goes to VSS, 56 fF to the substrate, 28 fF to the other half's top plates and 6 fF to other groups' bottom plates. Of the 501 fF to VSS, 402 fF come from the VSS tracks between the top tracks of one channel (207 fF) and the VSS buses between the top buses (195 fF), and the units themselves add almost nothing. This split was taken from one Magic extraction of build/gds/cap_array.gds with every VSS piece cut loose and labelled, in /tmp, and is not committed.

Those shields keep apart top plates that sit on one node, because every top plate of a half joins that half's summing node on φA and rests at VSUM on φB, so they protect nothing. A coupling between a top plate and another group's bottom plate does move charge into the summing node on every φA, and it must not grow. A variant of the array with the top tracks and buses of each half side by side and VSS only around each half's block (drawn from a copy of the generator in /tmp, clean in DRC and LVS, 29839 µm² against 31297 µm²) has 432 fF and 428 fF. Its couplings between a top plate and another group's bottom plate sum to 12.52 fF against 12.83 fF, the largest is 0.488 fF against 0.490 fF, and one new line of 0.02 fF appears. Deleting the shields in place gained little, because the coupling between the halves' top tracks then grew to 179 fF and each half sees it twice.

| figure | today's array | variant |
|---|---|---|
| summing-node stray, P / N | 760 / 754 fF | 432 / 428 fF |
| of it to VSS | 501 / 484 fF | 185 / 163 fF |
| feedback factor f, as make check-ota counts it | 0.0843 | 0.0908 |
| single-pole τ at tt, other half's top counted twice | 8.53 ns | 7.87 ns |
| gm_in for today's τ | 0.720 mS | 0.665 mS |
| IBIAS for today's τ (gm ∝ Id^0.90 along the OTA's bias, from ota_dc at 2.1 and 2.2 µA) | 2.1 µA | 1.92 µA |
| OTA current at tt | 81.1 µA | about 74.2 µA |

`summing_stray.py` printed the right column with the variant's extracted netlist (made in a temporary folder, not committed) as its argument, on the working tree of 403f945 with IBIAS 2.1 µA. So the stray could fall by 43 %, f would rise by 8 % and the OTA could save about 7 µA (8.5 %) for the same settling, a little more under the square law and a little less in weak inversion. The benches ran the variant at IBIAS 2.2 µA against today's array at 2.4 µA (on f118499, before the split changed): the settling error of the largest step came out 0.700, 0.618 and 0.852 % against 0.697, 0.622 and 0.850 %. The variant also moves the sample's error line (sample_offset from −1.07e-4 to +1.24e-4), because that line depends on the balance between the halves, so any change of the routing must be rerun through array_map. The converter's own summing-node switches and wiring to the OTA will add stray that the array does not have. We leave the array as it is in this issue and give the variant to the array's next change.

## Start-up from power-down

After power-down CMC sits at VSS and the outputs and gates are parked at VCM. When PD falls the tail is off, the loads pull both outputs towards VDD, and the common-mode feedback must bring CMC up one clock at a time through Cr. `.venv/bin/python studies/ota/startup.py` runs the offset bench's deck without its `.ic`, from the operating point with PD high, releases PD at 200 ns and holds φC with PHC high and CM1 and CM2 clocked. It prints three times from the fall of PD: until the output common mode at the end of φA stays within 5 mV of VCM, until its waveform over a whole clock stays within 5 mV of the last clock's, and until GP − GN stays within 20 µV (1e-4 of Vr) of its last value. The runs below were made on the schematic with the design of 403f945 and signoff's headers, in /tmp, and are not committed. The ss_cold and ff_hot samples used signoff's headers with mismatch switched on and seeds 1 and 2.

| run | common mode over a clock, today | GP − GN, today | with 40 clocks of 25 ns first and PHC from 500 ns |
|---|---|---|---|
| tt | 2.3 µs | | 1.0 µs |
| ss_cold | 3.0 µs | | 1.1 µs |
| ff_hot | 2.2 µs | | 1.1 µs |
| tt samples 1 to 3 | 2.3 µs | 1.4 to 1.7 µs | 1.0 µs, 0.6 µs |
| ss_cold samples 1 and 2 | 3.3 and 3.6 µs | 2.2 µs, and not within the 50 clocks of the run | 1.1 and 1.6 µs, 0.8 and 2.4 µs |
| ff_hot samples 1 and 2 | 2.3 and 2.1 µs | 1.9 and 1.5 µs | 1.1 µs, 0.6 µs |

The OTA misses the 2 µs target at every corner. A larger Cr moves CMC faster per clock: 4 × 4 µm brought the start-up under 1 µs at every corner, but it raised ota_settling_residual at ss_cold from 0.035 to 0.17, and 3 × 3 µm to 0.20, so both were rejected. A larger Cc alone was slower (3.6 µs), and tying CMC to NB for 300 ns after PD was worse at ss_cold (2.5 µs), because NB sits up to 14 mV from CMC's final level there. The clock rate is the lever that costs the OTA nothing: 40 clocks of CM1 and CM2 at 25 ns after PD falls, with PHC from 500 ns, settle every run within 1.1 µs except ss_cold sample 2 (1.6 µs for the common mode and 2.4 µs for GP − GN). That is a requirement on the clocks cell, which must make such a burst from the 10 MHz CLK, and 20 clocks of 50 ns were not enough (2.1 µs at ss_cold). The OTA itself is left as it is.

Two steady-state effects make "within 5 mV of VCM" hard to read. At the end of φA the common mode sits at VCM plus CMC − NB, the mismatch of the tail against the loads, which is 3.5 mV at tt, 6.9 mV at ff_hot and up to 14.7 mV on the mismatch samples, so the end-of-φA criterion is not met at ff_hot and on tt sample 1 whatever the start-up does. Each time CM2 opens, the charge injected onto CMC lowers it by about 1.2 mV and the outputs rise by 8 mV at tt and up to 24 mV at ss_cold within the clock, which the "13 to 20 mV above VCM after 2 µs" of the first design also showed. The study therefore judges the common mode against its own last clock. The storage switch is also weak at ss_cold: about 90 µV of the offset is not stored on ss_cold sample 2 with the 2 µm switch, and a wider switch stores it but raises x0_ota at tt (9.6e-4 at 4 µm and 1.53e-3 at 8 µm on tt sample 2). ota_offset runs at tt only, so signoff does not see the ss_cold part.

## Layout, a first version

sugarcells/layout/ota.py draws the OTA of cells/ota.toml from the library's own cells. Every device stands in one row in its own guard ring, under a channel of met2 tracks with one track for each net, and Cos, Cc and Cr stand above the channel as lone mim_array units (a ring-less, shield-less option of the primitive that leaves every gallery GDS identical by KLayout's LayoutDiff). Each pin reaches its own net's track through a met3 stub and a via2, so no two nets cross on one layer. The two halves, and the channel with their nets swapped, are mirror images about the axis. The loads are one interdigitated diff_pair with two dummies at each end on the axis, and the tail is drawn as two mirrored halves of 18 fingers, which LVS merges into the schematic's one device of 36. The input pair and the cascodes are mos cells and not diff_pair cells, because the diff_pair primitive needs a length of at least 0.52 µm (the input pair's is 0.25 µm) and a common source (each cascode has its own). The bias mirrors are mos cells too, because their references are single fingers, which the finger rows cannot hold. Pins are labelled on met2 at the cell's edge with the schematic's names.

![the OTA's first layout](ota_layout.png)

The cell is 437 × 58 µm (25184 µm²). On a configuration of its own outside the converter's sign-off (`signoff run ... --only drc,lvs,pex` with the OTA as its only cell, in /tmp, on the working tree that was committed as a7a82a6, whose generator writes a GDS identical to it by LayoutDiff) it is clean in DRC with Magic's full deck, LVS matches its 46 devices and 17 ports with their sizes, the extraction holds about 1.6 pF of wiring, and every device is inside its ring (sugarcells/checks/rings.py). tests/test_ota_layout.py holds the pins, the mirror symmetry, the placement and the refusals.

The layout is not in the converter's library yet, because the extracted OTA does not work in the integrator. Its common-mode feedback sets the output common mode through Cc and Cr of 2 × 2 µm MIM (about 9 fF each), and a few femtofarads of wiring on CMC, with about 1 fF of coupling from the CM2 clock, move it. The runs below were made by hand at tt on extracted netlists with signoff's headers, in /tmp, not committed:

| netlist | settling_error | settling_residual |
|---|---|---|
| schematic | 0.168 % | 0.018 |
| first layout with its wiring removed | 0.140 % | 0.011 |
| first layout (CMC 163 fF of wiring, CM2 to CMC 8.7 fF) | the output common mode sat at 1.13 to 1.45 V in φC | |
| second layout | 0.569 % | 0.179 |
| second layout without the wiring on CMC | 0.430 % | 0.087 |
| layout of today (CMC 60 fF, CM2 to CMC 1.2 fF) | the bench refused it: φT from x = 0 ended at u = −1.437, no largest step | |
| Cc and Cr of 10 × 10 µm, schematic | 2.09 % | 0.092 |
| Cc and Cr of 10 × 10 µm, layout | 3.00 % | 0.173 |

ota_dc on today's extracted layout gave 71.3, 70.3 and 69.5 dB of least gain and 82.6, 77.5 and 85.5 µA at tt, ss_cold and ff_hot, and a change of 1/A of 5.83e-5 at ss_cold, over the 5e-5 row. Larger Cc and Cr make the common mode robust, but load the outputs so much that even the schematic misses both settling rows, and the start-up study above rejects a larger Cr for the same reason. The common-mode feedback needs a design change (its capacitor sizes with the bias current, or another scheme) before the layout can join the library, so step 7 goes on from here.

## Settling: the attempts of the first design

Each attempt was a run of the first ota_settling bench (the largest step only, φA from 2 to 47 % of the clock), at tt unless a corner is named, with one parameter file. The runs were made in /tmp during the session and are not committed. The first design had 16 × 2 µm input fingers at 0.5 µm, Cos 16 × 16 µm, Cc and Cr 4 × 4 µm and IBIAS 4 µA. Its settling time constant was 15 ns, where the budget asks for 8.7 ns.

| attempt | change | settling error |
|---|---|---|
| 1 | the first design | 5.9 % |
| 2 | Cos 24 × 24 µm, so that less of the loop is lost to the gate's capacitance | 5.0 % |
| 3 | input 12 × 2 µm at 0.35 µm, Cos 24 µm, Cc and Cr 3 × 3 µm | 2.6 % |
| 4 | as 3, with input 16 × 2 µm at 0.25 µm | 1.9 % |
| 5 | as 4, with IBIAS 4.5 µA and Cos 30 × 30 µm | 1.09 % (2.6 % at ss_cold) |
| 6 | as 5, with vcp_diode at 3 µm and the IBIAS switch as nfet_01v8_lvt. At ss_cold the nfet_01v8 switch had cut IBIAS to 3.6 µA | 1.04 % (1.28 % at ss_cold) |
| 7 | as 6, with one nfet as the storage switch and the gates started at VCM | 1.03 %, 1.28 %, 1.19 % at tt, ss_cold, ff_hot |
| 8 | as 7, with IBIAS 2.4 µA into one finger, ratios of 36 and 18, and Cc and Cr 2 × 2 µm: less bias current and more tail | 0.68 %, 0.72 %, 0.84 % |
| 9 | as 8, with vcn_diode at 5.5 µm and vcp_diode at 2.25 µm to balance the gain over the corners | 0.70 %, 0.73 %, 0.89 %, kept |

A first storage switch, a transmission gate of 2 µm lvt devices, gave most of the offset's spread: σ was 1.7e-3 units with it and 4.5e-4 with the single nfet. With a single nfet the gates' common mode follows the outputs' only slowly at ss_cold. When the gates started 0.3 V high, they still sat 0.17 V above VCM at the end of a 2 µs sampling clock, and settling read 1.66 % there. The benches therefore start GP and GN at VCM, where the OTA's power-down switches leave them. In the first design, the output moved on by about 15 % of its remaining error between 47 and 50 ns (tt), because Cos and the summing node's own capacitance stay on it. The error that the map sees is the one at the end of φA: the caps that leave the summing node then carry the charge that has not yet moved.

`make check-ota` holds the single-pole estimate τ = C_L/(f gm), which comes to 8.48 ns at tt against the 10.18 ns that the settling error of the largest step implies after the 65 ns φA (a ratio of 1.20, inside its limits of 1/1.4 to 1.4). The hand gain from the operating point at Vod = 0 is 71.38 dB against the bench's 71.39 dB. The next section gives its parts. It counts the coupling between the halves' top plates once, while in differential settling each half sees it twice, which moves τ from 8.48 to 8.53 ns.

## make check-ota

sugarcells/checks/ota_hand.py reads what ota_dc printed at tt, ss_cold and ff_hot and what ota_settling printed at tt, with the extracted array netlist that the benches wire. It fails when gain_db_max exceeds the error budget's 76.7 dB at any corner, when the gain at Vod = 0 at tt lies more than a factor 1.4 from A = gm_in Rn Rp/(Rn + Rp) of the printed operating point (Rn = (gm + gmbs)/(gds gds_in) of the nfet cascode over the input device, Rp the same of the pfet cascode over the load), or when the time constant φA/ln(1/settling_error) of the two largest steps lies more than a factor 1.4 from the single-pole estimate.

The estimate takes f = (Ci/(Ctot + Cstray)) Cos/(Cos + Cg). Ci and Ctot come from the array's unit counts and the kit's MIM capacitance CA (w + DW)(l + DW), where DW carries the perimeter, and Cg is the saturated gate capacitance 2/3 Cox W L of one input device. Cstray is the larger of the two halves' summing-node strays, the sum of the netlist's capacitor lines with exactly one end among that half's five top nets (a line with both ends among them lies inside the node, and a line to the other half's summing node is counted once, as if that node stood still). The load on each output is

    C_L = Ci (1 − f) + Cc + Cr + the comparator's 30 fF
          + Cox (Wn Ln + Wp Lp) of Ci's series switch, on in φA
          + the junction and overlap capacitance of the OTA's devices on that output.

The devices on an output are cascode_n, cascode_p and the pd_n park switch by their drain, and the storage switch and the output-side cmfb_n and cmfb_p switches by their source. Each adds area × cjs, the perimeter off the gate × cjsws, the gate edge × cjswgs and the overlap × cgdo of its strips as sugarcells.netlist.ota.junctions lays them, at zero bias, which overestimates them. Left out are the series switch's junctions and overlap, the extracted array's stray on the outputs, wiring outside the array and every pole but the first. The check prints the currents beside the budget's columns and never fails on them, and it fails on any missing file, line or corner, a figure that does not parse, or a netlist without the subcircuit, its capacitor lines or a summing-node net.

## Not done

- The layout in the converter's library, and every figure on an extracted OTA (step 7). A first layout is drawn and clean in DRC and LVS on its own, but its extracted common-mode feedback does not hold (see the layout section).
- A noise figure of the OTA: the budget's 0.80 mV of transfer noise assumes the OTA adds half as much again as kT/C, and no noise run was made.
- The storage switch in the converter's own clocks. The benches' sampling clock lasts 2 µs. `.venv/bin/python studies/ota/short_storage.py` reruns the offset deck with PHC closed only for the last 87 ns, the OTA open-loop before that. It moved x(0) by at most 8.3e-5 units over the three corners and three mismatch samples at tt, with the headers of the make test run at e118778. At x = 3/2 under the centred table it moved x(0) by at most 2.1e-5 units, with the headers of `make` on the working tree that was committed as d70447c. The clocks issue must still show the storage in the converter's real φC, with the state that a conversion leaves. The study was not rerun with the 65 ns φA and IBIAS 2.1 µA.
- The settling bench has ideal switches except Ci's series switch, so the residual's price holds for the OTA and the array alone. The real switches' resistances and injections come with map_fit (step 8).
- The offset bench's ideal run is numerically fragile: on a stand-in array with no stray on its plates it stops on a timestep too small as φT's φA closes (tests/test_ota_offset.py, listed as miss:ota_offset_ideal_run_without_strays). On the extracted array every one of the 30 samples ran.
- The crossings.
- The planted fault ota_tail_half_width. With the tail at 18 fingers instead of 36 the schematic settled to 0.196 % at tt and 0.166 % at ss_cold (settling_residual 0.042 and 0.047), by hand on the working tree after b3eea0e. The common-mode feedback drives the tail's gate, and the pfet loads set the current, so halving the tail changes little, and ota_settling will not catch the fault that the plan gives it.
