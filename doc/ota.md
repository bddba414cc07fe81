# The OTA

This is the converter's integrating amplifier, at schematic level (step 6 of the order of work). Its layout is step 7. The parameter file is cells/ota.toml, the netlist generator is sugarcells/netlist/ota.py, and the benches are benches/ota_dc.py and benches/ota_integrator.py. The figures below come from the `signoff run signoff/negbeta_adc.toml` of `make test` on a clean clone of d70447c, which took the benches to the centred voltage mapping of the third revision (Vod = Vr (x − 3/2)), unless a line names another run. cells/ota.toml has had its present sizes since e118778. The same figures are printed by every CI run in build/signoff/negbeta_adc/spec/.

## What it has to do

The error budget (doc/studies/error_budget.md) sets the targets:

| target | value | where it is judged |
|---|---|---|
| open-loop gain | at least 60 dB over the domain's range, Vod = ±1.5 Vr, at every corner (specification) | ota_gain/schematic |
| greatest gain | at most 76.7 dB, so that the edge two-cycle stays outside the images of x = 0 and x = 3 by the array's 3σ margins (findings T2 and U5) | make check-ota |
| gain flatness | 1/A within 5e-5 over the domain's range | ota_gain_spread/schematic |
| settling | 1 % at the end of a 45 ns φA for the largest step of the map | ota_settling/schematic |
| offset | \|x(0) − 3/2\| ≤ 0.0015 units at 3σ after offset storage, at x = 3/2 | ota_offset/schematic, 30 samples |
| current | 74.3 µA in the input devices and 10 µA of bias, 84.3 µA | printed (current_ua), listed |
| power-down | 5.5 nA for the OTA's devices at ff_hot | printed (powerdown_current_ua), listed |

The domain spans Vod = ±1.5 Vr, so each output moves at most 0.75 Vr (0.15 V at Vr = 0.2 V) from VCM = 0.9 V, which a telescopic cascode holds at 1.62 V with room to spare. A folded cascode would double the current, which the 150 µA row does not allow. In the sampling clock the OTA sits in unity gain behind its offset-storage capacitors, so its inputs sit at its output common mode, about 0.9 V. That rules out a pfet_01v8 input pair, so the pair is nfet_01v8.

## The circuit

Read with the netlist generator open (sugarcells/netlist/ota.py); device roles are the tables of cells/ota.toml.

- **Amplifier.** input (nfet_01v8, 16 fingers of 2 µm at 0.25 µm on each side) on a common tail. nfet cascodes (24 × 2 µm at 1 µm) and pfet cascodes (16 × 2 µm at 1 µm) under pfet loads (18 × 2 µm at 1 µm). GP drives the side of OUTN and GN that of OUTP, so Vod = OUTP − OUTN rises with GP − GN.
- **Bias.** IBIAS (2.4 µA) flows through ibias_switch (nfet_01v8_lvt, 2 µm) into the diode bias_n (one 2 µm finger at 1 µm). Its mirrors draw 2.4 µA from the pfet diode bias_p, which sets the loads' gate VBP, and 2.4 µA from the pfet diode vcp_diode (0.42/2.25 µm), which sets the pfet cascodes' gate VCP. A 2.4 µA copy of bias_p feeds the nfet diode vcn_diode (0.42/5.5 µm), which sets VCN. Each mirror output is a whole number of its reference's unit fingers, and the parameter file is refused otherwise. The tail has 36 of bias_n's fingers, 86.4 µA by design, and each load 18 of bias_p's, 43.2 µA.
- **Common-mode feedback.** Cc (2 × 2 µm MIM) runs from each output to CMC, the tail's gate. Cr (the same size) samples VCM against bias_n's gate NB on CM1 and lies beside Cc on CM2. In steady state CMC − NB equals the outputs' common mode less VCM, so the tail carries what the loads give and the outputs sit at VCM. The output-side switches are lvt transmission gates (1 µm), and the bias-side ones are nfet_01v8.
- **Offset storage.** Cos (30 × 30 µm MIM, about 1.8 pF) lies between each input pin (INP, INN, the summing nodes) and the gate of its input device. On PHC an nfet_01v8_lvt (2 µm) joins each gate to the output of its own side. The amplifier is then in unity gain, and Cos holds the offset with the summing node at VSUM. GP and GN are pins too, for the gain bench. The converter leaves them open.
- **Power-down.** PD opens the IBIAS path, pulls NB, VCN and CMC to VSS and VBP and VCP to VDD, and parks both outputs and both gates at VCM. The pfets that are then off with VDD across them (loads, pfet cascodes, bias_p, vcp_diode and the VCN source) are pfet_01v8 at L ≥ 0.25 µm, and the loader refuses anything else. The lvt pfets of the feedback's gates have both terminals near VCM.

