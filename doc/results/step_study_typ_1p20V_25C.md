# Step study of the die and shift decks, sg13g2_nand3_1 at typ_1p20V_25C

The same dies (training seeds, samples 0 to 49 of each point) and the same one-sigma shifts run at step factors 1, 2, 4, 8 times the NLDM decks' step, with all 14 edges of the cell in every deck, at 18.6 ps and 1.00 fF; 633.4 ps and 44.81 fF; 2507.4 ps and 300.00 fF; 2507.4 ps and 1.00 fF (the agreement points and the dense plane's two light-load corners). A factor passes when no die's delay moves by more than 0.2% against factor 1 and no sigma (of the dies or sigma_lin, delay or output slew, any edge and point) by more than 1%.

| Factor | Worst die delay change | Where | Dies delay sigma | Dies slew sigma | sigma_lin delay | sigma_lin slew | Worst sigma at | CPU of dies (s) | CPU of shifts (s) | Passes |
| ---: | ---: | --- | ---: | ---: | ---: | ---: | --- | ---: | ---: | --- |
| 1 | 0.000% | 011->111 at point 0 (18.6 ps, 1.00 fF), seed 1 | 0.000% | 0.000% | 0.000% | 0.000% | dies delay, 011->111 at point 0 (18.6 ps, 1.00 fF) | 1465 | 717 | yes |
| 2 | 0.581% | 111->100 at point 28 (2507.4 ps, 1.00 fF), seed 28049 | 0.027% | 0.367% | 0.117% | 2.092% | sigma_lin slew, 111->000 at point 28 (2507.4 ps, 1.00 fF) | 859 | 376 | no |
| 4 | 2.905% | 111->100 at point 28 (2507.4 ps, 1.00 fF), seed 28049 | 0.112% | 2.178% | 0.722% | 11.374% | sigma_lin slew, 111->000 at point 28 (2507.4 ps, 1.00 fF) | 413 | 189 | no |
| 8 | 9.793% | 111->100 at point 28 (2507.4 ps, 1.00 fF), seed 28049 | 1.342% | 20.003% | 2.302% | 18.898% | dies slew, 111->100 at point 28 (2507.4 ps, 1.00 fF) | 235 | 123 | no |

Adopted: factor 1. Its dies cost 1465 s of CPU against 1465 s at factor 1 (1.00 times less) and its shift decks 717 s against 717 s (1.00 times less), on 8 cores. `[decks] step` in spec/variation.toml holds the factor that the die, shift and training decks take; NLDM decks keep their step.

Made by `make step-study` at commit 2dd5df0 with uncommitted changes.
