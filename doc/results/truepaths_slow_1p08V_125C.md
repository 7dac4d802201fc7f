# gcd true paths at slow_1p08V_125C

Yosys maps the flow's gcd onto our seven cells and the kit's sg13g2_dfrbpq_1 (342 gates and 35 flip-flops, synth/gcd.tcl). Each path below is one transient of the whole combinational netlist at transistor level, every gate present with its real fanout and every flip-flop output and input held at the state drawn for it, the launch making one edge at the slew that OpenSTA gives its Q pin, and every D pin loaded by a kit flip-flop. The path is the one that switched, read back from the simulated crossings, and OpenSTA times that same path with `report_checks` through each of its pins at the edge that the pin's net makes. Delays run from the launch's Q to the capture's D. As ranked says whether the path that switched is the one the logic simulation ranked.

| Launch | Capture | Edge at Q | Stages | As ranked | Q slew (ps) | OpenSTA (ps) | ngspice (ps) | Error |
| --- | --- | --- | ---: | --- | ---: | ---: | ---: | ---: |
| _683_ (dpath.a_lt_b$in1[0]) | _679_ (_015_) | rise | 19 | yes | 212.5 | 2696.7 | 2699.1 | -0.09% |
| _683_ (dpath.a_lt_b$in1[0]) | _679_ (_015_) | fall | 19 | yes | 164.0 | 2465.5 | 2354.0 | +4.74% |
| _668_ (dpath.a_lt_b$in0[1]) | _679_ (_015_) | rise | 18 | yes | 196.6 | 2508.5 | 2397.7 | +4.62% |
| _668_ (dpath.a_lt_b$in0[1]) | _679_ (_015_) | fall | 18 | yes | 152.0 | 2626.0 | 2610.9 | +0.58% |
| _669_ (dpath.a_lt_b$in0[2]) | _679_ (_015_) | rise | 16 | yes | 212.8 | 2234.5 | 2120.1 | +5.40% |
| _669_ (dpath.a_lt_b$in0[2]) | _679_ (_015_) | fall | 16 | yes | 164.3 | 2370.5 | 2349.8 | +0.88% |
| _684_ (dpath.a_lt_b$in1[1]) | _677_ (_018_) | rise | 17 | yes | 231.3 | 2291.8 | 2259.5 | +1.43% |
| _684_ (dpath.a_lt_b$in1[1]) | _677_ (_018_) | fall | 17 | yes | 178.1 | 2163.2 | 2050.5 | +5.50% |
| _672_ (dpath.a_lt_b$in0[5]) | _671_ (_024_) | rise | 16 | yes | 196.6 | 3248.7 | 3249.8 | -0.03% |
| _672_ (dpath.a_lt_b$in0[5]) | _671_ (_024_) | fall | 16 | yes | 152.0 | 3291.5 | 3386.8 | -2.81% |

The worst error is +5.50% (_684_ to _677_, fall at Q), and every path lies within 10% of ngspice (reported, not gated, at this corner).

## OpenSTA's worst path

OpenSTA's worst path to a flip-flop runs from _684_ to _683_ through 19 gates and arrives at 5160.3 ps after the clock edge. 0 of 2000 drawn states toggle every net on it.
At _424_ (sg13g2_a21oi_1) the path enters A2 while B1 is _127_, a net earlier on the same path. No values of the side inputs between them, before or after the launch, carry the edge from there through this stage, so the stage is false and the path with it.
OpenSTA times the latest of the true paths above (_672_ to _671_) at 3628.7 ps after the clock edge, 1531.6 ps before its worst path. That gap is what a false-path-aware vector search would close.

Read after the kit's whole library, ours makes OpenSTA print Warning 1111 28 times: where a pin's `when` groups differ from the kit's, OpenSTA cannot match the timing groups of the two cells of one name.

## Off-path loads switching and held

Each path is also simulated alone. Its gates keep the side levels of the true state that switched it (OpenSTA's worst path, which no state switches, takes for each gate the side levels that carry the edge), and every other gate or flip-flop that reads one of its nets is present as a load. A load gate's other inputs are set so that the path net moves its output (loads switching) or so that its output holds (loads held, except inverters and buffers, which have no other input and switch in both), and it drives a capacitor of its own readers' pin capacitance from the Liberty that OpenSTA reads. The two cases are findings for the pin capacitance we write, not a gate. OpenSTA times each path through the same pins at the same edges, and Loads counts the gates and flip-flops that read the path's nets.

| Path | Launch | Capture | Edge at Q | Stages | Loads | OpenSTA (ps) | True states (ps) | Loads switching (ps) | Error | Loads held (ps) | Error |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| p0r | _683_ | _679_ | rise | 19 | 17 | 2696.7 | 2699.1 | 2716.4 | -0.73% | 2547.6 | +5.85% |
| p0f | _683_ | _679_ | fall | 19 | 17 | 2465.5 | 2354.0 | 2401.0 | +2.69% | 2274.2 | +8.41% |
| p1r | _668_ | _679_ | rise | 18 | 15 | 2508.5 | 2397.7 | 2461.5 | +1.91% | 2316.8 | +8.27% |
| p1f | _668_ | _679_ | fall | 18 | 15 | 2626.0 | 2610.9 | 2632.0 | -0.23% | 2458.5 | +6.81% |
| p2r | _669_ | _679_ | rise | 16 | 14 | 2234.5 | 2120.1 | 2168.2 | +3.06% | 2045.4 | +9.25% |
| p2f | _669_ | _679_ | fall | 16 | 14 | 2370.5 | 2349.8 | 2368.1 | +0.10% | 2197.0 | +7.90% |
| p3r | _684_ | _677_ | rise | 17 | 15 | 2291.8 | 2259.5 | 2272.5 | +0.85% | 2145.5 | +6.82% |
| p3f | _684_ | _677_ | fall | 17 | 15 | 2163.2 | 2050.5 | 2097.6 | +3.13% | 1989.0 | +8.76% |
| p4r | _672_ | _671_ | rise | 16 | 48 | 3248.7 | 3249.8 | 3404.1 | -4.57% | 3004.5 | +8.13% |
| p4f | _672_ | _671_ | fall | 16 | 48 | 3291.5 | 3386.8 | 3514.7 | -6.35% | 3006.7 | +9.48% |
| worstr | _684_ | _683_ | rise | 19 | 54 | 4730.6 | false path | 5206.9 | -9.15% | 4654.9 | +1.63% |
| worstf | _684_ | _683_ | fall | 19 | 54 | 4571.4 | false path | 5026.6 | -9.06% | 4361.1 | +4.82% |

With every load switching OpenSTA lies -9.15% to +3.13% from ngspice, and with every load held +1.63% to +9.48%. The true-state delay lies between the two cases on 10 of 10 true-path runs. Every gate of the true paths kept its side levels from the true state.

Made by `make truepaths` at commit c0ae0f4.