Operating point at tt, Vod = 0 (ota_dc's op_ figures, on the side of OUTN):

| device | Id | gm | gds | gmbs |
|---|---|---|---|---|
| input | 40.3 µA | 0.810 mS | 24.3 µS | 0.174 mS |
| nfet cascode | 40.3 µA | 0.700 mS | 5.77 µS | 0.134 mS |
| pfet cascode | 40.3 µA | 0.386 mS | 1.82 µS | 0.086 mS |
| load | 40.3 µA | 0.393 mS | 8.33 µS | |

From these figures, Rn = (gm + gmbs)/(gds gds_in) of the nfet cascode over the input is 5.96 MΩ, and Rp of the pfet cascode over the load is 31.1 MΩ. So A = gm_in (Rn ∥ Rp) = 4049, or 72.15 dB, against 72.17 dB from the bench at that point. `make check-ota` (sugarcells/checks/ota_hand.py) computes this on every run and fails at a factor 1.4 either way.

## Benches

- **ota_dc** (benches/ota_dc.py). A proportional and integral servo drives GP and GN and holds Vod at −0.3, −0.15, 0, 0.15 and 0.3 V inside the domain's range (±1.5 Vr) and at ±0.6 V beyond it (±3 Vr), each point 10 mV below and above. gain_db and gain_db_max are the least and greatest gain inside the range, gain_spread the change of 1/A there, and gain_db_beyond the lesser of the two points beyond it, printed only. The gain is ΔVod over the change of the servo's drive, so no 0.9 V node needs to be read to a microvolt. This is the gain from the gates, and in the integrator Cos and the gates' own capacitance lower it by a few per cent more. The feedback clocks run for 3 µs. CM2 then stays closed and Cc and Cr hold the charge they converged to, which keeps clock edges out of the plateaus. The bench also averages the current from VDD over the last plateau, and runs an operating point with PD high and IBIAS still driven, its source cut off as the pin reaches VDD.
- **ota_settling and ota_offset** (benches/ota_integrator.py). The OTA works in the integrator, wired as benches/array_map.py wires the extracted cap_array. Ci's series switch is an lvt transmission gate of 12.8 µm inside the loop (finding T4), and every other integrator switch is ideal. An ideal comparator decides the bits, with 30 fF on each output for its input. The sampling clock lasts 2 µs, while the feedback converges and the OTA stores its offset. Ci then leaves its reset with its plates at VCM and VSUM, and φT and two bit clocks follow. CM2 closes with every φA, φT's among them, and CM1 with every φB. settling takes the largest step of the map, u = −3/2 to +3/2 (AIN = VREFN, x(0) = 0 and x(1) = 3). φT itself moves u from 0 to −3/2 under the centred table, so φT's clock is given the slow length, and only the step to u(1) runs at 10 MHz. It is compared with the same run clocked 10 times slower, and the settling error is the difference of u(1) between the two runs over the slow run's step. Left at 10 MHz, φT's own unsettled error was carried into u(1) and roughly doubled the figure, which then was not the error of one transfer. offset prints x(0) − 3/2 at x = 3/2 (AIN = VREFN + 1.5 Vr), where u(0) = 0 and the common gain factor scales nothing (finding U3). It runs the same deck again with an ideal amplifier (gain 1e6, a pole at 1 GHz of gain-bandwidth, output common mode at VCM) in the OTA's place and prints that as x0_array, the array's own part, and the difference as x0_ota.

## Figures

From the run named above. Each row's figure is printed by its bench under the name in brackets.

| figure | tt | ss_cold | ff_hot | target |
|---|---|---|---|---|
| least gain inside the domain's range (gain_db) | 71.4 dB | 71.9 dB | 68.6 dB | ≥ 60 dB, met |
| greatest gain inside it (gain_db_max) | 72.2 dB | 72.8 dB | 69.7 dB | ≤ 76.7 dB, met |
| change of 1/A inside it (gain_spread) | 2.26e-5 | 2.59e-5 | 4.42e-5 | ≤ 5e-5, met |
| gain at Vod = −0.6 and +0.6 V, beyond the range | 67.8 and 68.2 dB | 64.6 and 63.5 dB | 63.5 and 65.6 dB | printed |
| settling error, largest step (settling_error) | 0.70 % | 0.62 % | 0.85 % | 1 %, met |
| settling error, step from u = −1/2 (settling_error_small) | 0.65 % | 0.46 % | 0.78 % | printed |
| difference of the two (settling_spread) | 4.7e-4 | 1.59e-3 | 7.1e-4 | 5e-4 in the budget, not met at ss_cold and ff_hot |
| current from VDD and IBIAS (current_ua) | 92.5 µA | 87.7 µA | 94.9 µA | 84.3 µA, not met |
| power-down current (powerdown_current_ua) | 0.05 nA | 0.02 nA | 10.9 nA | 5.5 nA, not met at ff_hot |

The gain points are those of the same OTA that the second revision measured over Vod = 0 to 0.6 V. At ±0.6 V the output at 0.6 V leaves the nfet cascode little Vds at ff_hot, because the input pair's source rides at VCM − Vgs, and at ss_cold the output at 1.2 V leaves the pfet load and cascode about 0.42 V between them, so the gain falls by 4 to 9 dB there. Inside ±0.3 V it falls by at most 1.1 dB, and the change of 1/A meets the budget's 5e-5 at every corner, where the one-sided range of the second revision gave 1.6e-4 to 4.2e-4 (finding U1). The error budget runs these points through the model with the estimator (doc/studies/error_budget.md).

The settling error of a small step differs from that of the largest step by more than the budget's 5e-4 at ss_cold and ff_hot. A settling error that changes with the step acts like a gain that varies with the state, which the estimator does not absorb. `studies/budget/settling_spread.py` puts its cost at 0.054 (tt), 0.151 (ss_cold) and 0.078 (ff_hot) of the decode limit, with the error taken linear in the step (doc/studies/error_budget.md, "Settling"). No row holds this figure, so it stands in signoff/pending as miss:ota_settling_spread.

### Offset

ota_offset over 30 mismatch samples at tt gave x(0) − 3/2 at x = 3/2 with a mean of 1.4e-5 units and σ = 6.31e-4, so mean ± 3σ runs from −1.88e-3 to +1.91e-3 against the row's ±1.5e-3. The same samples with an ideal amplifier (x0_array) give a mean of −1.84e-4 and σ = 6.23e-4, and the difference that is the OTA's own (x0_ota) a mean of 1.98e-4 and σ = 3.24e-4, which is inside the row at ±3σ (−7.7e-4 to +1.17e-3). At x = 3/2 Cf0 delivers 2 units, Cf1 −3 and Cs +1, and these cancel only for exact ratios, so the array's part is the input offset that the MIM mismatch of those three groups gives. The RSS of their unit spreads at 8 µm, σu sqrt(3)/3 for Cs, σu sqrt(12)/6 for Cf0 and σu sqrt(18)/6 for Cf1 with σu = 4.7e-3/8.15, is 6.2e-4, as measured. The error budget counts this in its capacitor mismatch share (finding U6), and the row, as the plan defines it, reads it again. The row stays open with these figures. At AIN = VREFN, where the second revision measured it, the centred map reads u(0) = −3/2 and the figure would carry 1.5 (1 − g) (finding U3).

`.venv/bin/python studies/ota/sample_common_mode.py` runs array_map's deck (ideal switches and amplifier, no mismatch) at tt on the extracted array and the header that signoff wrote for array_map, so signoff must have run first. On the header and extracted array of `make` on the working tree that was committed as d70447c (the clean clone's array_map prints the same errors at 0, 0.4, 1.5 and 3) it gives the array's own error of x(0):

