# NLDM characterisation at fast_1p32V_m40C

Each point of each arc is two transients, one for each input edge, and each starts
from the DC operating point of its start state. The worst miss is the interpolation
error, against the threshold of 2% or 1 ps, that comes closest to it among the
midpoints and cell centres checked in the last round.

| Cell | Index (slews x loads) | Rounds | Refinement | Worst remaining miss | Points |
| --- | --- | --- | --- | --- | --- |
| sg13g2_nand3_1 | 14 x 12 | 3 | converged | -1.92% or -6.39 ps (rise_transition at 796.4 ps, 51.90 fF) | 621 |
| sg13g2_nor2_2 | 15 x 12 | 3 | converged | -1.99% or -3.01 ps (fall_transition at 407.3 ps, 51.90 fF) | 667 |
| sg13g2_a21oi_1 | 14 x 14 | 4 | converged, unconditional arcs of B1 left out | -2.00% or -13.71 ps (fall_transition at 1574.0 ps, 144.00 fF) | 738 |
| sg13g2_o21ai_1 | 15 x 13 | 3 | converged | -1.93% or -6.50 ps (fall_transition at 796.4 ps, 51.90 fF) | 725 |
| sg13g2_mux2_1 | 10 x 10 | 3 | converged, unconditional arcs of A0, A1, S left out | -1.78% or -1.84 ps (cell_rise at 135.3 ps, 5.52 fF) | 433 |
| sg13g2_inv_8 | 14 x 11 | 3 | converged | -2.00% or -1.12 ps (cell_fall at 76.2 ps, 86.40 fF) | 567 |
| sg13g2_buf_1 | 10 x 9 | 2 | converged | +1.94% or +1.03 ps (rise_transition at 485.1 ps, 15.79 fF) | 323 |

An unconditional arc whose table still misses after the last round is left out, and the pin keeps its conditional arcs. So is one that misses on the index reached and whose slew steps by more than twice the threshold where its slowest side state changes, after bisection, because no spacing of the index interpolates such a step. These misses are the side states crossing with different slews:

- sg13g2_a21oi_1 B1-unconditional: +9.78% or +16.71 ps (fall_transition at 1885.0 ps, 4.19 fF)
- sg13g2_a21oi_1 B1: fall_transition steps from 214.92 ps to 179.13 ps between (2235.0 ps, 2.86 fF) and (2274.0 ps, 2.86 fF), 8.79 times the threshold
- sg13g2_mux2_1 A0-unconditional: +4.61% or +5.26 ps (rise_transition at 2507.4 ps, 31.20 fF)
- sg13g2_mux2_1 A0-unconditional: +8.59% or +4.68 ps (fall_transition at 951.9 ps, 11.99 fF)
- sg13g2_mux2_1 A1-unconditional: +4.61% or +5.27 ps (rise_transition at 2507.4 ps, 31.20 fF)
- sg13g2_mux2_1 A1-unconditional: +8.57% or +4.67 ps (fall_transition at 951.9 ps, 11.99 fF)
- sg13g2_mux2_1 S-unconditional: +51.84% or +8.77 ps (rise_transition at 951.9 ps, 1.93 fF)
- sg13g2_mux2_1 S-unconditional: +33.59% or +13.08 ps (fall_transition at 2196.0 ps, 11.99 fF)
- sg13g2_mux2_1 A0: fall_transition steps from 60.66 ps to 71.97 ps between (1574.0 ps, 10.57 fF) and (1574.0 ps, 10.80 fF), 7.59 times the threshold
- sg13g2_mux2_1 A1: fall_transition steps from 58.39 ps to 68.82 ps between (1263.0 ps, 11.60 fF) and (1263.0 ps, 11.61 fF), 7.57 times the threshold
- sg13g2_mux2_1 S: fall_transition steps from 38.10 ps to 67.55 ps between (2507.4 ps, 11.27 fF) and (2507.4 ps, 11.51 fF), 21.49 times the threshold

The 4074 points are 28000 transients in 1871 decks. Of these decks 0 needed longer windows and 0 the fallback integration method. This run simulated 996 decks and took 875 from the cache, in 2037 s of wall time on 2 workers.

Made by `make release` at commit 4cd4e9c.
