# NLDM characterisation at fast_1p65V_m40C

Each point of each arc is two transients, one for each input edge, and each starts
from the DC operating point of its start state. The worst miss is the interpolation
error, against the threshold of 2% or 1 ps, that comes closest to it among the
midpoints and cell centres checked in the last round.

| Cell | Index (slews x loads) | Rounds | Refinement | Worst remaining miss | Points |
| --- | --- | --- | --- | --- | --- |
| sg13g2_nand3_1 | 15 x 12 | 3 | converged | -2.64% or -0.97 ps (cell_rise at 1574.0 ps, 4.19 fF) | 667 |
| sg13g2_nor2_2 | 15 x 12 | 3 | converged | -1.68% or -6.18 ps (fall_transition at 796.4 ps, 240.00 fF) | 667 |
| sg13g2_a21oi_1 | 15 x 12 | 3 | converged | -2.62% or -0.95 ps (cell_fall at 1574.0 ps, 4.19 fF) | 667 |
| sg13g2_o21ai_1 | 14 x 12 | 3 | converged | -3.52% or -0.98 ps (cell_fall at 1574.0 ps, 4.19 fF) | 621 |
| sg13g2_mux2_1 | 11 x 9 | 2 | converged | -1.75% or -2.05 ps (cell_rise at 485.1 ps, 15.79 fF) | 357 |
| sg13g2_inv_8 | 14 x 9 | 2 | converged | -1.91% or -1.03 ps (cell_fall at 485.1 ps, 51.90 fF) | 459 |
| sg13g2_buf_1 | 10 x 9 | 2 | converged | -1.94% or -2.17 ps (cell_rise at 951.9 ps, 15.79 fF) | 323 |

The 3761 points are 25398 transients in 1305 decks. Of these decks 0 needed longer windows and 0 the fallback integration method. This run simulated 1305 decks and took 0 from the cache, in 12513 s of wall time and 16402 s of CPU time on 2 workers.

Made by `make release` at commit aadd151.
