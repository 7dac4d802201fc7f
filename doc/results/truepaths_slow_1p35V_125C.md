# gcd true paths at slow_1p35V_125C

Yosys maps the flow's gcd onto our seven cells and the kit's sg13g2_dfrbpq_1 (342 gates and 35 flip-flops, synth/gcd.tcl). Each path below is one transient of the whole combinational netlist at transistor level, every gate present with its real fanout and every flip-flop output and input held at the state drawn for it, the launch making one edge at the slew that OpenSTA gives its Q pin, and every D pin loaded by a kit flip-flop. The path is the one that switched, read back from the simulated crossings, and OpenSTA times that same path with `report_checks` through each of its pins at the edge that the pin's net makes. Delays run from the launch's Q to the capture's D. As ranked says whether the path that switched is the one the logic simulation ranked.

| Launch | Capture | Edge at Q | Stages | As ranked | Q slew (ps) | OpenSTA (ps) | ngspice (ps) | Error |
| --- | --- | --- | ---: | --- | ---: | ---: | ---: | ---: |
| _668_ (dpath.a_lt_b$in0[1]) | _679_ (_015_) | rise | 18 | yes | 142.5 | 1616.1 | 1529.4 | +5.67% |
| _668_ (dpath.a_lt_b$in0[1]) | _679_ (_015_) | fall | 18 | yes | 110.5 | 1691.2 | 1677.3 | +0.83% |
| _683_ (dpath.a_lt_b$in1[0]) | _679_ (_015_) | rise | 19 | yes | 153.9 | 1726.1 | 1724.3 | +0.11% |
| _683_ (dpath.a_lt_b$in1[0]) | _679_ (_015_) | fall | 19 | yes | 117.5 | 1592.1 | 1507.8 | +5.59% |
| _669_ (dpath.a_lt_b$in0[2]) | _679_ (_015_) | rise | 16 | yes | 155.0 | 1439.2 | 1355.3 | +6.19% |
| _669_ (dpath.a_lt_b$in0[2]) | _679_ (_015_) | fall | 16 | yes | 119.7 | 1526.2 | 1508.5 | +1.18% |
| _684_ (dpath.a_lt_b$in1[1]) | _677_ (_018_) | rise | 17 | yes | 167.9 | 1469.3 | 1444.0 | +1.75% |
| _684_ (dpath.a_lt_b$in1[1]) | _677_ (_018_) | fall | 17 | yes | 131.2 | 1393.3 | 1309.9 | +6.37% |
| _672_ (dpath.a_lt_b$in0[5]) | _671_ (_024_) | rise | 16 | yes | 142.5 | 2084.0 | 2072.5 | +0.55% |
| _672_ (dpath.a_lt_b$in0[5]) | _671_ (_024_) | fall | 16 | yes | 110.5 | 2119.4 | 2167.8 | -2.23% |

The worst error is +6.37% (_684_ to _677_, fall at Q), and every path lies within 10% of ngspice (reported, not gated, at this corner).

## OpenSTA's worst path

OpenSTA's worst path to a flip-flop runs from _684_ to _683_ through 19 gates and arrives at 3365.9 ps after the clock edge. 0 of 2000 drawn states toggle every net on it.
At _424_ (sg13g2_a21oi_1) the path enters A2 while B1 is _127_, a net earlier on the same path. No values of the side inputs between them, before or after the launch, carry the edge from there through this stage, so the stage is false and the path with it.
OpenSTA times the latest of the true paths above (_672_ to _671_) at 2346.1 ps after the clock edge, 1019.8 ps before its worst path. That gap is what a false-path-aware vector search would close.

Read after the kit's whole library, ours makes OpenSTA print Warning 1111 28 times: where a pin's `when` groups differ from the kit's, OpenSTA cannot match the timing groups of the two cells of one name.

## Off-path loads switching and held

Each path is also simulated alone. Its gates keep the side levels of the true state that switched it (OpenSTA's worst path, which no state switches, takes for each gate the side levels that carry the edge), and every other gate or flip-flop that reads one of its nets is present as a load. A load gate's other inputs are set so that the path net moves its output (loads switching) or so that its output holds (loads held, except inverters and buffers, which have no other input and switch in both), and it drives a capacitor of its own readers' pin capacitance from the Liberty that OpenSTA reads. The two cases are findings for the pin capacitance we write, not a gate. OpenSTA times each path through the same pins at the same edges, and Loads counts the gates and flip-flops that read the path's nets.

| Path | Launch | Capture | Edge at Q | Stages | Loads | OpenSTA (ps) | True states (ps) | Loads switching (ps) | Error | Loads held (ps) | Error |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| p0r | _668_ | _679_ | rise | 18 | 15 | 1616.1 | 1529.4 | 1572.0 | +2.81% | 1480.4 | +9.17% |
| p0f | _668_ | _679_ | fall | 18 | 15 | 1691.2 | 1677.3 | 1691.7 | -0.03% | 1579.3 | +7.08% |
| p1r | _683_ | _679_ | rise | 19 | 17 | 1726.1 | 1724.3 | 1736.2 | -0.58% | 1627.2 | +6.08% |
| p1f | _683_ | _679_ | fall | 19 | 17 | 1592.1 | 1507.8 | 1539.6 | +3.41% | 1459.5 | +9.08% |
| p2r | _669_ | _679_ | rise | 16 | 14 | 1439.2 | 1355.3 | 1387.6 | +3.72% | 1309.1 | +9.94% |
| p2f | _669_ | _679_ | fall | 16 | 14 | 1526.2 | 1508.5 | 1521.1 | +0.34% | 1409.0 | +8.32% |
| p3r | _684_ | _677_ | rise | 17 | 15 | 1469.3 | 1444.0 | 1452.8 | +1.13% | 1371.2 | +7.16% |
| p3f | _684_ | _677_ | fall | 17 | 15 | 1393.3 | 1309.9 | 1341.2 | +3.88% | 1273.0 | +9.45% |
| p4r | _672_ | _671_ | rise | 16 | 48 | 2084.0 | 2072.5 | 2168.7 | -3.91% | 1915.8 | +8.78% |
| p4f | _672_ | _671_ | fall | 16 | 48 | 2119.4 | 2167.8 | 2246.0 | -5.63% | 1926.5 | +10.02% |
| worstr | _684_ | _683_ | rise | 19 | 54 | 3085.5 | false path | 3321.4 | -7.10% | 2965.6 | +4.04% |
| worstf | _684_ | _683_ | fall | 19 | 54 | 2969.0 | false path | 3218.6 | -7.76% | 2787.2 | +6.52% |

With every load switching OpenSTA lies -7.76% to +3.88% from ngspice, and with every load held +4.04% to +10.02%. The true-state delay lies between the two cases on 10 of 10 true-path runs. Every gate of the true paths kept its side levels from the true state.

Made by `make truepaths` at commit c0ae0f4.
