# NLDM characterisation at fast_1p65V_m40C

Each point of each arc is two transients, one for each input edge, and each starts
from the DC operating point of its start state. The worst miss is the interpolation
error, against the threshold of 2% or 1 ps, that comes closest to it among the
midpoints and cell centres checked in the last round.

| Cell | Index (slews x loads) | Rounds | Refinement | Worst remaining miss | Points |
| --- | --- | --- | --- | --- | --- |
| sg13g2_nand3_1 | 15 x 12 | 3 | converged | -2.64% or -0.97 ps (cell_rise at 1574.0 ps, 4.19 fF) | 667 |
| sg13g2_nor2_2 | 15 x 12 | 3 | converged | -1.68% or -6.18 ps (fall_transition at 796.4 ps, 240.00 fF) | 667 |
| sg13g2_a21oi_1 | 15 x 12 | 4 | converged, unconditional arcs of B1 left out | -2.62% or -0.95 ps (cell_fall at 1574.0 ps, 4.19 fF) | 676 |
| sg13g2_o21ai_1 | 14 x 12 | 4 | converged, unconditional arcs of B1 left out | -3.52% or -0.98 ps (cell_fall at 1574.0 ps, 4.19 fF) | 630 |
| sg13g2_mux2_1 | 11 x 9 | 3 | converged, unconditional arcs of A0, A1, S left out | -1.75% or -2.05 ps (cell_rise at 485.1 ps, 15.79 fF) | 429 |
| sg13g2_inv_8 | 14 x 9 | 2 | converged | -1.91% or -1.03 ps (cell_fall at 485.1 ps, 51.90 fF) | 459 |
| sg13g2_buf_1 | 10 x 9 | 2 | converged | -1.94% or -2.17 ps (cell_rise at 951.9 ps, 15.79 fF) | 323 |

An unconditional arc whose table still misses after the last round is left out, and the pin keeps its conditional arcs. So is one that misses on the index reached and whose slew steps by more than twice the threshold where its slowest side state changes, after bisection, because no spacing of the index interpolates such a step. These misses are the side states crossing with different slews:

- sg13g2_a21oi_1 B1-unconditional: -9.73% or -17.53 ps (fall_transition at 2196.0 ps, 1.00 fF)
- sg13g2_a21oi_1 B1: fall_transition steps from 193.73 ps to 161.68 ps between (2430.0 ps, 1.00 fF) and (2469.0 ps, 1.00 fF), 8.75 times the threshold
- sg13g2_o21ai_1 B1-unconditional: +9.54% or +17.40 ps (rise_transition at 1885.0 ps, 6.85 fF)
- sg13g2_o21ai_1 B1: rise_transition steps from 241.76 ps to 201.18 ps between (2507.4 ps, 4.52 fF) and (2507.4 ps, 4.69 fF), 8.60 times the threshold
- sg13g2_mux2_1 A0-unconditional: +2.79% or +2.36 ps (rise_transition at 1574.0 ps, 31.20 fF)
- sg13g2_mux2_1 A0-unconditional: -5.15% or -2.44 ps (fall_transition at 1574.0 ps, 5.52 fF)
- sg13g2_mux2_1 A1-unconditional: +2.81% or +2.37 ps (rise_transition at 1574.0 ps, 31.20 fF)
- sg13g2_mux2_1 A1-unconditional: -5.12% or -2.42 ps (fall_transition at 1574.0 ps, 5.52 fF)
- sg13g2_mux2_1 S-unconditional: +6.03% or +10.45 ps (rise_transition at 2507.4 ps, 86.40 fF)
- sg13g2_mux2_1 S-unconditional: +21.15% or +4.81 ps (fall_transition at 485.1 ps, 8.18 fF)
- sg13g2_mux2_1 A0: fall_transition steps from 43.55 ps to 48.90 ps between (796.4 ps, 12.94 fF) and (796.4 ps, 13.41 fF), 4.73 times the threshold
- sg13g2_mux2_1 A1: fall_transition steps from 44.20 ps to 48.97 ps between (796.4 ps, 13.44 fF) and (796.4 ps, 13.47 fF), 4.73 times the threshold
- sg13g2_mux2_1 S: fall_transition steps from 13.58 ps to 23.00 ps between (670.0 ps, 1.93 fF) and (679.7 ps, 1.93 fF), 9.31 times the threshold

The 3851 points are 26442 transients in 1827 decks. Of these decks 0 needed longer windows and 0 the fallback integration method. This run simulated 974 decks and took 853 from the cache, in 1902 s of wall time on 2 workers.

Made by `make release` at commit 4cd4e9c.
