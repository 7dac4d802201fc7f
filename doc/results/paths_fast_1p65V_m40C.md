# Timed paths at fast_1p65V_m40C

OpenSTA 3.1.0 times each chain with our Liberty from lib/fast_1p65V_m40C, with no wire load,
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
| all_five | 18.6 ps | rise | fall | 183.70 ps | 181.38 ps | +1.28% | pass |
| all_five | 18.6 ps | fall | rise | 220.75 ps | 219.43 ps | +0.60% | pass |
| all_five | 174 ps | rise | fall | 195.56 ps | 191.57 ps | +2.08% | pass |
| all_five | 174 ps | fall | rise | 232.43 ps | 228.98 ps | +1.51% | pass |
| b1_select | 18.6 ps | rise | rise | 160.90 ps | 161.16 ps | -0.16% | pass |
| b1_select | 18.6 ps | fall | fall | 187.84 ps | 188.85 ps | -0.53% | pass |
| b1_select | 174 ps | rise | rise | 172.21 ps | 170.19 ps | +1.18% | pass |
| b1_select | 174 ps | fall | fall | 199.86 ps | 199.54 ps | +0.16% | pass |
| nand_nor | 18.6 ps | rise | fall | 87.34 ps | 86.54 ps | +0.92% | pass |
| nand_nor | 18.6 ps | fall | rise | 163.09 ps | 162.71 ps | +0.23% | pass |
| nand_nor | 174 ps | rise | fall | 98.96 ps | 96.77 ps | +2.26% | pass |
| nand_nor | 174 ps | fall | rise | 174.78 ps | 172.28 ps | +1.45% | pass |
| second_pins | 18.6 ps | rise | fall | 232.12 ps | 231.44 ps | +0.30% | pass |
| second_pins | 18.6 ps | fall | rise | 181.51 ps | 180.01 ps | +0.84% | pass |
| second_pins | 174 ps | rise | fall | 243.45 ps | 241.60 ps | +0.76% | pass |
| second_pins | 174 ps | fall | rise | 192.27 ps | 190.88 ps | +0.73% | pass |

All 16 paths lie within 10% of ngspice. The worst path is nand_nor at 174 ps with a rise input, +2.26% (98.96 ps against 96.77 ps). Its largest stage difference is stage1 (nand3_1 A) at +3.35 ps of the path's +2.19 ps, and OpenSTA is slower than ngspice in 3 of its 5 stages.

| Stage | Cell and pin | OpenSTA | ngspice | Difference |
| --- | --- | --- | --- | --- |
| drive | inv_8 A | 14.12 ps | 14.04 ps | +0.08 ps |
| stage1 | nand3_1 A | 22.73 ps | 19.38 ps | +3.35 ps |
| stage2 | nor2_2 B | 12.42 ps | 13.14 ps | -0.71 ps |
| stage3 | nand3_1 C | 22.17 ps | 21.41 ps | +0.75 ps |
| stage4 | nor2_2 A | 27.52 ps | 28.80 ps | -1.28 ps |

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
| drive | inv_8 A (unconditional) | fall | 174.00 ps | 2.959 fF | 14.13 ps | 14.12 ps | 18.43 ps | 18.43 ps | 14.04 ps |
| stage1 | nand3_1 A (unconditional) | rise | 18.43 ps | 5.562 fF | 22.62 ps | 22.62 ps | 18.84 ps | 18.84 ps | 19.80 ps |
| stage2 | nor2_2 A (unconditional) | fall | 18.84 ps | 3.310 fF | 15.16 ps | 15.16 ps | 10.81 ps | 10.81 ps | 15.14 ps |
| stage3 | a21oi_1 A1 (unconditional) | rise | 10.81 ps | 3.754 fF | 30.97 ps | 30.97 ps | 24.26 ps | 24.26 ps | 28.67 ps |
| stage4 | o21ai_1 A1 (unconditional) | fall | 24.26 ps | 2.844 fF | 32.12 ps | 32.12 ps | 22.85 ps | 22.85 ps | 32.44 ps |
| stage5 | mux2_1 A0 (when !A1&!S) | fall | 22.85 ps | 20.807 fF | 80.57 ps | 80.57 ps | 42.67 ps | 42.67 ps | 81.48 ps |

The hand sum is 195.56 ps and OpenSTA gives 195.56 ps, -0.000 ps or -0.0001% apart against a limit of 1% (pass). With each stage passing on the slew of its own arc instead of the largest, the sum would be 195.56 ps.

ngspice ran 8 decks, 0 of them in this run and 8 from the cache. 0 needed longer windows and 0 the fallback integration method.

Made by `ogive -q -j 6 paths --corner fast_1p65V_m40C` at commit bf31ead.