| x | 0 | 0.4 | 1.5 | 2.2 | 3 |
|---|---|---|---|---|---|
| error of x(0) | +4.11e-4 | +2.56e-4 | −1.69e-4 | −4.40e-4 | −7.49e-4 |

A straight line fits these to 1.4e-8 rms: 4.105e-4 − 3.864e-4 x, a gain and offset error of the sample that the estimator does not see. With both halves' Cs sampling VCM (x = 1/2, no common-mode step on φT) the error is +2.17e-4, the line's own value there, so the offset at x = 1/2 comes from the extracted array's ratios and the slope from the common-mode step that Cs of P alone puts on the summing nodes (finding U2). The worst end, 7.5e-4 at x = 3, is 0.064 of the decode limit. The error budget takes this line as its share for the sample's common-mode step.

![settling of the largest step at the three corners](ota_settling.png)

The plot comes from `.venv/bin/python studies/ota/plot_settling.py`, which read the waveforms of the run named at the top.

## Settling: the attempts

Each attempt was a run of ota_settling, at tt unless a corner is named, with one parameter file. The runs were made in /tmp during the session and are not committed. The first design had 16 × 2 µm input fingers at 0.5 µm, Cos 16 × 16 µm, Cc and Cr 4 × 4 µm and IBIAS 4 µA. Its settling time constant was 15 ns, where the budget asks for 8.7 ns.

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

