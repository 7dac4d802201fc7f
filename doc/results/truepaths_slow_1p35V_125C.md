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

Made by `make truepaths` at commit 4ea0572.
