# gcd true paths at fast_1p65V_m40C

Yosys maps the flow's gcd onto our seven cells and the kit's sg13g2_dfrbpq_1 (342 gates and 35 flip-flops, synth/gcd.tcl). Each path below is one transient of the whole combinational netlist at transistor level, every gate present with its real fanout and every flip-flop output and input held at the state drawn for it, the launch making one edge at the slew that OpenSTA gives its Q pin, and every D pin loaded by a kit flip-flop. The path is the one that switched, read back from the simulated crossings, and OpenSTA times that same path with `report_checks` through each of its pins at the edge that the pin's net makes. Delays run from the launch's Q to the capture's D. As ranked says whether the path that switched is the one the logic simulation ranked.

| Launch | Capture | Edge at Q | Stages | As ranked | Q slew (ps) | OpenSTA (ps) | ngspice (ps) | Error |
| --- | --- | --- | ---: | --- | ---: | ---: | ---: | ---: |
| _668_ (dpath.a_lt_b$in0[1]) | _679_ (_015_) | rise | 18 | yes | 75.0 | 747.3 | 705.7 | +5.90% |
| _668_ (dpath.a_lt_b$in0[1]) | _679_ (_015_) | fall | 18 | yes | 58.8 | 776.2 | 769.2 | +0.91% |
| _683_ (dpath.a_lt_b$in1[0]) | _679_ (_015_) | rise | 19 | yes | 80.8 | 793.8 | 791.9 | +0.23% |
| _683_ (dpath.a_lt_b$in1[0]) | _679_ (_015_) | fall | 19 | yes | 62.0 | 738.1 | 698.9 | +5.62% |
| _669_ (dpath.a_lt_b$in0[2]) | _679_ (_015_) | rise | 16 | yes | 81.6 | 663.9 | 625.4 | +6.16% |
| _669_ (dpath.a_lt_b$in0[2]) | _679_ (_015_) | fall | 16 | yes | 63.9 | 701.8 | 693.5 | +1.20% |
| _672_ (dpath.a_lt_b$in0[5]) | _671_ (_024_) | rise | 16 | yes | 75.0 | 976.2 | 974.3 | +0.20% |
| _672_ (dpath.a_lt_b$in0[5]) | _671_ (_024_) | fall | 16 | yes | 58.8 | 984.8 | 999.4 | -1.46% |
| _684_ (dpath.a_lt_b$in1[1]) | _677_ (_018_) | rise | 17 | yes | 87.9 | 672.3 | 660.0 | +1.86% |
| _684_ (dpath.a_lt_b$in1[1]) | _677_ (_018_) | fall | 17 | yes | 70.5 | 644.1 | 605.0 | +6.47% |

The worst error is +6.47% (_684_ to _677_, fall at Q), and every path lies within 10% of ngspice (reported, not gated, at this corner).

## OpenSTA's worst path

OpenSTA's worst path to a flip-flop runs from _684_ to _683_ through 19 gates and arrives at 1620.9 ps after the clock edge. 0 of 2000 drawn states toggle every net on it.
At _424_ (sg13g2_a21oi_1) the path enters A2 while B1 is _127_, a net earlier on the same path. No values of the side inputs between them, before or after the launch, carry the edge from there through this stage, so the stage is false and the path with it.
OpenSTA times the latest of the true paths above (_672_ to _671_) at 1096.4 ps after the clock edge, 524.5 ps before its worst path. That gap is what a false-path-aware vector search would close.

Read after the kit's whole library, ours makes OpenSTA print Warning 1111 28 times: where a pin's `when` groups differ from the kit's, OpenSTA cannot match the timing groups of the two cells of one name.

## Off-path loads switching and held

Each path is also simulated alone. Its gates keep the side levels of the true state that switched it (OpenSTA's worst path, which no state switches, takes for each gate the side levels that carry the edge), and every other gate or flip-flop that reads one of its nets is present as a load. A load gate's other inputs are set so that the path net moves its output (loads switching) or so that its output holds (loads held, except inverters and buffers, which have no other input and switch in both), and it drives a capacitor of its own readers' pin capacitance from the Liberty that OpenSTA reads. The two cases are findings for the pin capacitance we write, not a gate. OpenSTA times each path through the same pins at the same edges, and Loads counts the gates and flip-flops that read the path's nets.

| Path | Launch | Capture | Edge at Q | Stages | Loads | OpenSTA (ps) | True states (ps) | Loads switching (ps) | Error | Loads held (ps) | Error |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| p0r | _668_ | _679_ | rise | 18 | 15 | 747.3 | 705.7 | 726.1 | +2.92% | 681.9 | +9.59% |
| p0f | _668_ | _679_ | fall | 18 | 15 | 776.2 | 769.2 | 777.2 | -0.14% | 722.9 | +7.37% |
| p1r | _683_ | _679_ | rise | 19 | 17 | 793.8 | 791.9 | 798.6 | -0.61% | 746.2 | +6.37% |
| p1f | _683_ | _679_ | fall | 19 | 17 | 738.1 | 698.9 | 714.4 | +3.33% | 675.4 | +9.29% |
| p2r | _669_ | _679_ | rise | 16 | 14 | 663.9 | 625.4 | 641.1 | +3.55% | 602.5 | +10.19% |
| p2f | _669_ | _679_ | fall | 16 | 14 | 701.8 | 693.5 | 700.7 | +0.16% | 645.8 | +8.68% |
| p3r | _672_ | _671_ | rise | 16 | 48 | 976.2 | 974.3 | 1021.8 | -4.45% | 882.8 | +10.58% |
| p3f | _672_ | _671_ | fall | 16 | 48 | 984.8 | 999.4 | 1034.7 | -4.83% | 884.2 | +11.37% |
| p4r | _684_ | _677_ | rise | 17 | 15 | 672.3 | 660.0 | 665.0 | +1.09% | 625.8 | +7.43% |
| p4f | _684_ | _677_ | fall | 17 | 15 | 644.1 | 605.0 | 619.9 | +3.91% | 587.3 | +9.68% |
| worstr | _684_ | _683_ | rise | 19 | 54 | 1486.3 | false path | 1578.2 | -5.83% | 1382.1 | +7.54% |
| worstf | _684_ | _683_ | fall | 19 | 54 | 1387.2 | false path | 1484.1 | -6.53% | 1280.5 | +8.33% |

With every load switching OpenSTA lies -6.53% to +3.91% from ngspice, and with every load held +6.37% to +11.37%. The true-state delay lies between the two cases on 10 of 10 true-path runs. Every gate of the true paths kept its side levels from the true state.

Made by `make truepaths` at commit c0ae0f4.
