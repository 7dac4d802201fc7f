# Step study of the die and shift decks, sg13g2_nand3_1 at typ_1p20V_25C

The same dies (training seeds, samples 0 to 49 of each point) and the same one-sigma shifts run at step factors 1, 2, 4, 8 times the NLDM decks' step, with all 14 edges of the cell in every deck, at 18.6 ps and 1.00 fF; 633.4 ps and 44.81 fF; 2507.4 ps and 300.00 fF; 2507.4 ps and 1.00 fF (the agreement points and the dense plane's two light-load corners). A factor passes when no die's delay moves by more than 0.2% against factor 1 and no sigma (of the dies or sigma_lin, delay or output slew, any edge and point) by more than 1%. Each edge is a transient of its own from its DC start state, with a step of its own, so each kind of edge takes the coarsest factor that passes on every edge of that kind at every point.

| Factor | CPU of dies (s) | CPU of shift decks (s) |
| ---: | ---: | ---: |
| 1 | nan | nan |
| 2 | nan | nan |
| 4 | nan | nan |
| 8 | nan | nan |

CPU is of the whole decks, all 14 edges, on 2 cores; nan where every deck of the factor was read from the run cache, so nothing was measured.

## Single-input arc states (011->111, 111->011, 101->111, 111->101, 110->111, 111->110)

| Factor | Worst die delay change | Where | Dies delay sigma | Dies slew sigma | sigma_lin delay | sigma_lin slew | Worst sigma at | Passes |
| ---: | ---: | --- | ---: | ---: | ---: | ---: | --- | --- |
| 1 | 0.000% | 011->111 at point 0 (18.6 ps, 1.00 fF), seed 1 | 0.000% | 0.000% | 0.000% | 0.000% | dies delay, 011->111 at point 0 (18.6 ps, 1.00 fF) | yes |
| 2 | 0.051% | 111->110 at point 28 (2507.4 ps, 1.00 fF), seed 28037 | 0.027% | 0.216% | 0.023% | 0.689% | sigma_lin slew, 101->111 at point 28 (2507.4 ps, 1.00 fF) | yes |
| 4 | 0.256% | 111->101 at point 28 (2507.4 ps, 1.00 fF), seed 28034 | 0.110% | 1.352% | 0.239% | 2.569% | sigma_lin slew, 111->011 at point 28 (2507.4 ps, 1.00 fF) | no |
| 8 | 1.090% | 111->110 at point 28 (2507.4 ps, 1.00 fF), seed 28035 | 0.662% | 12.024% | 1.276% | 18.898% | sigma_lin slew, 111->011 at point 28 (2507.4 ps, 1.00 fF) | no |

Adopted for single-input arc states: factor 2.

## Zero-skew transitions (000->111, 001->111, 010->111, 100->111, 111->000, 111->001, 111->010, 111->100)

| Factor | Worst die delay change | Where | Dies delay sigma | Dies slew sigma | sigma_lin delay | sigma_lin slew | Worst sigma at | Passes |
| ---: | ---: | --- | ---: | ---: | ---: | ---: | --- | --- |
| 1 | 0.000% | 000->111 at point 0 (18.6 ps, 1.00 fF), seed 1 | 0.000% | 0.000% | 0.000% | 0.000% | dies delay, 000->111 at point 0 (18.6 ps, 1.00 fF) | yes |
| 2 | 0.581% | 111->100 at point 28 (2507.4 ps, 1.00 fF), seed 28049 | 0.026% | 0.367% | 0.117% | 2.092% | sigma_lin slew, 111->000 at point 28 (2507.4 ps, 1.00 fF) | no |
| 4 | 2.905% | 111->100 at point 28 (2507.4 ps, 1.00 fF), seed 28049 | 0.112% | 2.178% | 0.722% | 11.374% | sigma_lin slew, 111->000 at point 28 (2507.4 ps, 1.00 fF) | no |
| 8 | 9.793% | 111->100 at point 28 (2507.4 ps, 1.00 fF), seed 28049 | 1.342% | 20.003% | 2.302% | 13.302% | dies slew, 111->100 at point 28 (2507.4 ps, 1.00 fF) | no |

Adopted for zero-skew transitions: factor 1.

`[decks]` in spec/variation.toml holds the factor of each kind, which the die, shift and training decks take; NLDM decks keep their step.

Made by `make step-study` at commit 7a25a9c.
