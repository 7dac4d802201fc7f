# gcd true paths at typ_1p20V_25C

Yosys maps the flow's gcd onto our seven cells and the kit's sg13g2_dfrbpq_1 (342 gates and 35 flip-flops, synth/gcd.tcl). Each path below is one transient of the whole combinational netlist at transistor level, every gate present with its real fanout and every flip-flop output and input held at the state drawn for it, the launch making one edge at the slew that OpenSTA gives its Q pin, and every D pin loaded by a kit flip-flop. The path is the one that switched, read back from the simulated crossings, and OpenSTA times that same path with `report_checks` through each of its pins at the edge that the pin's net makes. Delays run from the launch's Q to the capture's D. As ranked says whether the path that switched is the one the logic simulation ranked.

| Launch | Capture | Edge at Q | Stages | As ranked | Q slew (ps) | OpenSTA (ps) | ngspice (ps) | Error |
| --- | --- | --- | ---: | --- | ---: | ---: | ---: | ---: |
| _668_ (dpath.a_lt_b$in0[1]) | _679_ (_015_) | rise | 18 | yes | 135.8 | 1596.7 | 1519.2 | +5.10% |
| _668_ (dpath.a_lt_b$in0[1]) | _679_ (_015_) | fall | 18 | yes | 99.5 | 1678.2 | 1672.1 | +0.37% |
| _683_ (dpath.a_lt_b$in1[0]) | _679_ (_015_) | rise | 19 | yes | 146.8 | 1723.4 | 1730.0 | -0.38% |
| _683_ (dpath.a_lt_b$in1[0]) | _679_ (_015_) | fall | 19 | yes | 106.5 | 1566.0 | 1489.3 | +5.15% |
| _669_ (dpath.a_lt_b$in0[2]) | _679_ (_015_) | rise | 16 | yes | 147.3 | 1422.2 | 1344.4 | +5.78% |
| _669_ (dpath.a_lt_b$in0[2]) | _679_ (_015_) | fall | 16 | yes | 107.6 | 1514.5 | 1505.1 | +0.63% |
| _684_ (dpath.a_lt_b$in1[1]) | _677_ (_018_) | rise | 17 | yes | 159.9 | 1462.5 | 1444.4 | +1.25% |
| _684_ (dpath.a_lt_b$in1[1]) | _677_ (_018_) | fall | 17 | yes | 117.1 | 1373.5 | 1297.2 | +5.88% |
| _672_ (dpath.a_lt_b$in0[5]) | _671_ (_024_) | rise | 16 | yes | 135.8 | 2072.8 | 2071.8 | +0.05% |
| _672_ (dpath.a_lt_b$in0[5]) | _671_ (_024_) | fall | 16 | yes | 99.5 | 2117.1 | 2184.4 | -3.08% |

The worst error is +5.88% (_684_ to _677_, fall at Q), and every path lies within 10% of ngspice (gated at this corner).

## OpenSTA's worst path

OpenSTA's worst path to a flip-flop runs from _684_ to _683_ through 19 gates and arrives at 3340.0 ps after the clock edge. 0 of 2000 drawn states toggle every net on it.
At _424_ (sg13g2_a21oi_1) the path enters A2 while B1 is _127_, a net earlier on the same path. No values of the side inputs between them, before or after the launch, carry the edge from there through this stage, so the stage is false and the path with it.
OpenSTA times the latest of the true paths above (_672_ to _671_) at 2332.7 ps after the clock edge, 1007.3 ps before its worst path. That gap is what a false-path-aware vector search would close.

Read after the kit's whole library, ours makes OpenSTA print Warning 1111 28 times: where a pin's `when` groups differ from the kit's, OpenSTA cannot match the timing groups of the two cells of one name.

## Off-path loads switching and held

Each path is also simulated alone. Its gates keep the side levels of the true state that switched it (OpenSTA's worst path, which no state switches, takes for each gate the side levels that carry the edge), and every other gate or flip-flop that reads one of its nets is present as a load. A load gate's other inputs are set so that the path net moves its output (loads switching) or so that its output holds (loads held, except inverters and buffers, which have no other input and switch in both), and it drives a capacitor of its own readers' pin capacitance from the Liberty that OpenSTA reads. The two cases are findings for the pin capacitance we write, not a gate. OpenSTA times each path through the same pins at the same edges, and Loads counts the gates and flip-flops that read the path's nets.

| Path | Launch | Capture | Edge at Q | Stages | Loads | OpenSTA (ps) | True states (ps) | Loads switching (ps) | Error | Loads held (ps) | Error |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| p0r | _668_ | _679_ | rise | 18 | 15 | 1596.7 | 1519.2 | 1563.3 | +2.13% | 1468.5 | +8.73% |
| p0f | _668_ | _679_ | fall | 18 | 15 | 1678.2 | 1672.1 | 1685.0 | -0.41% | 1569.5 | +6.92% |
| p1r | _683_ | _679_ | rise | 19 | 17 | 1723.4 | 1730.0 | 1740.5 | -0.99% | 1628.2 | +5.84% |
| p1f | _683_ | _679_ | fall | 19 | 17 | 1566.0 | 1489.3 | 1522.0 | +2.89% | 1439.3 | +8.80% |
| p2r | _669_ | _679_ | rise | 16 | 14 | 1422.2 | 1344.4 | 1377.7 | +3.23% | 1297.2 | +9.64% |
| p2f | _669_ | _679_ | fall | 16 | 14 | 1514.5 | 1505.1 | 1516.4 | -0.12% | 1401.5 | +8.06% |
| p3r | _684_ | _677_ | rise | 17 | 15 | 1462.5 | 1444.4 | 1452.3 | +0.71% | 1368.2 | +6.90% |
| p3f | _684_ | _677_ | fall | 17 | 15 | 1373.5 | 1297.2 | 1329.7 | +3.30% | 1258.6 | +9.13% |
| p4r | _672_ | _671_ | rise | 16 | 48 | 2072.8 | 2071.8 | 2172.2 | -4.57% | 1907.4 | +8.67% |
| p4f | _672_ | _671_ | fall | 16 | 48 | 2117.1 | 2184.4 | 2267.6 | -6.64% | 1925.6 | +9.94% |
| worstr | _684_ | _683_ | rise | 19 | 54 | 3056.6 | false path | 3353.3 | -8.85% | 2981.4 | +2.52% |
| worstf | _684_ | _683_ | fall | 19 | 54 | 2931.9 | false path | 3211.6 | -8.71% | 2766.9 | +5.97% |

With every load switching OpenSTA lies -8.85% to +3.30% from ngspice, and with every load held +2.52% to +9.94%. The true-state delay lies between the two cases on 10 of 10 true-path runs. Every gate of the true paths kept its side levels from the true state.

Made by `make truepaths` at commit c0ae0f4.
