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
| fanout | inv_8 A, nor2_2 B, nand3_1 B, o21ai_1 B1, a21oi_1 A2, mux2_1 A1, buf_1 A, inv_8 A, o21ai_1 A2 | out | 28 | 30 fF at out, 2 fF at each of 28 nets that drive no pin |

| Chain | Input slew | Input edge | Timed node edge | OpenSTA | ngspice | Error | Check |
| --- | --- | --- | --- | --- | --- | --- | --- |
| fanout | 18.6 ps | rise | fall | 931.22 ps | 1139.98 ps | -18.31% | FAIL |
| fanout | 18.6 ps | fall | rise | 829.96 ps | 982.23 ps | -15.50% | FAIL |
| fanout | 174 ps | rise | fall | 943.92 ps | 1150.26 ps | -17.94% | FAIL |
| fanout | 174 ps | fall | rise | 844.17 ps | 994.56 ps | -15.12% | FAIL |

4 of 4 paths miss the 10% limit. The worst path is fanout at 18.6 ps with a rise input, -18.31% (931.22 ps against 1139.98 ps). Its largest stage difference is stage3 (o21ai_1 B1) at -87.40 ps of the path's -208.76 ps, and OpenSTA is slower than ngspice in 2 of its 9 stages.

| Stage | Cell and pin | OpenSTA | ngspice | Difference |
| --- | --- | --- | --- | --- |
| stage0 | inv_8 A | 8.42 ps | 8.29 ps | +0.13 ps |
| stage1 | nor2_2 B | 31.71 ps | 30.46 ps | +1.25 ps |
| stage2 | nand3_1 B | 281.52 ps | 329.33 ps | -47.81 ps |
| stage3 | o21ai_1 B1 | 149.34 ps | 236.74 ps | -87.40 ps |
| stage4 | a21oi_1 A2 | 74.59 ps | 85.41 ps | -10.82 ps |
| stage5 | mux2_1 A1 | 78.03 ps | 80.09 ps | -2.06 ps |
| stage6 | buf_1 A | 192.96 ps | 215.20 ps | -22.24 ps |
| stage7 | inv_8 A | 27.12 ps | 56.52 ps | -29.39 ps |
| stage8 | o21ai_1 A2 | 87.52 ps | 97.94 ps | -10.42 ps |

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
| stage0 | inv_8 A (unconditional) | fall | 174.00 ps | 5.204 fF | 15.62 ps | 15.63 ps | 19.60 ps | 19.60 ps | 15.59 ps |
| stage1 | nor2_2 B (unconditional) | rise | 19.60 ps | 14.956 fF | 36.51 ps | 36.51 ps | 37.28 ps | 37.28 ps | 33.27 ps |
| stage2 | nand3_1 B (unconditional) | fall | 37.28 ps | 86.502 fF | 282.21 ps | 282.21 ps | 361.07 ps | 361.07 ps | 329.50 ps |
| stage3 | o21ai_1 B1 (when A1&!A2) | rise | 361.07 ps | 26.074 fF | 149.34 ps | 149.34 ps | 153.27 ps | 153.27 ps | 236.73 ps |
| stage4 | a21oi_1 A2 (unconditional) | fall | 153.27 ps | 11.488 fF | 74.59 ps | 74.59 ps | 66.05 ps | 66.05 ps | 85.41 ps |
| stage5 | mux2_1 A1 (when !A0&S) | fall | 66.05 ps | 9.399 fF | 78.03 ps | 78.03 ps | 27.87 ps | 27.87 ps | 80.09 ps |
| stage6 | buf_1 A (unconditional) | fall | 27.87 ps | 145.647 fF | 192.96 ps | 192.96 ps | 229.13 ps | 229.13 ps | 215.20 ps |
| stage7 | inv_8 A (unconditional) | rise | 229.13 ps | 18.802 fF | 27.13 ps | 27.12 ps | 31.99 ps | 31.99 ps | 56.52 ps |
| stage8 | o21ai_1 A2 (unconditional) | fall | 31.99 ps | 30.000 fF | 87.52 ps | 87.52 ps | 94.17 ps | 94.17 ps | 97.94 ps |

The hand sum is 943.92 ps and OpenSTA gives 943.92 ps, +0.000 ps or +0.0000% apart against a limit of 1% (pass). With each stage passing on the slew of its own arc instead of the largest, the sum would be 943.92 ps.

ngspice ran 2 decks, 0 of them in this run and 2 from the cache. 0 needed longer windows and 0 the fallback integration method.

Made by `ogive -q -j 6 paths --corner fast_1p65V_m40C --chains tests/cases/fanout/fanout.v --hand-sum fanout` at commit bf31ead.
