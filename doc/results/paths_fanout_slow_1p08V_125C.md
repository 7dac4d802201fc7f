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
| fanout | inv_8 A, nor2_2 B, nand3_1 B, o21ai_1 B1, a21oi_1 A2, mux2_1 A1, buf_1 A, inv_8 A, o21ai_1 A2 | out | 28 | 30 fF at out, 2 fF at each of 28 nets that drive no pin |

| Chain | Input slew | Input edge | Timed node edge | OpenSTA | ngspice | Error | Check |
| --- | --- | --- | --- | --- | --- | --- | --- |
| fanout | 18.6 ps | rise | fall | 2981.70 ps | 3686.53 ps | -19.12% | FAIL |
| fanout | 18.6 ps | fall | rise | 2602.69 ps | 3133.36 ps | -16.94% | FAIL |
| fanout | 174 ps | rise | fall | 3026.97 ps | 3725.94 ps | -18.76% | FAIL |
| fanout | 174 ps | fall | rise | 2653.09 ps | 3178.28 ps | -16.52% | FAIL |

4 of 4 paths miss the 10% limit. The worst path is fanout at 18.6 ps with a rise input, -19.12% (2981.70 ps against 3686.53 ps). Its largest stage difference is stage3 (o21ai_1 B1) at -289.35 ps of the path's -704.83 ps, and OpenSTA is slower than ngspice in 3 of its 9 stages.

| Stage | Cell and pin | OpenSTA | ngspice | Difference |
| --- | --- | --- | --- | --- |
| stage0 | inv_8 A | 22.15 ps | 21.96 ps | +0.19 ps |
| stage1 | nor2_2 B | 96.46 ps | 95.40 ps | +1.06 ps |
| stage2 | nand3_1 B | 806.98 ps | 969.48 ps | -162.50 ps |
| stage3 | o21ai_1 B1 | 506.02 ps | 795.37 ps | -289.35 ps |
| stage4 | a21oi_1 A2 | 311.43 ps | 344.60 ps | -33.17 ps |
| stage5 | mux2_1 A1 | 275.91 ps | 274.10 ps | +1.81 ps |
| stage6 | buf_1 A | 543.36 ps | 600.30 ps | -56.94 ps |
| stage7 | inv_8 A | 110.97 ps | 219.30 ps | -108.33 ps |
| stage8 | o21ai_1 A2 | 308.42 ps | 366.02 ps | -57.60 ps |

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
| stage0 | inv_8 A (unconditional) | fall | 174.00 ps | 4.462 fF | 53.58 ps | 53.58 ps | 39.04 ps | 39.04 ps | 53.42 ps |
| stage1 | nor2_2 B (unconditional) | rise | 39.04 ps | 13.061 fF | 109.94 ps | 109.94 ps | 106.37 ps | 106.37 ps | 103.22 ps |
| stage2 | nand3_1 B (unconditional) | fall | 106.37 ps | 69.271 fF | 807.33 ps | 807.33 ps | 944.52 ps | 944.52 ps | 969.62 ps |
| stage3 | o21ai_1 B1 (when A1&!A2) | rise | 944.52 ps | 20.231 fF | 506.02 ps | 506.02 ps | 432.23 ps | 432.23 ps | 795.37 ps |
| stage4 | a21oi_1 A2 (unconditional) | fall | 432.23 ps | 9.858 fF | 311.43 ps | 311.43 ps | 186.51 ps | 186.51 ps | 344.60 ps |
| stage5 | mux2_1 A1 (when !A0&S) | fall | 186.51 ps | 7.565 fF | 275.91 ps | 275.91 ps | 82.18 ps | 82.18 ps | 274.10 ps |
| stage6 | buf_1 A (unconditional) | fall | 82.18 ps | 116.360 fF | 543.36 ps | 543.36 ps | 586.57 ps | 586.57 ps | 600.30 ps |
| stage7 | inv_8 A (unconditional) | rise | 586.57 ps | 14.858 fF | 110.97 ps | 110.97 ps | 102.84 ps | 102.84 ps | 219.30 ps |
| stage8 | o21ai_1 A2 (unconditional) | fall | 102.84 ps | 30.000 fF | 308.42 ps | 308.42 ps | 300.25 ps | 300.25 ps | 366.02 ps |

The hand sum is 3026.97 ps and OpenSTA gives 3026.97 ps, +0.000 ps or +0.0000% apart against a limit of 1% (pass). With each stage passing on the slew of its own arc instead of the largest, the sum would be 3026.97 ps.

ngspice ran 2 decks, 0 of them in this run and 2 from the cache. 0 needed longer windows and 0 the fallback integration method.

Made by `ogive -q -j 6 paths --corner slow_1p08V_125C --chains tests/cases/fanout/fanout.v --hand-sum fanout` at commit bf31ead.
