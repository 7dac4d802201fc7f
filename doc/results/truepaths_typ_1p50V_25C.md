# gcd true paths at typ_1p50V_25C

Yosys maps the flow's gcd onto our seven cells and the kit's sg13g2_dfrbpq_1 (342 gates and 35 flip-flops, synth/gcd.tcl). Each path below is one transient of the whole combinational netlist at transistor level, every gate present with its real fanout and every flip-flop output and input held at the state drawn for it, the launch making one edge at the slew that OpenSTA gives its Q pin, and every D pin loaded by a kit flip-flop. The path is the one that switched, read back from the simulated crossings, and OpenSTA times that same path with `report_checks` through each of its pins at the edge that the pin's net makes. Delays run from the launch's Q to the capture's D. As ranked says whether the path that switched is the one the logic simulation ranked.

| Launch | Capture | Edge at Q | Stages | As ranked | Q slew (ps) | OpenSTA (ps) | ngspice (ps) | Error |
| --- | --- | --- | ---: | --- | ---: | ---: | ---: | ---: |
| _668_ (dpath.a_lt_b$in0[1]) | _679_ (_015_) | rise | 18 | yes | 103.7 | 1070.5 | 1008.4 | +6.16% |
| _668_ (dpath.a_lt_b$in0[1]) | _679_ (_015_) | fall | 18 | yes | 75.5 | 1124.0 | 1116.1 | +0.71% |
| _683_ (dpath.a_lt_b$in1[0]) | _679_ (_015_) | rise | 19 | yes | 112.0 | 1150.0 | 1149.5 | +0.04% |
| _683_ (dpath.a_lt_b$in1[0]) | _679_ (_015_) | fall | 19 | yes | 79.7 | 1053.8 | 994.0 | +6.01% |
| _669_ (dpath.a_lt_b$in0[2]) | _679_ (_015_) | rise | 16 | yes | 113.0 | 951.9 | 893.9 | +6.50% |
| _669_ (dpath.a_lt_b$in0[2]) | _679_ (_015_) | fall | 16 | yes | 82.0 | 1014.9 | 1004.0 | +1.08% |
| _672_ (dpath.a_lt_b$in0[5]) | _671_ (_024_) | rise | 16 | yes | 103.7 | 1386.9 | 1376.3 | +0.77% |
| _672_ (dpath.a_lt_b$in0[5]) | _671_ (_024_) | fall | 16 | yes | 75.5 | 1426.7 | 1450.9 | -1.67% |
| _684_ (dpath.a_lt_b$in1[1]) | _677_ (_018_) | rise | 17 | yes | 122.2 | 975.6 | 959.8 | +1.64% |
| _684_ (dpath.a_lt_b$in1[1]) | _677_ (_018_) | fall | 17 | yes | 90.3 | 922.2 | 863.8 | +6.76% |

The worst error is +6.76% (_684_ to _677_, fall at Q), and every path lies within 10% of ngspice (reported, not gated, at this corner).

## OpenSTA's worst path

OpenSTA's worst path to a flip-flop runs from _684_ to _683_ through 19 gates and arrives at 2283.8 ps after the clock edge. 0 of 2000 drawn states toggle every net on it.
At _424_ (sg13g2_a21oi_1) the path enters A2 while B1 is _127_, a net earlier on the same path. No values of the side inputs between them, before or after the launch, carry the edge from there through this stage, so the stage is false and the path with it.
OpenSTA times the latest of the true paths above (_672_ to _671_) at 1579.3 ps after the clock edge, 704.5 ps before its worst path. That gap is what a false-path-aware vector search would close.

Read after the kit's whole library, ours makes OpenSTA print Warning 1111 28 times: where a pin's `when` groups differ from the kit's, OpenSTA cannot match the timing groups of the two cells of one name.

## Off-path loads switching and held

Each path is also simulated alone. Its gates keep the side levels of the true state that switched it (OpenSTA's worst path, which no state switches, takes for each gate the side levels that carry the edge), and every other gate or flip-flop that reads one of its nets is present as a load. A load gate's other inputs are set so that the path net moves its output (loads switching) or so that its output holds (loads held, except inverters and buffers, which have no other input and switch in both), and it drives a capacitor of its own readers' pin capacitance from the Liberty that OpenSTA reads. The two cases are findings for the pin capacitance we write, not a gate. OpenSTA times each path through the same pins at the same edges, and Loads counts the gates and flip-flops that read the path's nets.

| Path | Launch | Capture | Edge at Q | Stages | Loads | OpenSTA (ps) | True states (ps) | Loads switching (ps) | Error | Loads held (ps) | Error |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| p0r | _668_ | _679_ | rise | 18 | 15 | 1070.5 | 1008.4 | 1038.5 | +3.08% | 976.3 | +9.64% |
| p0f | _668_ | _679_ | fall | 18 | 15 | 1124.0 | 1116.1 | 1125.5 | -0.13% | 1048.0 | +7.25% |
| p1r | _683_ | _679_ | rise | 19 | 17 | 1150.0 | 1149.5 | 1157.2 | -0.63% | 1082.1 | +6.27% |
| p1f | _683_ | _679_ | fall | 19 | 17 | 1053.8 | 994.0 | 1016.7 | +3.64% | 962.5 | +9.48% |
| p2r | _669_ | _679_ | rise | 16 | 14 | 951.9 | 893.9 | 916.9 | +3.82% | 863.4 | +10.25% |
| p2f | _669_ | _679_ | fall | 16 | 14 | 1014.9 | 1004.0 | 1012.3 | +0.25% | 934.5 | +8.60% |
| p3r | _672_ | _671_ | rise | 16 | 48 | 1386.9 | 1376.3 | 1442.0 | -3.82% | 1263.8 | +9.75% |
| p3f | _672_ | _671_ | fall | 16 | 48 | 1426.7 | 1450.9 | 1503.3 | -5.10% | 1281.9 | +11.30% |
| p4r | _684_ | _677_ | rise | 17 | 15 | 975.6 | 959.8 | 965.6 | +1.04% | 909.4 | +7.27% |
| p4f | _684_ | _677_ | fall | 17 | 15 | 922.2 | 863.8 | 886.0 | +4.09% | 839.7 | +9.82% |
| worstr | _684_ | _683_ | rise | 19 | 54 | 2093.4 | false path | 2229.5 | -6.11% | 1973.7 | +6.07% |
| worstf | _684_ | _683_ | fall | 19 | 54 | 1991.9 | false path | 2140.6 | -6.95% | 1842.3 | +8.12% |

With every load switching OpenSTA lies -6.95% to +4.09% from ngspice, and with every load held +6.07% to +11.30%. The true-state delay lies between the two cases on 10 of 10 true-path runs. Every gate of the true paths kept its side levels from the true state.

Made by `make truepaths` at commit c0ae0f4.
