# Timed paths at typ_1p20V_25C

OpenSTA 3.1.0 times each chain with our Liberty from lib/typ_1p20V_25C, with no wire load,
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
| all_five | 18.6 ps | rise | fall | 382.81 ps | 384.12 ps | -0.34% | pass |
| all_five | 18.6 ps | fall | rise | 455.31 ps | 458.39 ps | -0.67% | pass |
| all_five | 174 ps | rise | fall | 412.91 ps | 410.14 ps | +0.68% | pass |
| all_five | 174 ps | fall | rise | 480.25 ps | 479.62 ps | +0.13% | pass |
| b1_select | 18.6 ps | rise | rise | 332.00 ps | 335.65 ps | -1.09% | pass |
| b1_select | 18.6 ps | fall | fall | 375.95 ps | 382.73 ps | -1.77% | pass |
| b1_select | 174 ps | rise | rise | 359.04 ps | 358.41 ps | +0.18% | pass |
| b1_select | 174 ps | fall | fall | 404.60 ps | 407.46 ps | -0.70% | pass |
| nand_nor | 18.6 ps | rise | fall | 177.18 ps | 179.28 ps | -1.17% | pass |
| nand_nor | 18.6 ps | fall | rise | 340.93 ps | 343.53 ps | -0.76% | pass |
| nand_nor | 174 ps | rise | fall | 207.13 ps | 205.34 ps | +0.87% | pass |
| nand_nor | 174 ps | fall | rise | 365.84 ps | 364.77 ps | +0.29% | pass |
| second_pins | 18.6 ps | rise | fall | 477.77 ps | 481.01 ps | -0.67% | pass |
| second_pins | 18.6 ps | fall | rise | 368.88 ps | 369.72 ps | -0.22% | pass |
| second_pins | 174 ps | rise | fall | 508.09 ps | 506.93 ps | +0.23% | pass |
| second_pins | 174 ps | fall | rise | 399.31 ps | 395.96 ps | +0.85% | pass |

All 16 paths lie within 10% of ngspice. The worst path is b1_select at 18.6 ps with a fall input, -1.77% (375.95 ps against 382.73 ps). Its largest stage difference is stage4 (nand3_1 B) at -11.73 ps of the path's -6.78 ps, and OpenSTA is slower than ngspice in 4 of its 5 stages.

| Stage | Cell and pin | OpenSTA | ngspice | Difference |
| --- | --- | --- | --- | --- |
| drive | inv_8 A | 16.50 ps | 16.29 ps | +0.21 ps |
| stage1 | a21oi_1 B1 | 26.76 ps | 25.21 ps | +1.54 ps |
| stage2 | mux2_1 S | 122.37 ps | 121.71 ps | +0.66 ps |
| stage3 | o21ai_1 B1 | 41.62 ps | 39.08 ps | +2.54 ps |
| stage4 | nand3_1 B | 168.71 ps | 180.44 ps | -11.73 ps |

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
| drive | inv_8 A (unconditional) | fall | 174.00 ps | 2.665 fF | 34.12 ps | 34.12 ps | 26.26 ps | 26.26 ps | 33.89 ps |
| stage1 | nand3_1 A (unconditional) | rise | 26.26 ps | 5.053 fF | 43.92 ps | 43.92 ps | 35.12 ps | 35.12 ps | 39.36 ps |
| stage2 | nor2_2 A (unconditional) | fall | 35.12 ps | 2.731 fF | 32.95 ps | 32.95 ps | 17.44 ps | 17.43 ps | 33.90 ps |
| stage3 | a21oi_1 A1 (unconditional) | rise | 17.44 ps | 3.229 fF | 63.73 ps | 63.73 ps | 47.34 ps | 47.34 ps | 61.84 ps |
| stage4 | o21ai_1 A1 (unconditional) | fall | 47.34 ps | 2.530 fF | 68.94 ps | 68.94 ps | 39.02 ps | 39.02 ps | 71.00 ps |
| stage5 | mux2_1 A0 (when !A1&!S) | fall | 39.02 ps | 18.056 fF | 169.24 ps | 169.24 ps | 76.92 ps | 76.92 ps | 170.14 ps |

The hand sum is 412.91 ps and OpenSTA gives 412.91 ps, +0.000 ps or +0.0001% apart against a limit of 1% (pass). With each stage passing on the slew of its own arc instead of the largest, the sum would be 412.91 ps.

ngspice ran 8 decks, 0 of them in this run and 8 from the cache. 0 needed longer windows and 0 the fallback integration method.

Made by `ogive -q -j 6 paths --corner typ_1p20V_25C` at commit bf31ead.
