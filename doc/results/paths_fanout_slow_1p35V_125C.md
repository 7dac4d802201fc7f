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
| fanout | inv_8 A, nor2_2 B, nand3_1 B, o21ai_1 B1, a21oi_1 A2, mux2_1 A1, buf_1 A, inv_8 A, o21ai_1 A2 | out | 28 | 30 fF at out, 2 fF at each of 28 nets that drive no pin |

| Chain | Input slew | Input edge | Timed node edge | OpenSTA | ngspice | Error | Check |
| --- | --- | --- | --- | --- | --- | --- | --- |
| fanout | 18.6 ps | rise | fall | 1906.39 ps | 2339.00 ps | -18.50% | FAIL |
| fanout | 18.6 ps | fall | rise | 1719.91 ps | 2058.44 ps | -16.45% | FAIL |
| fanout | 174 ps | rise | fall | 1929.43 ps | 2358.34 ps | -18.19% | FAIL |
| fanout | 174 ps | fall | rise | 1746.94 ps | 2082.34 ps | -16.11% | FAIL |

4 of 4 paths miss the 10% limit. The worst path is fanout at 18.6 ps with a rise input, -18.50% (1906.39 ps against 2339.00 ps). Its largest stage difference is stage3 (o21ai_1 B1) at -181.60 ps of the path's -432.61 ps, and OpenSTA is slower than ngspice in 3 of its 9 stages.

| Stage | Cell and pin | OpenSTA | ngspice | Difference |
| --- | --- | --- | --- | --- |
| stage0 | inv_8 A | 16.17 ps | 16.04 ps | +0.13 ps |
| stage1 | nor2_2 B | 65.12 ps | 63.41 ps | +1.71 ps |
| stage2 | nand3_1 B | 523.54 ps | 615.93 ps | -92.39 ps |
| stage3 | o21ai_1 B1 | 308.00 ps | 489.60 ps | -181.60 ps |
| stage4 | a21oi_1 A2 | 174.25 ps | 194.53 ps | -20.27 ps |
| stage5 | mux2_1 A1 | 173.11 ps | 172.23 ps | +0.88 ps |
| stage6 | buf_1 A | 386.82 ps | 430.13 ps | -43.31 ps |
| stage7 | inv_8 A | 62.92 ps | 129.61 ps | -66.69 ps |
| stage8 | o21ai_1 A2 | 196.45 ps | 227.51 ps | -31.06 ps |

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
| stage0 | inv_8 A (unconditional) | fall | 174.00 ps | 4.614 fF | 31.07 ps | 31.07 ps | 27.67 ps | 27.67 ps | 30.96 ps |
| stage1 | nor2_2 B (unconditional) | rise | 27.67 ps | 13.474 fF | 72.89 ps | 72.89 ps | 74.85 ps | 74.85 ps | 67.67 ps |
| stage2 | nand3_1 B (unconditional) | fall | 74.85 ps | 73.601 fF | 523.92 ps | 523.92 ps | 629.36 ps | 629.36 ps | 616.10 ps |
| stage3 | o21ai_1 B1 (when A1&!A2) | rise | 629.36 ps | 22.152 fF | 308.00 ps | 308.00 ps | 292.78 ps | 292.78 ps | 489.60 ps |
| stage4 | a21oi_1 A2 (unconditional) | fall | 292.78 ps | 10.220 fF | 174.25 ps | 174.25 ps | 128.63 ps | 128.63 ps | 194.53 ps |
| stage5 | mux2_1 A1 (when !A0&S) | fall | 128.63 ps | 8.072 fF | 173.11 ps | 173.11 ps | 57.46 ps | 57.46 ps | 172.23 ps |
| stage6 | buf_1 A (unconditional) | fall | 57.46 ps | 123.729 fF | 386.82 ps | 386.82 ps | 426.65 ps | 426.65 ps | 430.13 ps |
| stage7 | inv_8 A (unconditional) | rise | 426.65 ps | 16.114 fF | 62.92 ps | 62.92 ps | 65.41 ps | 65.41 ps | 129.61 ps |
| stage8 | o21ai_1 A2 (unconditional) | fall | 65.41 ps | 30.000 fF | 196.45 ps | 196.45 ps | 199.77 ps | 199.77 ps | 227.51 ps |

The hand sum is 1929.43 ps and OpenSTA gives 1929.43 ps, +0.000 ps or +0.0000% apart against a limit of 1% (pass). With each stage passing on the slew of its own arc instead of the largest, the sum would be 1929.43 ps.

ngspice ran 2 decks, 0 of them in this run and 2 from the cache. 0 needed longer windows and 0 the fallback integration method.

Made by `ogive -q -j 6 paths --corner slow_1p35V_125C --chains tests/cases/fanout/fanout.v --hand-sum fanout` at commit bf31ead.
