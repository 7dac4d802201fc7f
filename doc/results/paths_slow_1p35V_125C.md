# Timed paths at slow_1p35V_125C

OpenSTA 3.1.0 times each chain with our Liberty from lib/slow_1p35V_125C, with no wire load,
from the chain input to the timed node. Every pin on a net of the path loads it, and a
chain's own loads are set with set_load in OpenSTA and are capacitors to ground in
ngspice. ngspice runs the same netlist of kit subcircuits with the library input edge
at the chain input, and each input edge is a transient of its own from the DC
operating point. An error is OpenSTA minus ngspice in percent of ngspice, and every
path must lie within 10%.

| Chain | Stages | Timed node | Pins off the path | Loads |
| --- | --- | --- | --- | --- |
| all_five | inv_8 A, nand3_1 A, nor2_2 A, a21oi_1 A1, o21ai_1 A1, mux2_1 A0 | out | 1 | none |
| b1_select | inv_8 A, a21oi_1 B1, mux2_1 S, o21ai_1 B1, nand3_1 B | out | 1 | none |
| nand_nor | inv_8 A, nand3_1 A, nor2_2 B, nand3_1 C, nor2_2 A | out | 1 | none |
| second_pins | inv_8 A, nor2_2 B, o21ai_1 A2, mux2_1 A1, a21oi_1 A2, nand3_1 C | out | 1 | none |

| Chain | Input slew | Input edge | Timed node edge | OpenSTA | ngspice | Error | Check |
| --- | --- | --- | --- | --- | --- | --- | --- |
| all_five | 18.6 ps | rise | fall | 395.37 ps | 395.14 ps | +0.06% | pass |
| all_five | 18.6 ps | fall | rise | 460.95 ps | 461.39 ps | -0.10% | pass |
| all_five | 174 ps | rise | fall | 418.49 ps | 414.88 ps | +0.87% | pass |
| all_five | 174 ps | fall | rise | 481.80 ps | 479.23 ps | +0.54% | pass |
| b1_select | 18.6 ps | rise | rise | 341.52 ps | 344.31 ps | -0.81% | pass |
| b1_select | 18.6 ps | fall | fall | 383.02 ps | 387.33 ps | -1.11% | pass |
| b1_select | 174 ps | rise | rise | 362.01 ps | 361.15 ps | +0.24% | pass |
| b1_select | 174 ps | fall | fall | 406.85 ps | 408.08 ps | -0.30% | pass |
| nand_nor | 18.6 ps | rise | fall | 183.51 ps | 184.88 ps | -0.74% | pass |
| nand_nor | 18.6 ps | fall | rise | 340.54 ps | 341.02 ps | -0.14% | pass |
| nand_nor | 174 ps | rise | fall | 206.44 ps | 204.65 ps | +0.88% | pass |
| nand_nor | 174 ps | fall | rise | 361.38 ps | 358.88 ps | +0.70% | pass |
| second_pins | 18.6 ps | rise | fall | 485.35 ps | 487.30 ps | -0.40% | pass |
| second_pins | 18.6 ps | fall | rise | 377.31 ps | 378.06 ps | -0.20% | pass |
| second_pins | 174 ps | rise | fall | 508.49 ps | 506.72 ps | +0.35% | pass |
| second_pins | 174 ps | fall | rise | 402.55 ps | 399.83 ps | +0.68% | pass |

All 16 paths lie within 10% of ngspice. The worst path is b1_select at 18.6 ps with a fall input, -1.11% (383.02 ps against 387.33 ps). Its largest stage difference is stage4 (nand3_1 B) at -11.29 ps of the path's -4.31 ps, and OpenSTA is slower than ngspice in 4 of its 5 stages.

| Stage | Cell and pin | OpenSTA | ngspice | Difference |
| --- | --- | --- | --- | --- |
| drive | inv_8 A | 15.88 ps | 15.66 ps | +0.22 ps |
| stage1 | a21oi_1 B1 | 29.53 ps | 27.70 ps | +1.83 ps |
| stage2 | mux2_1 S | 124.75 ps | 123.09 ps | +1.66 ps |
| stage3 | o21ai_1 B1 | 42.93 ps | 39.66 ps | +3.28 ps |
| stage4 | nand3_1 B | 169.93 ps | 181.21 ps | -11.29 ps |

## Arcs OpenSTA used

Every side input is tied to a constant. Where a pin has `when` groups, OpenSTA
disables the unconditional group and the groups whose condition the constants make
false, and times the one left. The slew it passes on is still the largest over all
groups of the pin, the disabled ones included. A `when` group times 5 of the 22 stages.

