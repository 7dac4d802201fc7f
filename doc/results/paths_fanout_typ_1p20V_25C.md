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
| fanout | inv_8 A, nor2_2 B, nand3_1 B, o21ai_1 B1, a21oi_1 A2, mux2_1 A1, buf_1 A, inv_8 A, o21ai_1 A2 | out | 28 | 30 fF at out, 2 fF at each of 28 nets that drive no pin |

| Chain | Input slew | Input edge | Timed node edge | OpenSTA | ngspice | Error | Check |
| --- | --- | --- | --- | --- | --- | --- | --- |
| fanout | 18.6 ps | rise | fall | 1894.19 ps | 2339.30 ps | -19.03% | FAIL |
| fanout | 18.6 ps | fall | rise | 1704.59 ps | 2055.98 ps | -17.09% | FAIL |
| fanout | 174 ps | rise | fall | 1924.42 ps | 2365.22 ps | -18.64% | FAIL |
| fanout | 174 ps | fall | rise | 1737.12 ps | 2084.60 ps | -16.67% | FAIL |

4 of 4 paths miss the 10% limit. The worst path is fanout at 18.6 ps with a rise input, -19.03% (1894.19 ps against 2339.30 ps). Its largest stage difference is stage3 (o21ai_1 B1) at -176.56 ps of the path's -445.11 ps, and OpenSTA is slower than ngspice in 3 of its 9 stages.

| Stage | Cell and pin | OpenSTA | ngspice | Difference |
| --- | --- | --- | --- | --- |
| stage0 | inv_8 A | 16.61 ps | 16.47 ps | +0.14 ps |
| stage1 | nor2_2 B | 64.28 ps | 62.81 ps | +1.48 ps |
| stage2 | nand3_1 B | 523.17 ps | 633.60 ps | -110.43 ps |
| stage3 | o21ai_1 B1 | 325.81 ps | 502.37 ps | -176.56 ps |
| stage4 | a21oi_1 A2 | 189.53 ps | 212.52 ps | -22.98 ps |
| stage5 | mux2_1 A1 | 174.32 ps | 173.11 ps | +1.21 ps |
| stage6 | buf_1 A | 350.89 ps | 390.29 ps | -39.39 ps |
| stage7 | inv_8 A | 66.02 ps | 129.43 ps | -63.41 ps |
| stage8 | o21ai_1 A2 | 183.54 ps | 218.71 ps | -35.16 ps |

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
| stage0 | inv_8 A (unconditional) | fall | 174.00 ps | 4.759 fF | 37.05 ps | 37.05 ps | 28.57 ps | 28.57 ps | 36.97 ps |
| stage1 | nor2_2 B (unconditional) | rise | 28.57 ps | 13.837 fF | 73.63 ps | 73.63 ps | 71.96 ps | 71.96 ps | 68.02 ps |
| stage2 | nand3_1 B (unconditional) | fall | 71.96 ps | 75.177 fF | 523.62 ps | 523.62 ps | 619.32 ps | 619.32 ps | 633.81 ps |
| stage3 | o21ai_1 B1 (when A1&!A2) | rise | 619.32 ps | 21.941 fF | 325.81 ps | 325.81 ps | 287.12 ps | 287.12 ps | 502.37 ps |
| stage4 | a21oi_1 A2 (unconditional) | fall | 287.12 ps | 10.482 fF | 189.53 ps | 189.53 ps | 121.62 ps | 121.62 ps | 212.52 ps |
| stage5 | mux2_1 A1 (when !A0&S) | fall | 121.62 ps | 8.173 fF | 174.32 ps | 174.32 ps | 53.01 ps | 53.01 ps | 173.11 ps |
| stage6 | buf_1 A (unconditional) | fall | 53.01 ps | 126.392 fF | 350.89 ps | 350.89 ps | 383.55 ps | 383.55 ps | 390.29 ps |
| stage7 | inv_8 A (unconditional) | rise | 383.55 ps | 16.076 fF | 66.02 ps | 66.02 ps | 63.77 ps | 63.77 ps | 129.43 ps |
| stage8 | o21ai_1 A2 (unconditional) | fall | 63.77 ps | 30.000 fF | 183.54 ps | 183.54 ps | 179.45 ps | 179.45 ps | 218.71 ps |

The hand sum is 1924.42 ps and OpenSTA gives 1924.42 ps, -0.000 ps or -0.0000% apart against a limit of 1% (pass). With each stage passing on the slew of its own arc instead of the largest, the sum would be 1924.42 ps.

ngspice ran 2 decks, 0 of them in this run and 2 from the cache. 0 needed longer windows and 0 the fallback integration method.

Made by `ogive -q -j 6 paths --corner typ_1p20V_25C --chains tests/cases/fanout/fanout.v --hand-sum fanout` at commit bf31ead.
