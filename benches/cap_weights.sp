cap_weights: plate-to-plate capacitance of each group of cap_array

* Each group's top plate is driven in turn by 1 V AC at 1 MHz with every
* other net at AC ground, so the current into its bottom plate is j w C of
* that group alone and couplings between groups do not enter. The current
* out of the driving source gives all the capacitance on that plate, so the
* run also prints each plate's stray (all but its own partner plate). The
* bottom plates are then driven in turn for their strays. The top plates sit
* near the integrator's summing node at vdd/3 and the bottom plates at
* mid-supply; the kit's MIM model has no voltage coefficient, so the bias
* only sets a realistic operating point.

xdut ci_top ci_bot ck_top ck_bot cf0_top cf0_bot cf1_top cf1_bot cs_top cs_bot 0 cap_array

vci_top ci_top 0 dc {vdd/3} ac 0
vci_bot ci_bot 0 dc {vdd/2} ac 0
vck_top ck_top 0 dc {vdd/3} ac 0
vck_bot ck_bot 0 dc {vdd/2} ac 0
vcf0_top cf0_top 0 dc {vdd/3} ac 0
vcf0_bot cf0_bot 0 dc {vdd/2} ac 0
vcf1_top cf1_top 0 dc {vdd/3} ac 0
vcf1_bot cf1_bot 0 dc {vdd/2} ac 0
vcs_top cs_top 0 dc {vdd/3} ac 0
vcs_bot cs_bot 0 dc {vdd/2} ac 0

.control
set omega = 6.283185307179586e6

* top plates in turn: ac1 to ac5
alter @vci_top[acmag] = 1
ac lin 1 1e6 1e6
let ci_ff = imag(i(vci_bot)) / $omega * 1e15
let ci_top_stray_ff = -imag(i(vci_top)) / $omega * 1e15 - ci_ff
alter @vci_top[acmag] = 0

alter @vck_top[acmag] = 1
ac lin 1 1e6 1e6
let ck_ff = imag(i(vck_bot)) / $omega * 1e15
let ck_top_stray_ff = -imag(i(vck_top)) / $omega * 1e15 - ck_ff
alter @vck_top[acmag] = 0

alter @vcf0_top[acmag] = 1
ac lin 1 1e6 1e6
let cf0_ff = imag(i(vcf0_bot)) / $omega * 1e15
let cf0_top_stray_ff = -imag(i(vcf0_top)) / $omega * 1e15 - cf0_ff
alter @vcf0_top[acmag] = 0

alter @vcf1_top[acmag] = 1
ac lin 1 1e6 1e6
let cf1_ff = imag(i(vcf1_bot)) / $omega * 1e15
let cf1_top_stray_ff = -imag(i(vcf1_top)) / $omega * 1e15 - cf1_ff
alter @vcf1_top[acmag] = 0

alter @vcs_top[acmag] = 1
ac lin 1 1e6 1e6
let cs_ff = imag(i(vcs_bot)) / $omega * 1e15
let cs_top_stray_ff = -imag(i(vcs_top)) / $omega * 1e15 - cs_ff
alter @vcs_top[acmag] = 0

* bottom plates in turn: ac6 to ac10
alter @vci_bot[acmag] = 1
ac lin 1 1e6 1e6
let ci_bot_stray_ff = -imag(i(vci_bot)) / $omega * 1e15 - ac1.ci_ff
alter @vci_bot[acmag] = 0

alter @vck_bot[acmag] = 1
ac lin 1 1e6 1e6
let ck_bot_stray_ff = -imag(i(vck_bot)) / $omega * 1e15 - ac2.ck_ff
alter @vck_bot[acmag] = 0

alter @vcf0_bot[acmag] = 1
ac lin 1 1e6 1e6
let cf0_bot_stray_ff = -imag(i(vcf0_bot)) / $omega * 1e15 - ac3.cf0_ff
alter @vcf0_bot[acmag] = 0

alter @vcf1_bot[acmag] = 1
ac lin 1 1e6 1e6
let cf1_bot_stray_ff = -imag(i(vcf1_bot)) / $omega * 1e15 - ac4.cf1_ff
alter @vcf1_bot[acmag] = 0

alter @vcs_bot[acmag] = 1
ac lin 1 1e6 1e6
let cs_bot_stray_ff = -imag(i(vcs_bot)) / $omega * 1e15 - ac5.cs_ff
alter @vcs_bot[acmag] = 0

* weights against Ci, and beta = Ck/Ci - 1
let ci = ac1.ci_ff
let beta = ac2.ck_ff / ci - 1
let cf0_ratio = ac3.cf0_ff / ci
let cf1_ratio = ac4.cf1_ff / ci
let cs_ratio = ac5.cs_ff / ci
echo "ci_ff = $&ac1.ci_ff"
echo "ck_ff = $&ac2.ck_ff"
echo "cf0_ff = $&ac3.cf0_ff"
echo "cf1_ff = $&ac4.cf1_ff"
echo "cs_ff = $&ac5.cs_ff"
echo "ci_top_stray_ff = $&ac1.ci_top_stray_ff"
echo "ck_top_stray_ff = $&ac2.ck_top_stray_ff"
echo "cf0_top_stray_ff = $&ac3.cf0_top_stray_ff"
echo "cf1_top_stray_ff = $&ac4.cf1_top_stray_ff"
echo "cs_top_stray_ff = $&ac5.cs_top_stray_ff"
echo "ci_bot_stray_ff = $&ac6.ci_bot_stray_ff"
echo "ck_bot_stray_ff = $&ac7.ck_bot_stray_ff"
echo "cf0_bot_stray_ff = $&ac8.cf0_bot_stray_ff"
echo "cf1_bot_stray_ff = $&ac9.cf1_bot_stray_ff"
echo "cs_bot_stray_ff = $&ac10.cs_bot_stray_ff"
echo "beta = $&beta"
echo "cf0_ratio = $&cf0_ratio"
echo "cf1_ratio = $&cf1_ratio"
echo "cs_ratio = $&cs_ratio"
.endc

.end
