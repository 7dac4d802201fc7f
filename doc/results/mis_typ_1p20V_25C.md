# Multiple-input switching at typ_1p20V_25C

Every point is an ngspice transient of its own, and each skew point starts from the
DC operating point of its start vector. An error is the prediction minus the ngspice
output arrival, in ps and in percent of the ngspice delay from the deciding input.
A negative error is optimistic. The extremes in each table are picked by percent.

## sg13g2_nand3_1

| Rule | Output | Median error | Most optimistic | Most pessimistic |
| --- | --- | --- | --- | --- |
| STA | rise | +193.91% | +38.44% or +8.89 ps (111->001 rise, slew 18.6 ps, load 1.00 fF, B at -3.8 ps from A) | +4170.17% or +1891.11 ps (111->000 rise, slew 640.8 ps, load 1.00 fF, B at +0.0 ps and C at +1802.7 ps from A) |
| STA | fall | +14.89% | +0.00% or +0.00 ps (000->111 fall, slew 18.6 ps, load 39.00 fF, B at +0.0 ps and C at +0.0 ps from A) | +91.21% or +127.14 ps (000->111 fall, slew 640.8 ps, load 1.00 fF, B at -1841.3 ps and C at -1841.3 ps from A) |
| naive | rise | +142.69% | +0.00% or +0.00 ps (111->000 rise, slew 18.6 ps, load 1.00 fF, B at +0.0 ps and C at +0.0 ps from A) | +3926.93% or +1780.80 ps (111->000 rise, slew 640.8 ps, load 1.00 fF, B at +0.0 ps and C at +1802.7 ps from A) |
| naive | fall | +10.18% | +0.00% or +0.00 ps (000->111 fall, slew 18.6 ps, load 1.00 fF, B at +0.0 ps and C at +0.0 ps from A) | +91.21% or +127.14 ps (000->111 fall, slew 640.8 ps, load 1.00 fF, B at -1841.3 ps and C at -1841.3 ps from A) |
| transition-aware | rise | +0.00% | -9.31% or -3.50 ps (111->100 rise, slew 18.6 ps, load 1.00 fF, C at -35.2 ps from B) | +48.98% or +43.98 ps (111->000 rise, slew 640.8 ps, load 1.00 fF, B at +0.0 ps and C at -112.7 ps from A) |
| transition-aware | fall | -0.01% | -27.88% or -59.47 ps (000->111 fall, slew 640.8 ps, load 1.00 fF, B at +115.1 ps and C at +0.0 ps from A) | +18.40% or +9.57 ps (010->111 fall, slew 18.6 ps, load 1.00 fF, C at +34.7 ps from A) |
| Liberty STA | rise | +193.91% | +38.44% or +8.89 ps (111->001 rise, slew 18.6 ps, load 1.00 fF, B at -3.8 ps from A) | +4170.17% or +1891.10 ps (111->000 rise, slew 640.8 ps, load 1.00 fF, B at +0.0 ps and C at +1802.7 ps from A) |
| Liberty STA | fall | -0.10% | -40.14% or -106.99 ps (000->111 fall, slew 640.8 ps, load 1.00 fF, B at +0.0 ps and C at +0.0 ps from A) | +18.40% or +9.57 ps (010->111 fall, slew 18.6 ps, load 1.00 fF, C at +34.7 ps from A) |

Per transition, the least and the greatest error of each rule over all its slews,
loads and skews, in percent:

| Transition | Output | STA | naive | transition-aware | Liberty STA |
| --- | --- | --- | --- | --- | --- |
| 000->111 | fall | +0.0 to +91.2 | +0.0 to +91.2 | -27.9 to +10.9 | -40.1 to +10.9 |
| 001->111 | fall | +2.0 to +91.2 | +0.0 to +52.9 | -23.9 to +7.9 | -31.6 to +7.9 |
| 010->111 | fall | +2.0 to +91.2 | +0.0 to +50.8 | -22.3 to +18.4 | -29.6 to +18.4 |
| 100->111 | fall | +0.0 to +72.5 | +0.0 to +49.2 | -22.7 to +1.8 | -30.8 to +1.8 |
| 111->000 | rise | +60.1 to +4170.2 | +0.0 to +3926.9 | -7.3 to +49.0 | +60.1 to +4170.2 |
| 111->001 | rise | +38.4 to +1926.5 | +0.0 to +1850.1 | -7.3 to +48.8 | +38.4 to +1926.5 |
| 111->010 | rise | +44.9 to +1972.0 | +0.0 to +1877.6 | -4.5 to +46.5 | +44.9 to +1972.0 |
| 111->100 | rise | +42.5 to +1558.2 | +0.0 to +1496.9 | -9.3 to +39.7 | +42.5 to +1558.2 |

