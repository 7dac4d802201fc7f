# NLDM characterisation at typ_1p20V_25C

Each point of each arc is two transients, one for each input edge, and each starts
from the DC operating point of its start state. The worst miss is the interpolation
error, against the threshold of 2% or 1 ps, that comes closest to it among the
midpoints and cell centres checked in the last round.

| Cell | Index (slews x loads) | Rounds | Refinement | Worst remaining miss | Points |
| --- | --- | --- | --- | --- | --- |
| sg13g2_nand3_1 | 15 x 13 | 3 | converged | -1.98% or -6.70 ps (rise_transition at 796.4 ps, 31.20 fF) | 725 |
| sg13g2_nor2_2 | 14 x 15 | 3 | converged | -1.93% or -19.40 ps (cell_fall at 1574.0 ps, 240.00 fF) | 783 |
| sg13g2_inv_8 | 15 x 12 | 3 | converged | -1.88% or -1.35 ps (fall_transition at 212.8 ps, 51.90 fF) | 667 |

The 2175 points are 8816 transients in 445 decks. Of these decks 0 needed longer windows and 0 the fallback integration method. This run simulated 445 decks and took 0 from the cache, in 691 s of wall time on 8 workers.

Made by `make release` at commit 7f69795.
