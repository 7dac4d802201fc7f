# NLDM characterisation at slow_1p35V_125C

Each point of each arc is two transients, one for each input edge, and each starts
from the DC operating point of its start state. The worst miss is the interpolation
error, against the threshold of 2% or 1 ps, that comes closest to it among the
midpoints and cell centres checked in the last round.

| Cell | Index (slews x loads) | Rounds | Refinement | Worst remaining miss | Points |
| --- | --- | --- | --- | --- | --- |
| sg13g2_nand3_1 | 14 x 11 | 2 | converged | -1.97% or -1.02 ps (cell_rise at 76.2 ps, 1.93 fF) | 567 |
| sg13g2_nor2_2 | 15 x 12 | 3 | converged | -2.00% or -6.87 ps (fall_transition at 796.4 ps, 86.40 fF) | 667 |
| sg13g2_a21oi_1 | 15 x 13 | 4 | converged, unconditional arcs of B1 left out | -1.88% or -5.55 ps (fall_transition at 796.4 ps, 31.20 fF) | 734 |
| sg13g2_o21ai_1 | 15 x 12 | 3 | converged | -1.91% or -12.17 ps (rise_transition at 1574.0 ps, 51.90 fF) | 667 |
| sg13g2_mux2_1 | 11 x 10 | 3 | converged, unconditional arcs of A0, A1, S left out | -1.90% or -5.25 ps (cell_rise at 1885.0 ps, 5.52 fF) | 471 |
| sg13g2_inv_8 | 15 x 10 | 2 | converged | -1.98% or -3.16 ps (fall_transition at 407.3 ps, 144.00 fF) | 551 |
| sg13g2_buf_1 | 9 x 9 | 1 | converged | -1.96% or -5.23 ps (cell_fall at 1885.0 ps, 15.79 fF) | 289 |

An unconditional arc whose table still misses after the last round is left out, and the pin keeps its conditional arcs. So is one that misses on the index reached and whose slew steps by more than twice the threshold where its slowest side state changes, after bisection, because no spacing of the index interpolates such a step. These misses are the side states crossing with different slews:

- sg13g2_a21oi_1 B1-unconditional: +13.51% or +30.62 ps (fall_transition at 2196.0 ps, 4.19 fF)
- sg13g2_a21oi_1 B1: fall_transition steps from 279.53 ps to 233.05 ps between (2507.4 ps, 3.03 fF) and (2507.4 ps, 3.19 fF), 8.59 times the threshold
- sg13g2_mux2_1 A0-unconditional: -3.13% or -5.64 ps (rise_transition at 2507.4 ps, 31.20 fF)
- sg13g2_mux2_1 A0-unconditional: +8.51% or +8.84 ps (fall_transition at 2507.4 ps, 11.99 fF)
- sg13g2_mux2_1 A1-unconditional: -3.14% or -5.65 ps (rise_transition at 2507.4 ps, 31.20 fF)
- sg13g2_mux2_1 A1-unconditional: +8.49% or +8.82 ps (fall_transition at 2507.4 ps, 11.99 fF)
- sg13g2_mux2_1 S-unconditional: +18.82% or +15.32 ps (rise_transition at 1885.0 ps, 15.79 fF)
- sg13g2_mux2_1 S-unconditional: +21.64% or +10.65 ps (fall_transition at 951.9 ps, 8.18 fF)
- sg13g2_mux2_1 A0: fall_transition steps from 107.71 ps to 126.75 ps between (2507.4 ps, 13.41 fF) and (2507.4 ps, 13.65 fF), 7.26 times the threshold
- sg13g2_mux2_1 A1: fall_transition steps from 108.37 ps to 126.79 ps between (2507.4 ps, 13.65 fF) and (2507.4 ps, 13.67 fF), 7.24 times the threshold
- sg13g2_mux2_1 S: fall_transition steps from 25.78 ps to 48.11 ps between (1535.0 ps, 1.00 fF) and (1574.0 ps, 1.00 fF), 21.94 times the threshold

The 3946 points are 27412 transients in 1830 decks. Of these decks 0 needed longer windows and 0 the fallback integration method. This run simulated 981 decks and took 849 from the cache, in 2097 s of wall time on 2 workers.

Made by `make release` at commit 4cd4e9c.
