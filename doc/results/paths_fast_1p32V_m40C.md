# Timed paths at fast_1p32V_m40C

OpenSTA 3.1.0 times each chain with our Liberty from lib/fast_1p32V_m40C, with no wire load,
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
| all_five | 18.6 ps | rise | fall | 256.31 ps | 255.50 ps | +0.32% | pass |
| all_five | 18.6 ps | fall | rise | 312.38 ps | 310.67 ps | +0.55% | pass |
| all_five | 174 ps | rise | fall | 276.58 ps | 272.83 ps | +1.38% | pass |
| all_five | 174 ps | fall | rise | 327.92 ps | 323.29 ps | +1.43% | pass |
| b1_select | 18.6 ps | rise | rise | 224.66 ps | 225.35 ps | -0.31% | pass |
| b1_select | 18.6 ps | fall | fall | 261.65 ps | 266.17 ps | -1.70% | pass |
| b1_select | 174 ps | rise | rise | 243.03 ps | 240.72 ps | +0.96% | pass |
| b1_select | 174 ps | fall | fall | 279.08 ps | 281.18 ps | -0.75% | pass |
| nand_nor | 18.6 ps | rise | fall | 119.57 ps | 120.68 ps | -0.92% | pass |
| nand_nor | 18.6 ps | fall | rise | 234.71 ps | 233.74 ps | +0.41% | pass |
| nand_nor | 174 ps | rise | fall | 139.72 ps | 138.04 ps | +1.22% | pass |
| nand_nor | 174 ps | fall | rise | 250.23 ps | 246.37 ps | +1.57% | pass |
| second_pins | 18.6 ps | rise | fall | 326.48 ps | 328.75 ps | -0.69% | pass |
| second_pins | 18.6 ps | fall | rise | 250.89 ps | 250.01 ps | +0.35% | pass |
| second_pins | 174 ps | rise | fall | 346.73 ps | 346.25 ps | +0.14% | pass |
| second_pins | 174 ps | fall | rise | 268.56 ps | 265.97 ps | +0.97% | pass |

All 16 paths lie within 10% of ngspice. The worst path is b1_select at 18.6 ps with a fall input, -1.70% (261.65 ps against 266.17 ps). Its largest stage difference is stage4 (nand3_1 B) at -9.20 ps of the path's -4.52 ps, and OpenSTA is slower than ngspice in 4 of its 5 stages.

| Stage | Cell and pin | OpenSTA | ngspice | Difference |
| --- | --- | --- | --- | --- |
| drive | inv_8 A | 11.65 ps | 11.44 ps | +0.21 ps |
| stage1 | a21oi_1 B1 | 20.30 ps | 18.07 ps | +2.23 ps |
| stage2 | mux2_1 S | 78.90 ps | 78.47 ps | +0.43 ps |
| stage3 | o21ai_1 B1 | 27.87 ps | 26.06 ps | +1.81 ps |
| stage4 | nand3_1 B | 122.92 ps | 132.12 ps | -9.20 ps |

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
| drive | inv_8 A (unconditional) | fall | 174.00 ps | 2.845 fF | 23.77 ps | 23.77 ps | 21.20 ps | 21.20 ps | 23.61 ps |
| stage1 | nand3_1 A (unconditional) | rise | 21.20 ps | 5.388 fF | 30.16 ps | 30.16 ps | 23.83 ps | 23.82 ps | 26.67 ps |
| stage2 | nor2_2 A (unconditional) | fall | 23.83 ps | 3.097 fF | 21.77 ps | 21.77 ps | 12.85 ps | 12.85 ps | 22.14 ps |
| stage3 | a21oi_1 A1 (unconditional) | rise | 12.85 ps | 3.596 fF | 42.32 ps | 42.32 ps | 31.87 ps | 31.87 ps | 40.04 ps |
| stage4 | o21ai_1 A1 (unconditional) | fall | 31.87 ps | 2.737 fF | 46.09 ps | 46.09 ps | 28.44 ps | 28.44 ps | 46.86 ps |
| stage5 | mux2_1 A0 (when !A1&!S) | fall | 28.44 ps | 19.790 fF | 112.47 ps | 112.47 ps | 54.82 ps | 54.82 ps | 113.51 ps |

The hand sum is 276.59 ps and OpenSTA gives 276.58 ps, +0.000 ps or +0.0001% apart against a limit of 1% (pass). With each stage passing on the slew of its own arc instead of the largest, the sum would be 276.59 ps.

ngspice ran 8 decks, 0 of them in this run and 8 from the cache. 0 needed longer windows and 0 the fallback integration method.

Made by `ogive -q -j 6 paths --corner fast_1p32V_m40C` at commit bf31ead.
