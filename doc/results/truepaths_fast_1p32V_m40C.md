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

Made by `make truepaths` at commit 4ea0572.
