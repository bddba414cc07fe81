# Second review cases

Six cases were raised from a reading of the first, single-ended plan, with nothing simulated. Almost none of the parts they concern is built, so each case was tried on the reference map, x(n+1) = s(1 + (β - 1) b(n)) - β x(n) with s = 3, β = 5/3, L = 13 and the domain [0, s], perturbed in the way the case describes, or written out as plain arithmetic. Every figure below comes from

    .venv/bin/python studies/review2/run_all.py

which took 11 s on the development machine, and each case script also runs on its own. The perturbed single-ended map is written out in studies/review2/negbeta.py, and its constants, bound and decoder come from the reference model `sugarcells.model`, whose tests reproduce the nine bit sequences of Table 1 (section 5) of "Circuit Implementation of an A/D Converter Based on the Negative β-Map with a Discrete-Time Integrator". Unperturbed, the map gives a worst error of 0.167 of the decode_error limit at every θ. Errors are given as fractions of that limit and voltages at 0.3 V per domain unit. We sweep 300001 inputs over the domain and take the worst.

We keep these runs as the record of that review, and they are not ported to the later plans. They run the single-ended, uncentred map of the first plan, so since the third revision centred the reference model's state (Vod = Vr (x − 3/2)) they decode with the model's `decode_uncentred`, the radix form of that uncentred map, and not with the converter's centred decoder. `run_all.py` gave the same figures on the working tree that centred the model as before it (0.167 of the limit unperturbed at every θ).

Step numbers are those of the order of work in [design_review.rst](design_review.rst), whose table gives each case's severity and covering step. The second revision of the architecture took the rules below into the design itself: the fully differential integrator answers case 1, offset storage in the OTA case 2, VCM sampling in the sampling clock with one feedback factor for every transfer case 3, and START captured on a rising CLK edge case 4. The figures are those of the single-ended map at 0.3 V per unit and were not rerun for the differential integrator, whose domain unit the error budget will set.

| case | verdict | part (step) | main figure |
|---|---|---|---|
| 1. stray on Ck's switched plate | holds | differential array (4), integrator (8), map_fit (11) | 0.80 fF uses the whole limit |
| 2. OTA offset | holds | error budget (2), OTA (6) | threshold moves 2.875 Vos, 1.02 mV uses the θ-end margin |
| 3. first φA after sampling | holds | switches (8), clocks (9) | one unit on x(1), 86 times the limit |
| 4. START and BIT edges | holds | clocks (9), benches (11) | a one-clock slip gives 85 to 108 times the limit |
| 5. power-down states | holds | clocks and power-down (9), powerdown bench (11) | 17.5 µm of off minimum-length pfet fills the row |
| 6. wake_time on a stuck BIT | holds | wake bench (11) | thirteen zeros decode 0.042 of the limit from 9/8 |

## 1. Stray capacitance on Ck's switched plate

A single-ended integrator has no inverted copy of the output, so to subtract Ck x(n) one plate of Ck must take the output on late φB and join the summing node on φA. Any capacitance from that node to a fixed potential is charged and emptied in the same way as Ck, so it adds to β at 1/Ci per farad. cap_weights measures the plate-to-plate capacitance of the array alone and cannot see it.

