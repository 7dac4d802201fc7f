# NLDM characterisation at slow_1p35V_125C

Each point of each arc is two transients, one for each input edge, and each starts
from the DC operating point of its start state. The worst miss is the interpolation
error, against the threshold of 2% or 1 ps, that comes closest to it among the
midpoints and cell centres checked in the last round.

| Cell | Index (slews x loads) | Rounds | Refinement | Worst remaining miss | Points |
| --- | --- | --- | --- | --- | --- |
| sg13g2_nand3_1 | 14 x 11 | 2 | converged | -1.97% or -1.02 ps (cell_rise at 76.2 ps, 1.93 fF) | 567 |
| sg13g2_nor2_2 | 15 x 12 | 3 | converged | -2.00% or -6.87 ps (fall_transition at 796.4 ps, 86.40 fF) | 667 |
| sg13g2_a21oi_1 | 15 x 13 | 3 | converged | -1.88% or -5.55 ps (fall_transition at 796.4 ps, 31.20 fF) | 725 |
| sg13g2_o21ai_1 | 15 x 12 | 3 | converged | -1.91% or -12.17 ps (rise_transition at 1574.0 ps, 51.90 fF) | 667 |
| sg13g2_mux2_1 | 11 x 10 | 2 | converged | -1.90% or -5.25 ps (cell_rise at 1885.0 ps, 5.52 fF) | 399 |
| sg13g2_inv_8 | 15 x 10 | 2 | converged | -1.98% or -3.16 ps (fall_transition at 407.3 ps, 144.00 fF) | 551 |
| sg13g2_buf_1 | 9 x 9 | 1 | converged | -1.96% or -5.23 ps (cell_fall at 1885.0 ps, 15.79 fF) | 289 |

The 3865 points are 26458 transients in 1353 decks. Of these decks 0 needed longer windows and 0 the fallback integration method. This run simulated 1353 decks and took 0 from the cache, in 13299 s of wall time and 17784 s of CPU time on 2 workers.

Made by `make release` at commit aadd151.
