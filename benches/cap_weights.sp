cap_weights: capacitance of every group of both halves of cap_array, and the couplings between them

* Each of the 20 plate nets is driven alone by 1 V AC at 1 MHz with every other
* net at AC ground. The current into another net is then j w C between the two,
* and the current out of the source is all capacitance on the driven plate, so
* the 20 runs give the whole capacitance matrix of the array. Top plates sit
* near the summing node at vdd/3 and bottom plates at mid-supply.

xdut ci_p_top ci_p_bot ci_n_top ci_n_bot ck_p_top ck_p_bot ck_n_top ck_n_bot
+ cf0_p_top cf0_p_bot cf0_n_top cf0_n_bot cf1_p_top cf1_p_bot cf1_n_top cf1_n_bot
+ cs_p_top cs_p_bot cs_n_top cs_n_bot 0 cap_array

vci_p_top ci_p_top 0 dc {vdd/3} ac 0
vci_p_bot ci_p_bot 0 dc {vdd/2} ac 0
vci_n_top ci_n_top 0 dc {vdd/3} ac 0
vci_n_bot ci_n_bot 0 dc {vdd/2} ac 0
vck_p_top ck_p_top 0 dc {vdd/3} ac 0
vck_p_bot ck_p_bot 0 dc {vdd/2} ac 0
vck_n_top ck_n_top 0 dc {vdd/3} ac 0
vck_n_bot ck_n_bot 0 dc {vdd/2} ac 0
vcf0_p_top cf0_p_top 0 dc {vdd/3} ac 0
vcf0_p_bot cf0_p_bot 0 dc {vdd/2} ac 0
vcf0_n_top cf0_n_top 0 dc {vdd/3} ac 0
vcf0_n_bot cf0_n_bot 0 dc {vdd/2} ac 0
vcf1_p_top cf1_p_top 0 dc {vdd/3} ac 0
vcf1_p_bot cf1_p_bot 0 dc {vdd/2} ac 0
vcf1_n_top cf1_n_top 0 dc {vdd/3} ac 0
vcf1_n_bot cf1_n_bot 0 dc {vdd/2} ac 0
vcs_p_top cs_p_top 0 dc {vdd/3} ac 0
vcs_p_bot cs_p_bot 0 dc {vdd/2} ac 0
vcs_n_top cs_n_top 0 dc {vdd/3} ac 0
vcs_n_bot cs_n_bot 0 dc {vdd/2} ac 0

.control
set omega = 6.283185307179586e6
set nets = ( ci_p_top ci_p_bot ci_n_top ci_n_bot ck_p_top ck_p_bot ck_n_top ck_n_bot cf0_p_top cf0_p_bot cf0_n_top cf0_n_bot cf1_p_top cf1_p_bot cf1_n_top cf1_n_bot cs_p_top cs_p_bot cs_n_top cs_n_bot )

* one run per driven net, ac1 to ac20
foreach net $nets
  alter @v{$net}[acmag] = 1
  ac lin 1 1e6 1e6
  alter @v{$net}[acmag] = 0
end

* group capacitance and plate strays
let value = 0
let top = 1
foreach group ci ck cf0 cf1 cs
  foreach half p n
    let bottom = top + 1
    let {$group}_{$half}_ff = imag(ac{$&top}.i(v{$group}_{$half}_bot)) / $omega * 1e15
    let value = {$group}_{$half}_ff
    echo "{$group}_{$half}_ff = $&value"
    let value = -imag(ac{$&top}.i(v{$group}_{$half}_top)) / $omega * 1e15 - {$group}_{$half}_ff
    echo "{$group}_{$half}_top_stray_ff = $&value"
    let value = -imag(ac{$&bottom}.i(v{$group}_{$half}_bot)) / $omega * 1e15 - {$group}_{$half}_ff
    echo "{$group}_{$half}_bot_stray_ff = $&value"
    let top = top + 2
  end
end

* each half against its own Ci
foreach half p n
  let value = ck_{$half}_ff / ci_{$half}_ff - 1
  echo "beta_{$half} = $&value"
  let value = cf0_{$half}_ff / ci_{$half}_ff
  echo "cf0_ratio_{$half} = $&value"
  let value = cf1_{$half}_ff / ci_{$half}_ff
  echo "cf1_ratio_{$half} = $&value"
  let value = cs_{$half}_ff / ci_{$half}_ff
  echo "cs_ratio_{$half} = $&value"
end

* both halves summed, as the differential integrator adds them
let ci_sum = ci_p_ff + ci_n_ff
let cf0_sum = cf0_p_ff + cf0_n_ff
let cf1_sum = cf1_p_ff + cf1_n_ff
let beta = (ck_p_ff + ck_n_ff) / ci_sum - 1
echo "beta = $&beta"

* edges of the centred map u(n+1) = term_high b + term_low (1 - b) - beta u
* edge_top is the two-cycle's top less the image of x = 3 and edge_bottom the image
* of x = 0 less its bottom, so both are positive while the two-cycle lies outside.
* Cs of N never moves, so the sample is u(0) = cs_weight (x - 1/2) + term_low.
let term_low = (cf0_sum - cf1_sum) / ci_sum
let term_high = (2 * cf0_sum - cf1_sum) / ci_sum
let cs_weight = 2 * cs_p_ff / ci_sum
let cycle_square = beta * beta - 1
let edge_top = (beta * term_high - term_low) / cycle_square - (2.5 * cs_weight + term_low)
let edge_bottom = (-0.5 * cs_weight + term_low) - (beta * term_low - term_high) / cycle_square
echo "edge_top = $&edge_top"
echo "edge_bottom = $&edge_bottom"

* the input's gain against the reference terms
let edge_gain = 2 * cs_p_ff / (cf1_sum - cf0_sum)
echo "edge_gain = $&edge_gain"

* largest couplings, from the run of the lower net
* Nets 2k and 2k + 1 (from 0) are the plates of one group, and k is even in P.
let coupling = 0
let coupling_max_ff = 0
let coupling_pn_max_ff = 0
set coupling_max_nets = none
set coupling_pn_max_nets = none
let first = 0
foreach net $nets
  let run = first + 1
  let second = 0
  foreach other $nets
    if second > first & floor(second / 2) <> floor(first / 2)
      let coupling = imag(ac{$&run}.i(v{$other})) / $omega * 1e15
      if coupling > coupling_max_ff
        let coupling_max_ff = coupling
        set coupling_max_nets = "$net $other"
      end
      if floor(second / 2) % 2 <> floor(first / 2) % 2 & coupling > coupling_pn_max_ff
        let coupling_pn_max_ff = coupling
        set coupling_pn_max_nets = "$net $other"
      end
    end
    let second = second + 1
  end
  let first = first + 1
end
echo "coupling_max_ff = $&coupling_max_ff"
echo "coupling_max_nets: $coupling_max_nets"
echo "coupling_pn_max_ff = $&coupling_pn_max_ff"
echo "coupling_pn_max_nets: $coupling_pn_max_nets"
.endc

.end
