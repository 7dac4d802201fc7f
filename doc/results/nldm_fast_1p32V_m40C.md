# NLDM characterisation at fast_1p32V_m40C

Each point of each arc is two transients, one for each input edge, and each starts
from the DC operating point of its start state. The worst miss is the interpolation
error, against the threshold of 2% or 1 ps, that comes closest to it among the
midpoints and cell centres checked in the last round.

| Cell | Index (slews x loads) | Rounds | Refinement | Worst remaining miss | Points |
| --- | --- | --- | --- | --- | --- |
| sg13g2_nand3_1 | 14 x 12 | 3 | converged | -1.92% or -6.39 ps (rise_transition at 796.4 ps, 51.90 fF) | 621 |
| sg13g2_nor2_2 | 15 x 12 | 3 | converged | -1.99% or -3.01 ps (fall_transition at 407.3 ps, 51.90 fF) | 667 |
| sg13g2_a21oi_1 | 14 x 14 | 3 | converged | -2.00% or -13.71 ps (fall_transition at 1574.0 ps, 144.00 fF) | 729 |
| sg13g2_o21ai_1 | 15 x 13 | 3 | converged | -1.93% or -6.50 ps (fall_transition at 796.4 ps, 51.90 fF) | 725 |
| sg13g2_mux2_1 | 10 x 10 | 2 | converged | -1.78% or -1.84 ps (cell_rise at 135.3 ps, 5.52 fF) | 361 |
| sg13g2_inv_8 | 14 x 11 | 3 | converged | -2.00% or -1.12 ps (cell_fall at 76.2 ps, 86.40 fF) | 567 |
| sg13g2_buf_1 | 10 x 9 | 2 | converged | +1.94% or +1.03 ps (rise_transition at 485.1 ps, 15.79 fF) | 323 |

The 3993 points are 27046 transients in 1394 decks. Of these decks 0 needed longer windows and 0 the fallback integration method. This run simulated 1394 decks and took 0 from the cache, in 13191 s of wall time and 17607 s of CPU time on 2 workers.

Made by `make release` at commit aadd151.
