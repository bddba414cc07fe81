# Mismatch samples of cap_weights

Written by scripts/mc_report.py after `make mc SAMPLES=300`, which ran on the working tree after 239408c.
signoff ran benches/cap_weights.sp on the extracted cap_array at tt for 300 mismatch samples, with the seeds 1 to 300 as each sample's deck gives them.
Every figure is held against the row that judges it over samples, with mean ± 3σ inside the row's limits and σ over n − 1 as signoff takes it.

| figure | mean | σ | 3σ | least | greatest | mean − 3σ | mean + 3σ | row and limits | result |
|---|---|---|---|---|---|---|---|---|---|
| beta | 1.666764 | 6.968e-04 | 2.091e-03 | 1.664410 | 1.669010 | 1.664674 | 1.668855 | beta_mismatch: 1.65 to 1.683333 | inside |
| beta_p | 1.666804 | 1.059e-03 | 3.176e-03 | 1.663690 | 1.669340 | 1.663628 | 1.669980 | no row | not judged |
| beta_n | 1.666725 | 9.897e-04 | 2.969e-03 | 1.663410 | 1.669610 | 1.663756 | 1.669694 | no row | not judged |
| edge_gain | 0.999958 | 6.155e-04 | 1.847e-03 | 0.998484 | 1.001550 | 0.998111 | 1.001804 | edge_gain_mismatch: 0.9973952 to 1.002605 | inside |
| edge_top | -0.000207 | 1.799e-03 | 5.396e-03 | -0.004804 | 0.005103 | -0.005603 | 0.005189 | edge_top_mismatch: -0.00559 to 0.00559 | outside |
| edge_bottom | -0.000254 | 1.633e-03 | 4.898e-03 | -0.006249 | 0.005458 | -0.005152 | 0.004644 | edge_bottom_mismatch: -0.00519 to 0.00519 | inside |