The largest STA pessimism is +5240.79 ps (111->000 rise, slew 640.8 ps, load 108.00 fF, B at -2617.9 ps and C at +2617.9 ps from A). The largest Liberty STA optimism is -144.05 ps (000->111 fall, slew 640.8 ps, load 108.00 fF, B at +0.0 ps and C at +0.0 ps from A).

## sg13g2_nor2_2

| Rule | Output | Median error | Most optimistic | Most pessimistic |
| --- | --- | --- | --- | --- |
| STA | rise | +11.25% | +0.00% or +0.00 ps (11->00 rise, slew 18.6 ps, load 1.00 fF, B at +0.0 ps from A) | +72.91% or +61.60 ps (11->00 rise, slew 640.8 ps, load 1.00 fF, B at +1743.2 ps from A) |
| STA | fall | +130.66% | +31.53% or +5.40 ps (00->11 fall, slew 18.6 ps, load 1.00 fF, B at +3.2 ps from A) | +2629.03% or +1777.63 ps (00->11 fall, slew 640.8 ps, load 1.00 fF, B at -1747.9 ps from A) |
| naive | rise | +11.25% | +0.00% or +0.00 ps (11->00 rise, slew 18.6 ps, load 1.00 fF, B at +0.0 ps from A) | +72.91% or +61.60 ps (11->00 rise, slew 640.8 ps, load 1.00 fF, B at +1743.2 ps from A) |
| naive | fall | +86.55% | +0.00% or +0.00 ps (00->11 fall, slew 18.6 ps, load 1.00 fF, B at +0.0 ps from A) | +2525.60% or +1707.69 ps (00->11 fall, slew 640.8 ps, load 1.00 fF, B at -1747.9 ps from A) |
| transition-aware | rise | -0.02% | -29.36% or -35.11 ps (11->00 rise, slew 640.8 ps, load 1.00 fF, B at +69.7 ps from A) | +11.93% or +7.47 ps (11->00 rise, slew 174.0 ps, load 1.00 fF, B at -194.4 ps from A) |
| transition-aware | fall | +0.00% | -5.58% or -1.33 ps (00->11 fall, slew 18.6 ps, load 1.00 fF, B at +20.1 ps from A) | +63.37% or +37.73 ps (00->11 fall, slew 640.8 ps, load 1.00 fF, B at +69.9 ps from A) |
| Liberty STA | rise | -0.16% | -38.59% or -53.09 ps (11->00 rise, slew 640.8 ps, load 1.00 fF, B at +17.4 ps from A) | +11.93% or +7.47 ps (11->00 rise, slew 174.0 ps, load 1.00 fF, B at -194.4 ps from A) |
| Liberty STA | fall | +130.66% | +31.53% or +5.40 ps (00->11 fall, slew 18.6 ps, load 1.00 fF, B at +3.2 ps from A) | +2629.03% or +1777.63 ps (00->11 fall, slew 640.8 ps, load 1.00 fF, B at -1747.9 ps from A) |

Per transition, the least and the greatest error of each rule over all its slews,
loads and skews, in percent:

| Transition | Output | STA | naive | transition-aware | Liberty STA |
| --- | --- | --- | --- | --- | --- |
| 00->11 | fall | +31.5 to +2629.0 | +0.0 to +2525.6 | -5.6 to +63.4 | +31.5 to +2629.0 |
| 11->00 | rise | +0.0 to +72.9 | +0.0 to +72.9 | -29.4 to +11.9 | -38.6 to +11.9 |

The largest STA pessimism is +2278.00 ps (00->11 fall, slew 640.8 ps, load 108.00 fF, B at -2270.7 ps from A). The largest Liberty STA optimism is -105.13 ps (11->00 rise, slew 640.8 ps, load 39.00 fF, B at -21.3 ps from A).

The 90 sweeps hold 2970 points. The runs took 3150 transients and 112 s of wall time on 8 workers.

Made by `make study` at commit 5446fff.
