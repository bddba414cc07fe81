* Five groups of a few units each, written for the tests in the form Magic extracts cap_array
.subckt cap_array CI_TOP CI_BOT CK_TOP CK_BOT CF0_TOP CF0_BOT CF1_TOP CF1_BOT CS_TOP CS_BOT VSS
X0 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X1 CK_TOP CK_BOT sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X2 CF0_TOP CF0_BOT sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X3 CF1_TOP CF1_BOT sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X4 CI_TOP CI_BOT sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X5 CF1_TOP CF1_BOT sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X6 CS_TOP CS_BOT sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X7 CF1_TOP CF1_BOT sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X8 CF0_TOP CF0_BOT sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X9 CK_TOP CK_BOT sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X10 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6 w=6
Cw0 CI_TOP CI_BOT 3.6e-15
Cw1 CI_TOP VSS 2.2e-14
Cw2 CI_TOP CK_TOP 1.4e-15
Cw3 CI_BOT untied_substrate 1.7e-14
Cw4 CK_BOT CK_TOP 7.5f
Cw5 CK_TOP VSS 3.4e-14
Cw6 CK_BOT untied_substrate 2.6e-14
Cw7 CF0_TOP CF0_BOT 6.1e-15
Cw8 CF0_TOP CF1_TOP 9e-16
Cw9 CF0_TOP VSS 2.9e-14
Cw10 CF0_BOT untied_substrate 2.3e-14
Cw11 CF1_BOT CF1_TOP 8.8e-15
Cw12 CF1_TOP VSS 4.1e-14
Cw13 CF1_BOT untied_substrate 3.5e-14
Cw14 CS_TOP CS_BOT 3.3e-15
Cw15 CS_TOP VSS 1.9e-14
Cw16 CS_BOT CF1_BOT 1.2e-15
Cw17 CS_BOT untied_substrate 1.5e-14
Cw18 VSS untied_substrate 1.6e-13
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cap_array
