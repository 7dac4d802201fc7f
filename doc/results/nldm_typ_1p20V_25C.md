# NLDM characterisation at typ_1p20V_25C

Each point of each arc is two transients, one for each input edge, and each starts
from the DC operating point of its start state. The worst miss is the interpolation
error, against the threshold of 2% or 1 ps, that comes closest to it among the
midpoints and cell centres checked in the last round.

| Cell | Index (slews x loads) | Rounds | Refinement | Worst remaining miss | Points |
| --- | --- | --- | --- | --- | --- |
| sg13g2_nand3_1 | 15 x 13 | 3 | converged | -1.98% or -6.70 ps (rise_transition at 796.4 ps, 31.20 fF) | 725 |
| sg13g2_nor2_2 | 14 x 15 | 3 | converged | -1.93% or -19.40 ps (cell_fall at 1574.0 ps, 240.00 fF) | 783 |
| sg13g2_a21oi_1 | 15 x 14 | 3 | converged | -1.96% or -13.02 ps (fall_transition at 1574.0 ps, 86.40 fF) | 783 |
| sg13g2_o21ai_1 | 15 x 14 | 3 | converged | -1.89% or -18.94 ps (cell_rise at 1574.0 ps, 86.40 fF) | 783 |
| sg13g2_mux2_1 | 12 x 10 | 2 | converged | -1.93% or -1.54 ps (fall_transition at 951.9 ps, 5.52 fF) | 437 |
| sg13g2_inv_8 | 15 x 12 | 3 | converged | -1.88% or -1.35 ps (fall_transition at 212.8 ps, 51.90 fF) | 667 |
| sg13g2_buf_1 | 9 x 10 | 2 | converged | -1.95% or -4.88 ps (cell_fall at 1885.0 ps, 5.52 fF) | 323 |

The 4501 points are 30366 transients in 1555 decks. Of these decks 0 needed longer windows and 0 the fallback integration method. This run simulated 1555 decks and took 0 from the cache, in 14641 s of wall time and 20489 s of CPU time on 2 workers.

Made by `make release` at commit aadd151.