| Chain | Stage | Cell and pin | Side inputs | Arc used | Arcs disabled |
| --- | --- | --- | --- | --- | --- |
| all_five | drive | inv_8 A | none | unconditional | none |
| all_five | stage1 | nand3_1 A | B=1, C=1 | unconditional | none |
| all_five | stage2 | nor2_2 A | B=0 | unconditional | none |
| all_five | stage3 | a21oi_1 A1 | A2=1, B1=0 | unconditional | none |
| all_five | stage4 | o21ai_1 A1 | A2=0, B1=1 | unconditional | none |
| all_five | stage5 | mux2_1 A0 | A1=0, S=0 | when !A1*!S | unconditional, when A1*!S |
| b1_select | drive | inv_8 A | none | unconditional | none |
| b1_select | stage1 | a21oi_1 B1 | A1=0, A2=1 | when !A1*A2 | unconditional, when A1*!A2, when !A1*!A2 |
| b1_select | stage2 | mux2_1 S | A0=0, A1=1 | when !A0*A1 | unconditional, when A0*!A1 |
| b1_select | stage3 | o21ai_1 B1 | A1=1, A2=0 | when A1*!A2 | unconditional, when A1*A2, when !A1*A2 |
| b1_select | stage4 | nand3_1 B | A=1, C=1 | unconditional | none |
| nand_nor | drive | inv_8 A | none | unconditional | none |
| nand_nor | stage1 | nand3_1 A | B=1, C=1 | unconditional | none |
| nand_nor | stage2 | nor2_2 B | A=0 | unconditional | none |
| nand_nor | stage3 | nand3_1 C | A=1, B=1 | unconditional | none |
| nand_nor | stage4 | nor2_2 A | B=0 | unconditional | none |
| second_pins | drive | inv_8 A | none | unconditional | none |
| second_pins | stage1 | nor2_2 B | A=0 | unconditional | none |
| second_pins | stage2 | o21ai_1 A2 | A1=0, B1=1 | unconditional | none |
| second_pins | stage3 | mux2_1 A1 | A0=1, S=1 | when A0*S | unconditional, when !A0*S |
| second_pins | stage4 | a21oi_1 A2 | A1=1, B1=0 | unconditional | none |
| second_pins | stage5 | nand3_1 C | A=1, B=1 | unconditional | none |

## Hand sum

The hand sum adds the stage delays of all_five at 174 ps with a rising input, looked up in our Liberty tables by bilinear interpolation. Each stage
is looked up at the slew the stage before passes on and at the capacitance of the
pins it drives, from the group OpenSTA used.

| Stage | Cell, pin and arc | Output edge | Input slew | Load | Hand delay | OpenSTA delay | Hand slew | OpenSTA slew | ngspice delay |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| drive | inv_8 A (unconditional) | fall | 174.00 ps | 2.606 fF | 28.47 ps | 28.47 ps | 25.63 ps | 25.64 ps | 28.27 ps |
| stage1 | nand3_1 A (unconditional) | rise | 25.63 ps | 4.897 fF | 43.74 ps | 43.74 ps | 37.19 ps | 37.19 ps | 39.53 ps |
| stage2 | nor2_2 A (unconditional) | fall | 37.19 ps | 2.740 fF | 33.35 ps | 33.35 ps | 20.35 ps | 20.35 ps | 34.28 ps |
| stage3 | a21oi_1 A1 (unconditional) | rise | 20.35 ps | 3.237 fF | 66.26 ps | 66.26 ps | 51.04 ps | 51.04 ps | 63.21 ps |
| stage4 | o21ai_1 A1 (unconditional) | fall | 51.04 ps | 2.478 fF | 72.52 ps | 72.52 ps | 44.45 ps | 44.45 ps | 74.16 ps |
| stage5 | mux2_1 A0 (when !A1&!S) | fall | 44.45 ps | 17.676 fF | 174.15 ps | 174.15 ps | 84.11 ps | 84.11 ps | 175.43 ps |

The hand sum is 418.49 ps and OpenSTA gives 418.49 ps, +0.000 ps or +0.0001% apart against a limit of 1% (pass). With each stage passing on the slew of its own arc instead of the largest, the sum would be 418.49 ps.

ngspice ran 8 decks, 0 of them in this run and 8 from the cache. 0 needed longer windows and 0 the fallback integration method.

Made by `ogive -q -j 6 paths --corner slow_1p35V_125C` at commit bf31ead.
