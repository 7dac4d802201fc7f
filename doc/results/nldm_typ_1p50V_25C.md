# NLDM characterisation at typ_1p50V_25C

Each point of each arc is two transients, one for each input edge, and each starts
from the DC operating point of its start state. The worst miss is the interpolation
error, against the threshold of 2% or 1 ps, that comes closest to it among the
midpoints and cell centres checked in the last round.

| Cell | Index (slews x loads) | Rounds | Refinement | Worst remaining miss | Points |
| --- | --- | --- | --- | --- | --- |
| sg13g2_nand3_1 | 14 x 11 | 2 | converged | -1.84% or -1.71 ps (rise_transition at 212.8 ps, 11.99 fF) | 567 |
| sg13g2_nor2_2 | 14 x 12 | 3 | converged | -1.94% or -6.65 ps (fall_transition at 796.4 ps, 144.00 fF) | 621 |
| sg13g2_a21oi_1 | 15 x 12 | 3 | converged | -1.97% or -13.38 ps (fall_transition at 1574.0 ps, 144.00 fF) | 667 |
| sg13g2_o21ai_1 | 14 x 12 | 3 | converged | -1.95% or -1.93 ps (rise_transition at 212.8 ps, 11.99 fF) | 621 |
| sg13g2_mux2_1 | 10 x 10 | 2 | converged | -1.73% or -2.73 ps (cell_rise at 951.9 ps, 5.52 fF) | 361 |
| sg13g2_inv_8 | 15 x 10 | 2 | converged | -1.85% or -2.91 ps (fall_transition at 407.3 ps, 240.00 fF) | 551 |
| sg13g2_buf_1 | 10 x 9 | 2 | converged | -1.77% or -2.26 ps (cell_rise at 951.9 ps, 5.52 fF) | 323 |

The 3711 points are 24846 transients in 1281 decks. Of these decks 0 needed longer windows and 0 the fallback integration method. This run simulated 1281 decks and took 0 from the cache, in 12223 s of wall time and 15927 s of CPU time on 2 workers.

Made by `make release` at commit aadd151.
