# Timed paths at slow_1p08V_125C

OpenSTA 3.1.0 times each chain with our Liberty from lib/slow_1p08V_125C, with no wire load,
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
| all_five | 18.6 ps | rise | fall | 597.94 ps | 601.98 ps | -0.67% | pass |
| all_five | 18.6 ps | fall | rise | 710.00 ps | 718.43 ps | -1.17% | pass |
| all_five | 174 ps | rise | fall | 644.14 ps | 642.64 ps | +0.23% | pass |
| all_five | 174 ps | fall | rise | 748.82 ps | 752.12 ps | -0.44% | pass |
| b1_select | 18.6 ps | rise | rise | 519.30 ps | 525.83 ps | -1.24% | pass |
| b1_select | 18.6 ps | fall | fall | 582.43 ps | 595.75 ps | -2.24% | pass |
| b1_select | 174 ps | rise | rise | 560.06 ps | 560.73 ps | -0.12% | pass |
| b1_select | 174 ps | fall | fall | 627.64 ps | 635.55 ps | -1.24% | pass |
| nand_nor | 18.6 ps | rise | fall | 271.50 ps | 275.28 ps | -1.37% | pass |
| nand_nor | 18.6 ps | fall | rise | 536.25 ps | 543.32 ps | -1.30% | pass |
| nand_nor | 174 ps | rise | fall | 317.67 ps | 315.95 ps | +0.54% | pass |
| nand_nor | 174 ps | fall | rise | 575.05 ps | 577.07 ps | -0.35% | pass |
| second_pins | 18.6 ps | rise | fall | 748.38 ps | 755.21 ps | -0.90% | pass |
| second_pins | 18.6 ps | fall | rise | 571.56 ps | 573.58 ps | -0.35% | pass |
| second_pins | 174 ps | rise | fall | 793.73 ps | 794.43 ps | -0.09% | pass |
| second_pins | 174 ps | fall | rise | 619.34 ps | 615.19 ps | +0.67% | pass |

All 16 paths lie within 10% of ngspice. The worst path is b1_select at 18.6 ps with a fall input, -2.24% (582.43 ps against 595.75 ps). Its largest stage difference is stage4 (nand3_1 B) at -18.59 ps of the path's -13.32 ps, and OpenSTA is slower than ngspice in 4 of its 5 stages.

| Stage | Cell and pin | OpenSTA | ngspice | Difference |
| --- | --- | --- | --- | --- |
| drive | inv_8 A | 22.01 ps | 21.75 ps | +0.26 ps |
| stage1 | a21oi_1 B1 | 39.88 ps | 39.46 ps | +0.42 ps |
| stage2 | mux2_1 S | 193.58 ps | 192.57 ps | +1.01 ps |
| stage3 | o21ai_1 B1 | 64.13 ps | 60.54 ps | +3.59 ps |
| stage4 | nand3_1 B | 262.83 ps | 281.42 ps | -18.59 ps |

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
| drive | inv_8 A (unconditional) | fall | 174.00 ps | 2.508 fF | 49.52 ps | 49.52 ps | 35.85 ps | 35.85 ps | 49.21 ps |
| stage1 | nand3_1 A (unconditional) | rise | 35.85 ps | 4.750 fF | 65.94 ps | 65.94 ps | 52.56 ps | 52.56 ps | 60.33 ps |
| stage2 | nor2_2 A (unconditional) | fall | 52.56 ps | 2.510 fF | 52.44 ps | 52.44 ps | 26.57 ps | 26.57 ps | 54.07 ps |
| stage3 | a21oi_1 A1 (unconditional) | rise | 26.57 ps | 2.983 fF | 98.32 ps | 98.32 ps | 70.86 ps | 70.86 ps | 96.44 ps |
| stage4 | o21ai_1 A1 (unconditional) | fall | 70.86 ps | 2.354 fF | 112.27 ps | 112.27 ps | 62.84 ps | 62.84 ps | 115.80 ps |
| stage5 | mux2_1 A0 (when !A1&!S) | fall | 62.84 ps | 16.623 fF | 265.66 ps | 265.66 ps | 118.40 ps | 118.39 ps | 266.79 ps |

The hand sum is 644.14 ps and OpenSTA gives 644.14 ps, +0.000 ps or +0.0001% apart against a limit of 1% (pass). With each stage passing on the slew of its own arc instead of the largest, the sum would be 644.14 ps.

ngspice ran 8 decks, 0 of them in this run and 8 from the cache. 0 needed longer windows and 0 the fallback integration method.

Made by `ogive -q -j 6 paths --corner slow_1p08V_125C` at commit bf31ead.
