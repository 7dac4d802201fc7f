# Timed paths at typ_1p50V_25C

OpenSTA 3.1.0 times each chain with our Liberty from lib/typ_1p50V_25C, with no wire load,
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
| all_five | 18.6 ps | rise | fall | 263.48 ps | 261.64 ps | +0.70% | pass |
| all_five | 18.6 ps | fall | rise | 310.22 ps | 308.46 ps | +0.57% | pass |
| all_five | 174 ps | rise | fall | 279.47 ps | 274.95 ps | +1.64% | pass |
| all_five | 174 ps | fall | rise | 325.45 ps | 321.24 ps | +1.31% | pass |
| b1_select | 18.6 ps | rise | rise | 228.67 ps | 229.76 ps | -0.47% | pass |
| b1_select | 18.6 ps | fall | fall | 258.10 ps | 259.28 ps | -0.46% | pass |
| b1_select | 174 ps | rise | rise | 243.08 ps | 241.26 ps | +0.75% | pass |
| b1_select | 174 ps | fall | fall | 274.67 ps | 273.81 ps | +0.31% | pass |
| nand_nor | 18.6 ps | rise | fall | 123.82 ps | 124.39 ps | -0.46% | pass |
| nand_nor | 18.6 ps | fall | rise | 227.59 ps | 226.90 ps | +0.30% | pass |
| nand_nor | 174 ps | rise | fall | 139.65 ps | 137.73 ps | +1.39% | pass |
| nand_nor | 174 ps | fall | rise | 242.82 ps | 239.69 ps | +1.31% | pass |
| second_pins | 18.6 ps | rise | fall | 323.92 ps | 323.26 ps | +0.20% | pass |
| second_pins | 18.6 ps | fall | rise | 255.50 ps | 254.87 ps | +0.25% | pass |
| second_pins | 174 ps | rise | fall | 339.87 ps | 336.61 ps | +0.97% | pass |
| second_pins | 174 ps | fall | rise | 271.77 ps | 269.92 ps | +0.69% | pass |

All 16 paths lie within 10% of ngspice. The worst path is all_five at 174 ps with a rise input, +1.64% (279.47 ps against 274.95 ps). Its largest stage difference is stage1 (nand3_1 A) at +3.40 ps of the path's +4.52 ps, and OpenSTA is slower than ngspice in 3 of its 6 stages.

| Stage | Cell and pin | OpenSTA | ngspice | Difference |
| --- | --- | --- | --- | --- |
| drive | inv_8 A | 19.55 ps | 19.41 ps | +0.13 ps |
| stage1 | nand3_1 A | 30.87 ps | 27.47 ps | +3.40 ps |
| stage2 | nor2_2 A | 21.74 ps | 22.16 ps | -0.42 ps |
| stage3 | a21oi_1 A1 | 45.34 ps | 42.45 ps | +2.89 ps |
| stage4 | o21ai_1 A1 | 46.19 ps | 46.97 ps | -0.78 ps |
| stage5 | mux2_1 A0 | 115.79 ps | 116.49 ps | -0.70 ps |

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
| drive | inv_8 A (unconditional) | fall | 174.00 ps | 2.766 fF | 19.55 ps | 19.55 ps | 20.55 ps | 20.55 ps | 19.41 ps |
| stage1 | nand3_1 A (unconditional) | rise | 20.55 ps | 5.208 fF | 30.87 ps | 30.87 ps | 26.26 ps | 26.26 ps | 27.47 ps |
| stage2 | nor2_2 A (unconditional) | fall | 26.26 ps | 3.052 fF | 21.74 ps | 21.74 ps | 14.21 ps | 14.21 ps | 22.16 ps |
| stage3 | a21oi_1 A1 (unconditional) | rise | 14.21 ps | 3.529 fF | 45.34 ps | 45.34 ps | 35.92 ps | 35.92 ps | 42.45 ps |
| stage4 | o21ai_1 A1 (unconditional) | fall | 35.92 ps | 2.646 fF | 46.19 ps | 46.19 ps | 29.45 ps | 29.45 ps | 46.97 ps |
| stage5 | mux2_1 A0 (when !A1&!S) | fall | 29.45 ps | 19.119 fF | 115.79 ps | 115.79 ps | 57.02 ps | 57.02 ps | 116.49 ps |

The hand sum is 279.47 ps and OpenSTA gives 279.47 ps, -0.000 ps or -0.0001% apart against a limit of 1% (pass). With each stage passing on the slew of its own arc instead of the largest, the sum would be 279.47 ps.

ngspice ran 8 decks, 0 of them in this run and 8 from the cache. 0 needed longer windows and 0 the fallback integration method.

Made by `ogive -q -j 6 paths --corner typ_1p50V_25C` at commit bf31ead.
