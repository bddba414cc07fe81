* Two groups written for the tests, in the form Magic extracts cap_array
.subckt cap_array CI_TOP CI_BOT CK_TOP CK_BOT VSS
X0 CI_TOP CI_BOT sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X1 CK_TOP CK_BOT sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X2 CK_TOP CK_BOT sky130_fd_pr__cap_mim_m3_1
+ l=6 w=6
X3 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=6 w=6
Cw0 CI_BOT CI_TOP 4.2e-15
Cw1 CI_TOP CK_TOP 1.1e-15
Cw2 CI_TOP VSS 2.05e-14
Cw3 CI_BOT VSS 1.5e-14
Cw4 CI_BOT untied_substrate 5.3e-15
Cw5 CK_BOT CK_TOP 8f
Cw6 CK_TOP VSS 3.1e-14
Cw7 CK_BOT untied_substrate 1.2e-14
Cw8 VSS untied_substrate 1e-13
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cap_array
