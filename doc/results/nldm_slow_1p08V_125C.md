# NLDM characterisation at slow_1p08V_125C

Each point of each arc is two transients, one for each input edge, and each starts
from the DC operating point of its start state. The worst miss is the interpolation
error, against the threshold of 2% or 1 ps, that comes closest to it among the
midpoints and cell centres checked in the last round.

| Cell | Index (slews x loads) | Rounds | Refinement | Worst remaining miss | Points |
| --- | --- | --- | --- | --- | --- |
| sg13g2_nand3_1 | 14 x 13 | 3 | converged | -1.90% or -17.96 ps (cell_rise at 1574.0 ps, 51.90 fF) | 675 |
| sg13g2_nor2_2 | 14 x 14 | 3 | converged | -1.98% or -10.31 ps (fall_transition at 1574.0 ps, 51.90 fF) | 729 |
| sg13g2_a21oi_1 | 14 x 14 | 3 | converged | -1.89% or -15.78 ps (fall_transition at 2196.0 ps, 51.90 fF) | 729 |
| sg13g2_o21ai_1 | 14 x 14 | 3 | converged | -1.86% or -2.70 ps (rise_transition at 407.3 ps, 4.19 fF) | 729 |
| sg13g2_mux2_1 | 11 x 10 | 2 | converged | -1.91% or -9.19 ps (cell_rise at 1885.0 ps, 5.52 fF) | 399 |
| sg13g2_inv_8 | 15 x 12 | 3 | converged | -1.90% or -2.55 ps (fall_transition at 407.3 ps, 51.90 fF) | 667 |
| sg13g2_buf_1 | 10 x 9 | 2 | converged | +1.90% or +2.54 ps (rise_transition at 1263.0 ps, 15.79 fF) | 323 |

The 4251 points are 28314 transients in 1456 decks. Of these decks 0 needed longer windows and 0 the fallback integration method. This run simulated 1456 decks and took 0 from the cache, in 13881 s of wall time and 18950 s of CPU time on 2 workers.

Made by `make release` at commit aadd151.