`make check-ota` holds the single-pole estimate τ = C_L/(f gm), which came to 7.54 ns at tt against the 9.06 ns that the settling error implies (a ratio of 1.20, inside its limits of 1/1.4 to 1.4). The hand gain from the operating point at Vod = 0 is 72.15 dB against the bench's 72.17 dB. It takes the array's units, the summing node's stray in the extracted array (about 760 fF per half, 500 fF of it to VSS, which lowers f by 17 %), Cos, the comparator's 30 fF, the feedback's capacitors, the series switch's channel and the OTA's drain capacitances, and compares the result with the τ that the bench's settling error implies.

## Not done

- The layout, and every figure on an extracted OTA (step 7).
- A noise figure of the OTA: the budget's 0.80 mV of transfer noise assumes the OTA adds half as much again as kT/C, and no noise run was made.
- The storage switch in the converter's own clocks. The benches' sampling clock lasts 2 µs. `.venv/bin/python studies/ota/short_storage.py` reruns the offset deck with PHC closed only for the last 87 ns, the OTA open-loop before that. It moved x(0) by at most 8.3e-5 units over the three corners and three mismatch samples at tt, with the headers of the make test run at e118778. At x = 3/2 under the centred table it moved x(0) by at most 2.1e-5 units, with the headers of `make` on the working tree that was committed as d70447c. The clocks issue must still show the storage in the converter's real φC, with the state that a conversion leaves.
- Wake: after power-down the feedback starts with CMC at VSS, and the outputs rise to VDD. In the settling runs of attempt 6, which started that way, it converged to within 10 mV of VCM in about 1.5 µs at all three corners. With the 2 × 2 µm capacitors of the kept design (attempt 8), the output common mode was still 13 to 20 mV above VCM after 2 µs. The committed benches start CMC at 0.65 V instead. This start-up counts in the 5 µs wake time, and no wake bench measures it yet.
- The crossings.
