# gcd true paths at fast_1p32V_m40C

Yosys maps the flow's gcd onto our seven cells and the kit's sg13g2_dfrbpq_1 (342 gates and 35 flip-flops, synth/gcd.tcl). Each path below is one transient of the whole combinational netlist at transistor level, every gate present with its real fanout and every flip-flop output and input held at the state drawn for it, the launch making one edge at the slew that OpenSTA gives its Q pin, and every D pin loaded by a kit flip-flop. The path is the one that switched, read back from the simulated crossings, and OpenSTA times that same path with `report_checks` through each of its pins at the edge that the pin's net makes. Delays run from the launch's Q to the capture's D. As ranked says whether the path that switched is the one the logic simulation ranked.

| Launch | Capture | Edge at Q | Stages | As ranked | Q slew (ps) | OpenSTA (ps) | ngspice (ps) | Error |
| --- | --- | --- | ---: | --- | ---: | ---: | ---: | ---: |
| _668_ (dpath.a_lt_b$in0[1]) | _679_ (_015_) | rise | 18 | yes | 93.9 | 1070.4 | 1013.1 | +5.66% |
| _668_ (dpath.a_lt_b$in0[1]) | _679_ (_015_) | fall | 18 | yes | 74.4 | 1110.8 | 1100.9 | +0.90% |
| _683_ (dpath.a_lt_b$in1[0]) | _679_ (_015_) | rise | 19 | yes | 101.3 | 1138.4 | 1136.3 | +0.18% |
| _683_ (dpath.a_lt_b$in1[0]) | _679_ (_015_) | fall | 19 | yes | 78.7 | 1051.9 | 996.8 | +5.53% |
| _669_ (dpath.a_lt_b$in0[2]) | _679_ (_015_) | rise | 16 | yes | 102.2 | 950.9 | 896.0 | +6.13% |
| _669_ (dpath.a_lt_b$in0[2]) | _679_ (_015_) | fall | 16 | yes | 80.8 | 1004.6 | 992.5 | +1.21% |
| _684_ (dpath.a_lt_b$in1[1]) | _677_ (_018_) | rise | 17 | yes | 110.6 | 965.7 | 947.9 | +1.88% |
| _684_ (dpath.a_lt_b$in1[1]) | _677_ (_018_) | fall | 17 | yes | 88.7 | 920.6 | 865.5 | +6.37% |
| _672_ (dpath.a_lt_b$in0[5]) | _671_ (_024_) | rise | 16 | yes | 93.9 | 1396.6 | 1394.0 | +0.19% |
| _672_ (dpath.a_lt_b$in0[5]) | _671_ (_024_) | fall | 16 | yes | 74.4 | 1414.3 | 1438.7 | -1.69% |

The worst error is +6.37% (_684_ to _677_, fall at Q), and every path lies within 10% of ngspice (reported, not gated, at this corner).

## OpenSTA's worst path

OpenSTA's worst path to a flip-flop runs from _684_ to _683_ through 19 gates and arrives at 2271.1 ps after the clock edge. 0 of 2000 drawn states toggle every net on it.
At _424_ (sg13g2_a21oi_1) the path enters A2 while B1 is _127_, a net earlier on the same path. No values of the side inputs between them, before or after the launch, carry the edge from there through this stage, so the stage is false and the path with it.
OpenSTA times the latest of the true paths above (_672_ to _671_) at 1565.4 ps after the clock edge, 705.6 ps before its worst path. That gap is what a false-path-aware vector search would close.

Read after the kit's whole library, ours makes OpenSTA print Warning 1111 28 times: where a pin's `when` groups differ from the kit's, OpenSTA cannot match the timing groups of the two cells of one name.

## Off-path loads switching and held

Each path is also simulated alone. Its gates keep the side levels of the true state that switched it (OpenSTA's worst path, which no state switches, takes for each gate the side levels that carry the edge), and every other gate or flip-flop that reads one of its nets is present as a load. A load gate's other inputs are set so that the path net moves its output (loads switching) or so that its output holds (loads held, except inverters and buffers, which have no other input and switch in both), and it drives a capacitor of its own readers' pin capacitance from the Liberty that OpenSTA reads. The two cases are findings for the pin capacitance we write, not a gate. OpenSTA times each path through the same pins at the same edges, and Loads counts the gates and flip-flops that read the path's nets.

| Path | Launch | Capture | Edge at Q | Stages | Loads | OpenSTA (ps) | True states (ps) | Loads switching (ps) | Error | Loads held (ps) | Error |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| p0r | _668_ | _679_ | rise | 18 | 15 | 1070.4 | 1013.1 | 1041.9 | +2.74% | 977.6 | +9.50% |
| p0f | _668_ | _679_ | fall | 18 | 15 | 1110.8 | 1100.9 | 1111.3 | -0.05% | 1034.3 | +7.39% |
| p1r | _683_ | _679_ | rise | 19 | 17 | 1138.4 | 1136.3 | 1144.9 | -0.57% | 1070.5 | +6.35% |
| p1f | _683_ | _679_ | fall | 19 | 17 | 1051.9 | 996.8 | 1018.4 | +3.29% | 961.8 | +9.37% |
| p2r | _669_ | _679_ | rise | 16 | 14 | 950.9 | 896.0 | 917.9 | +3.59% | 862.5 | +10.26% |
| p2f | _669_ | _679_ | fall | 16 | 14 | 1004.6 | 992.5 | 1001.7 | +0.28% | 924.4 | +8.67% |
| p3r | _684_ | _677_ | rise | 17 | 15 | 965.7 | 947.9 | 954.3 | +1.19% | 898.5 | +7.48% |
| p3f | _684_ | _677_ | fall | 17 | 15 | 920.6 | 865.5 | 886.6 | +3.84% | 838.8 | +9.75% |
| p4r | _672_ | _671_ | rise | 16 | 48 | 1396.6 | 1394.0 | 1461.5 | -4.44% | 1267.4 | +10.19% |
| p4f | _672_ | _671_ | fall | 16 | 48 | 1414.3 | 1438.7 | 1492.6 | -5.24% | 1269.5 | +11.41% |
| worstr | _684_ | _683_ | rise | 19 | 54 | 2078.1 | false path | 2252.3 | -7.74% | 1981.0 | +4.90% |
| worstf | _684_ | _683_ | fall | 19 | 54 | 1973.5 | false path | 2121.5 | -6.98% | 1829.1 | +7.90% |

With every load switching OpenSTA lies -7.74% to +3.84% from ngspice, and with every load held +4.90% to +11.41%. The true-state delay lies between the two cases on 10 of 10 true-path runs. Every gate of the true paths kept its side levels from the true state.

Made by `make truepaths` at commit c0ae0f4.