Every number of the case checks out (case1_ck_stray.py). With Ck = 400 fF, Ci = 150 fF and 10 fF of stray, β = 1.7333 and input 0 runs 0, 3, -0.2. Because Cf0 and Cf1 still give 3 and 2, the map becomes a negative β-map with s = 2.727 on [0.0998, 2.827], and both ends of [0, 3] fall outside it. A decoder that knows the true β and both reference terms still decodes input 0 0.1008 off (3.4 % of the domain), and input 3 is worse at 14.9 times the limit. With our Ci of 226.8 fF (three 75.6 fF units by the kit's model), a stray of 0.80 fF uses the whole limit, whether the decoder uses 5/3 or the true β, so the estimator does not help here. For scale, the extracted netlist of cap_array (from `make signoff`) shows tens of femtofarads from every plate net to VSS and the substrate, and up to a few femtofarads between nets of different groups, before any switch is added.

The case holds. Rule for the switches and the integrator:

- Ck is connected so that no stray capacitance on its switched plate reaches the summing node. The fully differential integrator with Ck sampling the opposite output does this, at the cost of a second array and common-mode feedback, which the error budget weighs.
- A single-ended Ck is used only if the budget shows the whole capacitance of its switched node (switch junctions, wiring, the plate's own parasitics and couplings to other groups' nets) inside its share of that 0.80 fF at every corner.
- Plates are assigned so that couplings between groups join nets that move together in both phases.
- The β that the integrator realises is measured on the extracted integrator with its switches, not taken from cap_weights.

## 2. OTA offset

An offset Vos at the OTA input moves the virtual ground. Cf0, Cf1 and Ck each move a plate from its parked level onto the virtual ground once a cycle, so x(n+1) gains (6 + 9 + 8)/3 Vos = 23/3 Vos. A constant term in the map shifts its domain by the term over 1 + β (which is Ck/Ci), so against the domain the threshold moves by 23/8 = 2.875 Vos. The θ ends allow 2.93 mV of outward threshold (the decode limit less the bound sγ^L/2), which is 1.02 mV of Vos.

The run (case2_ota_offset.py) confirms the case. With only the threshold moved, 1 mV gives 0.98 of the limit at the end it pushes outward. How the sample reaches Ci adds a term of its own. With Cs parked like Cf0 and Ci reset to zero charge, x(1) gains 2 Vos and the limit is reached at 1.13 mV, and with a sample free of offset it is reached at 0.64 mV. The comparator's offset takes from the same 2.93 mV one for one.

The case holds. The first plan listed OTA offset among the budget's shares, but no row measures it and decode_error runs without mismatch in CI. Rule for the budget and the OTA:

- The OTA gets a project row ota_offset (30 samples, 3σ) with its limit from the error budget.
- The budget counts OTA offset at 23/8, the sampling path's term once Cs's switching is fixed, and comparator offset at 1 against the 2.93 mV. This leaves the OTA well under 1 mV, and if a plain input pair cannot hold that, the integrator auto-zeroes the OTA.
- The summing-node plates of Cf0, Cf1 and Ck are parked in φB on the node that drives the OTA's non-inverting input, because any DC difference from the virtual ground acts as offset.

## 3. The first φA after sampling

While φC is high for the START clock, Ci is reset and Cs samples the input. Ci is free only after φC falls, so Cs reaches it on the first φA of the next clock. There φP = φA·not(φC) is high, and Cf0 and Cf1 deliver their reference charge, 0.3 (2b - 1) V with the bit left in the latch, onto the sample.

The run (case3_first_phase.py) lists the phases and puts one unit on x(1). The worst error is 86 times the limit (a third of the domain), and a third of the inputs start outside [0, 3]. The case gives only the reference part. Ck also delivers -β times what it sampled in the START clock, which vanishes only if the reset output sits at the domain centre, and every 10 mV away from the centre adds 16.7 mV (4.7 times the limit).

The case holds. convert would catch it at once in step 11, but the clocks and switches are drawn before that. Rule for the clocks and switches:

- On the φA that moves Cs onto Ci, Cf0, Cf1 and Ck stay off the summing node, and Ck holds no charge from the START clock.
- φP is low from the rising edge of φC to the end of that transfer φA, for example φP = φA·not(φC)·not(φT) with φT the first φA after φC.
- The switches bench shows x(1) equal to the input within the budget's share at each corner.

## 4. START and BIT against CLK

START is to be high for one clock, with no CLK edge that captures it, and BIT is specified from the falling edge of φB, which is internal. A user sees only CLK, START and BIT. If START is taken a clock early or late, or the bits are framed from the wrong edge, the decoder reads a stream one clock off.

The run (case4_start_edge.py) decodes streams framed one clock late or early. The median error is 85 to 108 times the limit and the worst is the whole domain (256 times).

The case holds. Rule for the clocks and the benches:

- The clocks cell captures START on the rising edge of CLK and makes φC from the captured value.
- The datasheet gives START's setup and hold against that edge and, for bit n, the CLK edge after which BIT is valid and how long it holds. The clocks bench measures these at ss_cold and ff_hot.
- convert and wake drive START and read BIT against CLK edges only, never against φB.

## 5. Power-down states

The powerdown_current row asks for the current with PD asserted and the clock stopped, and the planned bench takes one state (CLK low). Wherever PD does not force the logic, which pfets are off depends on CLK, START and SEL[1:0], which give 16 states, and on the SR latch if PD leaves it free. A minimum-length pfet_01v8 leaks 32 to 57 nA/µm at ff_hot, so 17.5 to 31 µm of it that is off only with CLK high fills the whole row and is never seen by a bench with CLK low (case5_powerdown_states.py).

The case holds, with one correction. BIT is an output, so a bench cannot set its state. The latch state comes from the design and should be forced by PD. Rule for the clocks, power-down and the bench:

- PD forces every internal node to a fixed state whatever CLK, START and SEL do, the SR latch included (BIT low).
- Every pfet that is off in any power-down state is drawn at L ≥ 0.25 µm or as hvt.
- The powerdown bench takes the operating point in all 16 states of CLK, START and SEL[1:0], reports the worst, and its cost goes into doc/ci-budget.md.

## 6. wake_time on a stuck BIT

wake_time is the time to the first bit of the first conversion that decodes within the limit, and a converter that is not working yet often holds BIT constant. The claim checks out (case6_wake_fixed_point.py). The fixed point of the b = 0 branch is s/(1 + β) = 9/8 = 1.125, below every θ in [1.2, 1.8], so the true stream of that input is thirteen zeros. Thirteen zeros decode to 1.12451, 0.042 of the limit away, so any input from 1.1128 to 1.1362 passes with BIT stuck low. The b = 1 branch, which the case leaves out, does the same. Its fixed point 15/8 = 1.875 lies above every θ, and inputs from 1.8638 to 1.8872 pass with BIT stuck high.

The case holds, and stuck high is a second instance of it. It matters more once PD resets the latch as case 5 asks, because BIT then starts low. Rule for the wake bench:

- The wake input keeps well away from 9/8 and 15/8, and its thirteen bits hold both values at every θ (x = 0.5 does).
- wake_time counts from the first conversion after which every conversion of the run decodes within the limit.
