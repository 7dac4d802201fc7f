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

Made by `make truepaths` at commit 4ea0572.
