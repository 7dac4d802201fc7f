# NLDM characterisation at slow_1p08V_125C

Each point of each arc is two transients, one for each input edge, and each starts
from the DC operating point of its start state. The worst miss is the interpolation
error, against the threshold of 2% or 1 ps, that comes closest to it among the
midpoints and cell centres checked in the last round.

| Cell | Index (slews x loads) | Rounds | Refinement | Worst remaining miss | Points |
| --- | --- | --- | --- | --- | --- |
| sg13g2_nand3_1 | 14 x 13 | 3 | converged | -1.90% or -17.96 ps (cell_rise at 1574.0 ps, 51.90 fF) | 675 |
| sg13g2_nor2_2 | 14 x 14 | 3 | converged | -1.98% or -10.31 ps (fall_transition at 1574.0 ps, 51.90 fF) | 729 |
| sg13g2_a21oi_1 | 14 x 14 | 3 | converged | -1.89% or -15.78 ps (fall_transition at 2196.0 ps, 51.90 fF) | 729 |
| sg13g2_o21ai_1 | 14 x 14 | 3 | converged | -1.86% or -2.70 ps (rise_transition at 407.3 ps, 4.19 fF) | 729 |
| sg13g2_mux2_1 | 11 x 10 | 3 | converged, unconditional arcs of A0, A1, S left out | -1.91% or -9.19 ps (cell_rise at 1885.0 ps, 5.52 fF) | 447 |
| sg13g2_inv_8 | 15 x 12 | 3 | converged | -1.90% or -2.55 ps (fall_transition at 407.3 ps, 51.90 fF) | 667 |
| sg13g2_buf_1 | 10 x 9 | 2 | converged | +1.90% or +2.54 ps (rise_transition at 1263.0 ps, 15.79 fF) | 323 |

An unconditional arc whose table still misses after the last round is left out, and the pin keeps its conditional arcs. So is one that misses on the index reached and whose slew steps by more than twice the threshold where its slowest side state changes, after bisection, because no spacing of the index interpolates such a step. These misses are the side states crossing with different slews:

- sg13g2_mux2_1 A0-unconditional: -3.54% or -8.88 ps (rise_transition at 2507.4 ps, 31.20 fF)
- sg13g2_mux2_1 A0-unconditional: -11.07% or -18.03 ps (fall_transition at 1885.0 ps, 11.99 fF)
- sg13g2_mux2_1 A1-unconditional: -3.55% or -8.89 ps (rise_transition at 2507.4 ps, 31.20 fF)
- sg13g2_mux2_1 A1-unconditional: -11.06% or -18.03 ps (fall_transition at 1885.0 ps, 11.99 fF)
- sg13g2_mux2_1 S-unconditional: +34.08% or +12.54 ps (rise_transition at 796.4 ps, 1.93 fF)
- sg13g2_mux2_1 S-unconditional: -21.95% or -23.42 ps (fall_transition at 2507.4 ps, 5.52 fF)
- sg13g2_mux2_1 A0: fall_transition steps from 138.19 ps to 174.70 ps between (2507.4 ps, 11.51 fF) and (2507.4 ps, 11.75 fF), 10.20 times the threshold
- sg13g2_mux2_1 A1: fall_transition steps from 138.62 ps to 174.40 ps between (2507.4 ps, 11.63 fF) and (2507.4 ps, 11.65 fF), 10.24 times the threshold
- sg13g2_mux2_1 S: fall_transition steps from 54.37 ps to 101.07 ps between (2507.4 ps, 4.19 fF) and (2507.4 ps, 4.36 fF), 22.70 times the threshold

The 4299 points are 28890 transients in 1744 decks. Of these decks 0 needed longer windows and 0 the fallback integration method. This run simulated 515 decks and took 1229 from the cache, in 1018 s of wall time on 2 workers.

Made by `make release` at commit 4cd4e9c.
