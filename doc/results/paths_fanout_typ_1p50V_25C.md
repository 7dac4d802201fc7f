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
| fanout | inv_8 A, nor2_2 B, nand3_1 B, o21ai_1 B1, a21oi_1 A2, mux2_1 A1, buf_1 A, inv_8 A, o21ai_1 A2 | out | 28 | 30 fF at out, 2 fF at each of 28 nets that drive no pin |

| Chain | Input slew | Input edge | Timed node edge | OpenSTA | ngspice | Error | Check |
| --- | --- | --- | --- | --- | --- | --- | --- |
| fanout | 18.6 ps | rise | fall | 1269.17 ps | 1553.62 ps | -18.31% | FAIL |
| fanout | 18.6 ps | fall | rise | 1182.18 ps | 1410.27 ps | -16.17% | FAIL |
| fanout | 174 ps | rise | fall | 1285.31 ps | 1566.81 ps | -17.97% | FAIL |
| fanout | 174 ps | fall | rise | 1201.27 ps | 1427.02 ps | -15.82% | FAIL |

4 of 4 paths miss the 10% limit. The worst path is fanout at 18.6 ps with a rise input, -18.31% (1269.17 ps against 1553.62 ps). Its largest stage difference is stage3 (o21ai_1 B1) at -122.52 ps of the path's -284.45 ps, and OpenSTA is slower than ngspice in 2 of its 9 stages.

| Stage | Cell and pin | OpenSTA | ngspice | Difference |
| --- | --- | --- | --- | --- |
| stage0 | inv_8 A | 11.56 ps | 11.44 ps | +0.12 ps |
| stage1 | nor2_2 B | 45.72 ps | 44.05 ps | +1.67 ps |
| stage2 | nand3_1 B | 357.07 ps | 414.96 ps | -57.89 ps |
| stage3 | o21ai_1 B1 | 209.80 ps | 332.32 ps | -122.52 ps |
| stage4 | a21oi_1 A2 | 108.20 ps | 124.12 ps | -15.91 ps |
| stage5 | mux2_1 A1 | 113.71 ps | 114.07 ps | -0.36 ps |
| stage6 | buf_1 A | 259.28 ps | 285.50 ps | -26.22 ps |
| stage7 | inv_8 A | 40.86 ps | 86.04 ps | -45.18 ps |
| stage8 | o21ai_1 A2 | 122.97 ps | 141.12 ps | -18.15 ps |

## Arcs OpenSTA used

Every side input is tied to a constant. Where a pin has `when` groups, OpenSTA
disables the unconditional group and the groups whose condition the constants make
false, and times the one left. The slew it passes on is still the largest over all
groups of the pin, the disabled ones included. A `when` group times 2 of the 9 stages.

| Chain | Stage | Cell and pin | Side inputs | Arc used | Arcs disabled |
| --- | --- | --- | --- | --- | --- |
| fanout | stage0 | inv_8 A | none | unconditional | none |
| fanout | stage1 | nor2_2 B | A=0 | unconditional | none |
| fanout | stage2 | nand3_1 B | A=1, C=1 | unconditional | none |
| fanout | stage3 | o21ai_1 B1 | A1=1, A2=0 | when A1*!A2 | unconditional, when A1*A2, when !A1*A2 |
| fanout | stage4 | a21oi_1 A2 | A1=1, B1=0 | unconditional | none |
| fanout | stage5 | mux2_1 A1 | A0=0, S=1 | when !A0*S | unconditional, when A0*S |
| fanout | stage6 | buf_1 A | none | unconditional | none |
| fanout | stage7 | inv_8 A | none | unconditional | none |
| fanout | stage8 | o21ai_1 A2 | A1=0, B1=1 | unconditional | none |

## Hand sum

The hand sum adds the stage delays of fanout at 174 ps with a rising input, looked up in our Liberty tables by bilinear interpolation. Each stage
is looked up at the slew the stage before passes on and at the capacitance of the
pins it drives, from the group OpenSTA used.

| Stage | Cell, pin and arc | Output edge | Input slew | Load | Hand delay | OpenSTA delay | Hand slew | OpenSTA slew | ngspice delay |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| stage0 | inv_8 A (unconditional) | fall | 174.00 ps | 4.894 fF | 21.47 ps | 21.47 ps | 22.06 ps | 22.06 ps | 21.42 ps |
| stage1 | nor2_2 B (unconditional) | rise | 22.06 ps | 14.275 fF | 51.46 ps | 51.46 ps | 53.32 ps | 53.32 ps | 47.15 ps |
| stage2 | nand3_1 B (unconditional) | fall | 53.32 ps | 79.549 fF | 357.56 ps | 357.56 ps | 437.40 ps | 437.40 ps | 415.08 ps |
| stage3 | o21ai_1 B1 (when A1&!A2) | rise | 437.40 ps | 24.196 fF | 209.80 ps | 209.80 ps | 204.22 ps | 204.22 ps | 332.32 ps |
| stage4 | a21oi_1 A2 (unconditional) | fall | 204.22 ps | 10.814 fF | 108.20 ps | 108.20 ps | 85.92 ps | 85.92 ps | 124.12 ps |
| stage5 | mux2_1 A1 (when !A0&S) | fall | 85.92 ps | 8.676 fF | 113.71 ps | 113.71 ps | 38.36 ps | 38.36 ps | 114.07 ps |
| stage6 | buf_1 A (unconditional) | fall | 38.36 ps | 133.834 fF | 259.28 ps | 259.28 ps | 291.47 ps | 291.47 ps | 285.50 ps |
| stage7 | inv_8 A (unconditional) | rise | 291.47 ps | 17.587 fF | 40.86 ps | 40.86 ps | 43.53 ps | 43.53 ps | 86.04 ps |
| stage8 | o21ai_1 A2 (unconditional) | fall | 43.53 ps | 30.000 fF | 122.98 ps | 122.97 ps | 126.58 ps | 126.58 ps | 141.12 ps |

The hand sum is 1285.31 ps and OpenSTA gives 1285.31 ps, -0.000 ps or -0.0000% apart against a limit of 1% (pass). With each stage passing on the slew of its own arc instead of the largest, the sum would be 1285.31 ps.

ngspice ran 2 decks, 0 of them in this run and 2 from the cache. 0 needed longer windows and 0 the fallback integration method.

Made by `ogive -q -j 6 paths --corner typ_1p50V_25C --chains tests/cases/fanout/fanout.v --hand-sum fanout` at commit bf31ead.
