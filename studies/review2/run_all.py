"""Run every review2 case and print its figures."""
import case1_ck_stray
import case2_ota_offset
import case3_first_phase
import case4_start_edge
import case5_powerdown_states
import case6_wake_fixed_point
import negbeta

for module in (negbeta, case1_ck_stray, case2_ota_offset, case3_first_phase,
               case4_start_edge, case5_powerdown_states, case6_wake_fixed_point):
    module.main()
    print()
