# NLDM characterisation at typ_1p50V_25C

Each point of each arc is two transients, one for each input edge, and each starts
from the DC operating point of its start state. The worst miss is the interpolation
error, against the threshold of 2% or 1 ps, that comes closest to it among the
midpoints and cell centres checked in the last round.

| Cell | Index (slews x loads) | Rounds | Refinement | Worst remaining miss | Points |
| --- | --- | --- | --- | --- | --- |
| sg13g2_nand3_1 | 14 x 11 | 2 | converged | -1.84% or -1.71 ps (rise_transition at 212.8 ps, 11.99 fF) | 567 |
| sg13g2_nor2_2 | 14 x 12 | 3 | converged | -1.94% or -6.65 ps (fall_transition at 796.4 ps, 144.00 fF) | 621 |
| sg13g2_a21oi_1 | 15 x 12 | 4 | converged, unconditional arcs of B1 left out | -1.97% or -13.38 ps (fall_transition at 1574.0 ps, 144.00 fF) | 676 |
| sg13g2_o21ai_1 | 14 x 12 | 3 | converged | -1.95% or -1.93 ps (rise_transition at 212.8 ps, 11.99 fF) | 621 |
| sg13g2_mux2_1 | 10 x 10 | 3 | converged, unconditional arcs of A0, A1, S left out | -1.73% or -2.73 ps (cell_rise at 951.9 ps, 5.52 fF) | 433 |
| sg13g2_inv_8 | 15 x 10 | 2 | converged | -1.85% or -2.91 ps (fall_transition at 407.3 ps, 240.00 fF) | 551 |
| sg13g2_buf_1 | 10 x 9 | 2 | converged | -1.77% or -2.26 ps (cell_rise at 951.9 ps, 5.52 fF) | 323 |

An unconditional arc whose table still misses after the last round is left out, and the pin keeps its conditional arcs. So is one that misses on the index reached and whose slew steps by more than twice the threshold where its slowest side state changes, after bisection, because no spacing of the index interpolates such a step. These misses are the side states crossing with different slews:

- sg13g2_a21oi_1 B1-unconditional: +13.08% or +19.77 ps (fall_transition at 1574.0 ps, 4.19 fF)
- sg13g2_a21oi_1 B1: fall_transition steps from 195.18 ps to 164.43 ps between (1885.0 ps, 3.36 fF) and (1885.0 ps, 3.52 fF), 8.14 times the threshold
- sg13g2_mux2_1 A0-unconditional: -3.01% or -3.97 ps (rise_transition at 2507.4 ps, 31.20 fF)
- sg13g2_mux2_1 A0-unconditional: +7.47% or +4.60 ps (fall_transition at 1263.0 ps, 11.99 fF)
- sg13g2_mux2_1 A1-unconditional: -3.02% or -3.98 ps (rise_transition at 2507.4 ps, 31.20 fF)
- sg13g2_mux2_1 A1-unconditional: +7.73% or +4.90 ps (fall_transition at 951.9 ps, 15.79 fF)
- sg13g2_mux2_1 S-unconditional: -14.30% or -5.88 ps (fall_transition at 951.9 ps, 5.52 fF)
- sg13g2_mux2_1 A0: fall_transition steps from 68.52 ps to 78.61 ps between (1807.0 ps, 11.99 fF) and (1827.0 ps, 11.99 fF), 6.27 times the threshold
- sg13g2_mux2_1 A1: fall_transition steps from 68.74 ps to 78.59 ps between (1826.0 ps, 11.99 fF) and (1827.0 ps, 11.99 fF), 6.26 times the threshold
- sg13g2_mux2_1 S: fall_transition steps from 26.69 ps to 38.32 ps between (699.2 ps, 5.52 fF) and (718.6 ps, 5.52 fF), 11.38 times the threshold

The 3792 points are 25800 transients in 1758 decks. Of these decks 0 needed longer windows and 0 the fallback integration method. This run simulated 947 decks and took 811 from the cache, in 1934 s of wall time on 2 workers.

Made by `make release` at commit 4cd4e9c.
