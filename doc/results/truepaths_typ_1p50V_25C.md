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

Made by `make truepaths` at commit 4ea0572.
