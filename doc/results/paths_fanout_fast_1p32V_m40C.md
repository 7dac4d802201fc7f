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
| fanout | inv_8 A, nor2_2 B, nand3_1 B, o21ai_1 B1, a21oi_1 A2, mux2_1 A1, buf_1 A, inv_8 A, o21ai_1 A2 | out | 28 | 30 fF at out, 2 fF at each of 28 nets that drive no pin |

| Chain | Input slew | Input edge | Timed node edge | OpenSTA | ngspice | Error | Check |
| --- | --- | --- | --- | --- | --- | --- | --- |
| fanout | 18.6 ps | rise | fall | 1313.88 ps | 1624.03 ps | -19.10% | FAIL |
| fanout | 18.6 ps | fall | rise | 1142.95 ps | 1367.42 ps | -16.42% | FAIL |
| fanout | 174 ps | rise | fall | 1334.42 ps | 1641.42 ps | -18.70% | FAIL |
| fanout | 174 ps | fall | rise | 1163.18 ps | 1384.98 ps | -16.01% | FAIL |

4 of 4 paths miss the 10% limit. The worst path is fanout at 18.6 ps with a rise input, -19.10% (1313.88 ps against 1624.03 ps). Its largest stage difference is stage3 (o21ai_1 B1) at -111.91 ps of the path's -310.14 ps, and OpenSTA is slower than ngspice in 2 of its 9 stages.

| Stage | Cell and pin | OpenSTA | ngspice | Difference |
| --- | --- | --- | --- | --- |
| stage0 | inv_8 A | 12.53 ps | 12.42 ps | +0.11 ps |
| stage1 | nor2_2 B | 43.27 ps | 41.47 ps | +1.80 ps |
| stage2 | nand3_1 B | 387.62 ps | 479.65 ps | -92.04 ps |
| stage3 | o21ai_1 B1 | 220.09 ps | 332.00 ps | -111.91 ps |
| stage4 | a21oi_1 A2 | 122.54 ps | 137.81 ps | -15.27 ps |
| stage5 | mux2_1 A1 | 114.41 ps | 115.08 ps | -0.67 ps |
| stage6 | buf_1 A | 250.06 ps | 287.64 ps | -37.58 ps |
| stage7 | inv_8 A | 40.67 ps | 74.05 ps | -33.38 ps |
| stage8 | o21ai_1 A2 | 122.69 ps | 143.90 ps | -21.21 ps |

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
| stage0 | inv_8 A (unconditional) | fall | 174.00 ps | 5.086 fF | 25.94 ps | 25.94 ps | 22.90 ps | 22.90 ps | 25.84 ps |
| stage1 | nor2_2 B (unconditional) | rise | 22.90 ps | 14.732 fF | 49.77 ps | 49.77 ps | 48.72 ps | 48.72 ps | 45.33 ps |
| stage2 | nand3_1 B (unconditional) | fall | 48.72 ps | 82.316 fF | 388.25 ps | 388.25 ps | 476.40 ps | 476.40 ps | 479.78 ps |
| stage3 | o21ai_1 B1 (when A1&!A2) | rise | 476.40 ps | 24.462 fF | 220.09 ps | 220.09 ps | 208.21 ps | 208.21 ps | 332.00 ps |
| stage4 | a21oi_1 A2 (unconditional) | fall | 208.21 ps | 11.180 fF | 122.54 ps | 122.54 ps | 89.60 ps | 89.60 ps | 137.81 ps |
| stage5 | mux2_1 A1 (when !A0&S) | fall | 89.60 ps | 8.923 fF | 114.41 ps | 114.41 ps | 36.69 ps | 36.69 ps | 115.08 ps |
| stage6 | buf_1 A (unconditional) | fall | 36.69 ps | 138.530 fF | 250.06 ps | 250.06 ps | 287.20 ps | 287.20 ps | 287.64 ps |
| stage7 | inv_8 A (unconditional) | rise | 287.20 ps | 17.908 fF | 40.67 ps | 40.67 ps | 43.35 ps | 43.35 ps | 74.05 ps |
| stage8 | o21ai_1 A2 (unconditional) | fall | 43.35 ps | 30.000 fF | 122.69 ps | 122.69 ps | 124.81 ps | 124.81 ps | 143.90 ps |

The hand sum is 1334.42 ps and OpenSTA gives 1334.42 ps, -0.000 ps or -0.0000% apart against a limit of 1% (pass). With each stage passing on the slew of its own arc instead of the largest, the sum would be 1334.42 ps.

ngspice ran 2 decks, 0 of them in this run and 2 from the cache. 0 needed longer windows and 0 the fallback integration method.

Made by `ogive -q -j 6 paths --corner fast_1p32V_m40C --chains tests/cases/fanout/fanout.v --hand-sum fanout` at commit bf31ead.
