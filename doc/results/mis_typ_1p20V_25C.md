# Multiple-input switching at typ_1p20V_25C

When the switching inputs of a transition cross 50% at the same instant and no arrival order makes the output change twice (522 points of sg13g2_nand3_1, sg13g2_nor2_2, sg13g2_a21oi_1, sg13g2_o21ai_1, sg13g2_mux2_1), per-arc Liberty delays as OpenSTA adds them range from -40.1% (-107.0 ps, 000->111 fall, slew 640.8 ps, load 1.00 fF, B at +0.0 ps and C at +0.0 ps from A) to +469.9% (+110.3 ps, 111->000 rise, slew 640.8 ps, load 1.00 fF, B at +0.0 ps and C at +0.0 ps from A) of the ngspice delay, with a median of +15.3%. The STA rule on vector-transition tables ranges there from +0.0% to +469.9% (median +35.4%). Over every skew of these transitions (14202 points) the transition-aware rule ranges from -44.7% to +63.4% (median +0.00%). Where some arrival order makes the output change twice (8748 points), every rule follows a logic order that the circuit need not take, and the transition-aware rule errs from -358.7 ps to +3793.8 ps.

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
loads and skews, in percent. A hazard is a transition that some arrival order takes
through the final output and back, where percentages of a short delay run large:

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
loads and skews, in percent. A hazard is a transition that some arrival order takes
through the final output and back, where percentages of a short delay run large:

| Transition | Output | STA | naive | transition-aware | Liberty STA |
| --- | --- | --- | --- | --- | --- |
| 00->11 | fall | +31.5 to +2629.0 | +0.0 to +2525.6 | -5.6 to +63.4 | +31.5 to +2629.0 |
| 11->00 | rise | +0.0 to +72.9 | +0.0 to +72.9 | -29.4 to +11.9 | -38.6 to +11.9 |

The largest STA pessimism is +2278.00 ps (00->11 fall, slew 640.8 ps, load 108.00 fF, B at -2270.7 ps from A). The largest Liberty STA optimism is -105.13 ps (11->00 rise, slew 640.8 ps, load 39.00 fF, B at -21.3 ps from A).

## sg13g2_a21oi_1

| Rule | Output | Median error | Most optimistic | Most pessimistic |
| --- | --- | --- | --- | --- |
| STA | rise | +45.90% | +0.00% or +0.00 ps (111->100 rise, slew 18.6 ps, load 39.00 fF, B1 at +0.0 ps from A2) | +2661.60% or +3742.78 ps (101->010 rise, slew 640.8 ps, load 1.00 fF, A2 at +1834.3 ps and B1 at -1834.3 ps from A1) |
| STA | fall | +159.84% | +0.00% or +0.00 ps (000->110 fall, slew 18.6 ps, load 1.00 fF, A2 at +0.0 ps from A1) | +4415.78% or +3808.14 ps (010->101 fall, slew 640.8 ps, load 1.00 fF, A2 at +1834.7 ps and B1 at -1834.7 ps from A1) |
| naive | rise | +14.80% | -31.00% or -14.74 ps (001->100 rise, slew 18.6 ps, load 1.00 fF, B1 at +122.5 ps from A1) | +2622.18% or +3687.35 ps (101->010 rise, slew 640.8 ps, load 1.00 fF, A2 at +1834.3 ps and B1 at -1834.3 ps from A1) |
| naive | fall | +61.69% | -22.63% or -19.88 ps (010->101 fall, slew 640.8 ps, load 1.00 fF, A2 at -1032.0 ps and B1 at +1834.7 ps from A1) | +4233.73% or +3651.14 ps (010->101 fall, slew 640.8 ps, load 1.00 fF, A2 at +1834.7 ps and B1 at -1834.7 ps from A1) |
| transition-aware | rise | +0.00% | -26.70% or -39.29 ps (111->010 rise, slew 640.8 ps, load 1.00 fF, B1 at +72.5 ps from A1) | +2155.28% or +645.57 ps (011->100 rise, slew 18.6 ps, load 108.00 fF, A2 at +264.9 ps and B1 at -1059.8 ps from A1) |
| transition-aware | fall | +0.00% | -28.39% or -69.76 ps (100->011 fall, slew 18.6 ps, load 108.00 fF, A2 at -48.4 ps and B1 at -48.4 ps from A1) | +1213.08% or +1776.51 ps (010->101 fall, slew 640.8 ps, load 1.00 fF, A2 at +1834.7 ps and B1 at +1834.7 ps from A1) |
| Liberty STA | rise | +30.23% | -31.65% or -65.13 ps (111->100 rise, slew 640.8 ps, load 1.00 fF, B1 at +18.3 ps from A2) | +2619.02% or +3682.90 ps (101->010 rise, slew 640.8 ps, load 1.00 fF, A2 at +1834.3 ps and B1 at -1834.3 ps from A1) |
| Liberty STA | fall | +139.59% | -32.13% or -69.31 ps (000->110 fall, slew 640.8 ps, load 1.00 fF, A2 at -18.3 ps from A1) | +4334.77% or +3738.28 ps (010->101 fall, slew 640.8 ps, load 1.00 fF, A2 at +1834.7 ps and B1 at -1834.7 ps from A1) |

Per transition, the least and the greatest error of each rule over all its slews,
loads and skews, in percent. A hazard is a transition that some arrival order takes
through the final output and back, where percentages of a short delay run large:

| Transition | Output | STA | naive | transition-aware | Liberty STA |
| --- | --- | --- | --- | --- | --- |
| 000->011 | fall | +0.1 to +2269.1 | -0.7 to +2110.2 | -1.4 to +0.0 | -0.3 to +2188.7 |
| 000->101 | fall | +0.0 to +2254.1 | -0.5 to +2097.1 | -6.4 to +2.0 | -0.4 to +2163.8 |
| 000->110 | fall | +0.0 to +53.6 | +0.0 to +53.6 | -22.5 to +5.2 | -32.1 to +5.2 |
| 000->111 | fall | +23.3 to +4379.4 | +0.0 to +4203.1 | -21.3 to +39.7 | +21.4 to +4299.1 |
| 001->010 | rise | +3.9 to +2039.1 | -5.9 to +1924.1 | -25.5 to +6.2 | +1.2 to +1976.6 |
| 001->100 | rise | +2.1 to +1975.0 | -31.0 to +1904.1 | -25.3 to +44.9 | -0.0 to +1926.0 |
| 010->001 | fall | +0.2 to +2288.3 | -1.0 to +2127.3 | -0.0 to +1.1 | +0.2 to +2207.3 |
| 010->101 | fall, hazard | +0.0 to +4415.8 | -22.6 to +4233.7 | -27.4 to +1213.1 | +0.0 to +4334.8 |
| 010->111 | fall | +35.1 to +2273.2 | +0.0 to +2067.8 | -5.4 to +38.6 | +28.6 to +2182.2 |
| 011->000 | rise | +28.0 to +1800.1 | +0.0 to +1696.9 | -6.9 to +22.9 | +11.7 to +1744.6 |
| 011->100 | rise, hazard | +0.2 to +2168.6 | -21.2 to +2107.5 | -23.4 to +2155.3 | -27.5 to +2155.3 |
| 100->001 | fall | +0.2 to +2218.8 | -6.2 to +2059.8 | -0.0 to +8.5 | +0.2 to +2129.8 |
| 100->011 | fall, hazard | +0.1 to +4312.1 | -7.0 to +4148.8 | -28.4 to +1212.2 | -0.0 to +4233.0 |
| 100->111 | fall | +28.4 to +2233.5 | +0.0 to +2049.5 | -2.8 to +37.6 | +26.5 to +2154.4 |
| 101->000 | rise | +27.1 to +1313.5 | +0.0 to +1268.8 | -13.2 to +22.4 | +10.2 to +1280.1 |
| 101->010 | rise, hazard | +1.0 to +2661.6 | -8.3 to +2622.2 | -26.7 to +1420.7 | -19.0 to +2619.0 |
| 110->000 | rise | +28.6 to +1503.1 | +0.0 to +1397.3 | -4.5 to +34.6 | +28.6 to +1456.3 |
| 111->000 | rise | +19.8 to +1640.4 | +0.0 to +1578.4 | -23.2 to +30.1 | +3.1 to +1589.5 |
| 111->010 | rise | +0.4 to +99.2 | +0.0 to +62.0 | -26.7 to +17.5 | -23.5 to +30.4 |
| 111->100 | rise | +0.0 to +52.7 | +0.0 to +52.7 | -24.1 to +14.3 | -31.7 to +14.3 |

The largest STA pessimism is +6208.26 ps (101->010 rise, slew 640.8 ps, load 108.00 fF, A2 at +3059.7 ps and B1 at -3059.7 ps from A1). The largest Liberty STA optimism is -102.90 ps (111->100 rise, slew 640.8 ps, load 108.00 fF, B1 at -30.6 ps from A2).

At 135 points (010->101, 011->100, 100->011, 101->010) the output settled before its deciding input crossed 50%, because an earlier input switching the other way pulled it there first. Their percentages are of the delay from the first input.

## sg13g2_o21ai_1

| Rule | Output | Median error | Most optimistic | Most pessimistic |
| --- | --- | --- | --- | --- |
| STA | rise | +170.71% | +0.00% or +0.00 ps (111->001 rise, slew 18.6 ps, load 1.00 fF, A2 at +0.0 ps from A1) | +3835.87% or +3914.03 ps (011->100 rise, slew 640.8 ps, load 1.00 fF, A2 at +1876.0 ps and B1 at -1876.0 ps from A1) |
| STA | fall | +46.09% | +0.00% or +0.00 ps (000->101 fall, slew 18.6 ps, load 1.00 fF, B1 at +0.0 ps from A1) | +27715.48% or +550.43 ps (100->011 fall, slew 640.8 ps, load 39.00 fF, A2 at +0.0 ps and B1 at -574.7 ps from A1) |
| naive | rise | +56.51% | -24.79% or -26.15 ps (011->100 rise, slew 640.8 ps, load 1.00 fF, A2 at -1876.0 ps and B1 at +1876.0 ps from A1) | +3654.92% or +3729.39 ps (011->100 rise, slew 640.8 ps, load 1.00 fF, A2 at +1876.0 ps and B1 at -1876.0 ps from A1) |
| naive | fall | +18.34% | -33.27% or -13.73 ps (110->101 fall, slew 18.6 ps, load 1.00 fF, B1 at +108.9 ps from A2) | +26593.37% or +528.14 ps (100->011 fall, slew 640.8 ps, load 39.00 fF, A2 at +0.0 ps and B1 at -574.7 ps from A1) |
| transition-aware | rise | +0.00% | -25.38% or -92.20 ps (101->010 rise, slew 18.6 ps, load 108.00 fF, A2 at +78.8 ps and B1 at +0.0 ps from A1) | +1051.58% or +1916.89 ps (011->100 rise, slew 640.8 ps, load 1.00 fF, A2 at -1876.0 ps and B1 at +117.3 ps from A1) |
| transition-aware | fall | +0.00% | -41.49% or -68.28 ps (010->101 fall, slew 640.8 ps, load 1.00 fF, A2 at +0.0 ps and B1 at -113.6 ps from A1) | +21345.89% or +423.93 ps (100->011 fall, slew 640.8 ps, load 39.00 fF, A2 at +0.0 ps and B1 at -574.7 ps from A1) |
| Liberty STA | rise | +153.08% | -30.79% or -81.28 ps (111->001 rise, slew 640.8 ps, load 1.00 fF, A2 at +0.0 ps from A1) | +3755.82% or +3832.34 ps (011->100 rise, slew 640.8 ps, load 1.00 fF, A2 at +1876.0 ps and B1 at -1876.0 ps from A1) |
| Liberty STA | fall | +31.42% | -32.51% or -64.45 ps (000->101 fall, slew 640.8 ps, load 1.00 fF, B1 at +18.2 ps from A1) | +22015.76% or +437.23 ps (100->011 fall, slew 640.8 ps, load 39.00 fF, A2 at +0.0 ps and B1 at -574.7 ps from A1) |

Per transition, the least and the greatest error of each rule over all its slews,
loads and skews, in percent. A hazard is a transition that some arrival order takes
through the final output and back, where percentages of a short delay run large:

| Transition | Output | STA | naive | transition-aware | Liberty STA |
| --- | --- | --- | --- | --- | --- |
| 000->011 | fall | +0.7 to +115.0 | +0.0 to +68.6 | -28.7 to +10.8 | -25.0 to +39.0 |
| 000->101 | fall | +0.0 to +54.7 | +0.0 to +54.7 | -25.1 to +8.7 | -32.5 to +8.7 |
| 000->111 | fall | +18.8 to +1336.7 | +0.0 to +1315.7 | -26.4 to +29.7 | -0.0 to +1299.9 |
| 001->111 | fall | +27.1 to +1714.5 | +0.0 to +1589.5 | -5.2 to +38.1 | +27.1 to +1657.4 |
| 010->101 | fall, hazard | +0.1 to +3843.0 | -25.0 to +3840.5 | -41.5 to +1936.1 | -30.5 to +3790.3 |
| 010->111 | fall | +25.3 to +2002.2 | +0.0 to +1884.5 | -5.8 to +20.5 | +10.1 to +1936.1 |
| 011->000 | rise | +28.6 to +1996.7 | +0.0 to +1797.2 | -11.2 to +30.2 | +22.4 to +1916.6 |
| 011->100 | rise, hazard | +0.0 to +3835.9 | -24.8 to +3654.9 | -23.9 to +1051.6 | +0.0 to +3755.8 |
| 011->110 | rise | +0.3 to +1997.3 | -0.7 to +1838.5 | -0.0 to +0.9 | +0.3 to +1917.6 |
| 100->011 | fall, hazard | +1.4 to +27715.5 | -7.2 to +26593.4 | -22.9 to +21345.9 | -17.3 to +22015.8 |
| 100->111 | fall | +23.9 to +1368.8 | +0.0 to +1326.5 | -15.6 to +21.1 | +7.8 to +1330.9 |
| 101->000 | rise | +22.9 to +1921.1 | +0.0 to +1745.8 | -9.3 to +33.4 | +21.8 to +1844.4 |
| 101->010 | rise, hazard | +0.2 to +3692.9 | -6.2 to +3535.1 | -25.4 to +982.7 | +0.2 to +3615.8 |
| 101->110 | rise | +0.3 to +1920.5 | -7.0 to +1766.1 | -0.0 to +12.3 | +0.3 to +1843.4 |
| 110->011 | fall | +5.0 to +2203.9 | -3.0 to +2075.9 | -23.5 to +3.1 | +1.6 to +2131.4 |
| 110->101 | fall | +2.6 to +2136.8 | -33.3 to +2062.4 | -23.2 to +50.0 | +0.0 to +2079.1 |
| 111->000 | rise | +27.5 to +3811.1 | +0.0 to +3637.0 | -19.4 to +42.9 | +23.2 to +3731.6 |
| 111->001 | rise | +0.0 to +50.0 | +0.0 to +50.0 | -19.8 to +7.3 | -30.8 to +7.3 |
| 111->010 | rise | +0.2 to +1984.1 | -0.6 to +1826.8 | -1.0 to +0.2 | +0.2 to +1904.9 |
| 111->100 | rise | +0.0 to +1983.5 | -1.0 to +1828.1 | -9.2 to +3.5 | +0.0 to +1903.9 |

The largest STA pessimism is +6999.72 ps (111->000 rise, slew 640.8 ps, load 108.00 fF, A2 at +3269.9 ps and B1 at -3269.9 ps from A1). The largest Liberty STA optimism is -102.68 ps (111->001 rise, slew 640.8 ps, load 108.00 fF, A2 at -32.7 ps from A1).

At 136 points (010->101, 011->100, 100->011, 101->010) the output settled before its deciding input crossed 50%, because an earlier input switching the other way pulled it there first. Their percentages are of the delay from the first input.

## sg13g2_mux2_1

| Rule | Output | Median error | Most optimistic | Most pessimistic |
| --- | --- | --- | --- | --- |
| STA | rise | +51.95% | +0.00% or +0.00 ps (000->011 rise, slew 640.8 ps, load 1.00 fF, S at +0.0 ps from A1) | +8694.64% or +411.67 ps (001->110 rise, slew 18.6 ps, load 108.00 fF, A1 at -379.1 ps and S at -42.1 ps from A0) |
| STA | fall | +43.67% | +0.00% or +0.00 ps (110->101 fall, slew 174.0 ps, load 1.00 fF, S at +0.0 ps from A1) | +14546.33% or +383.89 ps (111->000 fall, slew 18.6 ps, load 108.00 fF, A1 at -357.4 ps and S at -39.7 ps from A0) |
| naive | rise | +26.75% | -16.95% or -13.13 ps (010->100 rise, slew 18.6 ps, load 1.00 fF, A1 at -163.0 ps from A0) | +8587.16% or +406.58 ps (001->110 rise, slew 18.6 ps, load 108.00 fF, A1 at -379.1 ps and S at -42.1 ps from A0) |
| naive | fall | +24.96% | -17.71% or -18.50 ps (011->101 fall, slew 18.6 ps, load 1.00 fF, A1 at +203.2 ps from A0) | +13243.35% or +349.51 ps (111->000 fall, slew 18.6 ps, load 108.00 fF, A1 at -357.4 ps and S at -39.7 ps from A0) |
| transition-aware | rise | +0.07% | -44.72% or -159.20 ps (101->110 rise, slew 640.8 ps, load 1.00 fF, S at +174.7 ps from A1) | +7931.67% or +375.54 ps (001->110 rise, slew 18.6 ps, load 108.00 fF, A1 at -379.1 ps and S at -42.1 ps from A0) |
| transition-aware | fall | +0.03% | -38.18% or -144.12 ps (100->001 fall, slew 640.8 ps, load 1.00 fF, S at +178.7 ps from A0) | +13731.96% or +362.40 ps (111->000 fall, slew 18.6 ps, load 108.00 fF, A1 at -357.4 ps and S at -39.7 ps from A0) |
| Liberty STA | rise | +25.69% | -26.13% or -76.00 ps (000->011 rise, slew 640.8 ps, load 1.00 fF, S at -19.4 ps from A1) | +7963.95% or +377.07 ps (001->110 rise, slew 18.6 ps, load 108.00 fF, A1 at -379.1 ps and S at -42.1 ps from A0) |
| Liberty STA | fall | +21.23% | -24.56% or -83.20 ps (110->101 fall, slew 640.8 ps, load 1.00 fF, S at +0.0 ps from A1) | +13731.95% or +362.40 ps (111->000 fall, slew 18.6 ps, load 108.00 fF, A1 at -357.4 ps and S at -39.7 ps from A0) |

Per transition, the least and the greatest error of each rule over all its slews,
loads and skews, in percent. A hazard is a transition that some arrival order takes
through the final output and back, where percentages of a short delay run large:

| Transition | Output | STA | naive | transition-aware | Liberty STA |
| --- | --- | --- | --- | --- | --- |
| 000->011 | rise | +0.0 to +43.5 | +0.0 to +40.4 | -18.2 to +2.3 | -26.1 to +43.5 |
| 000->110 | rise | +8.5 to +935.1 | -1.3 to +886.8 | -5.9 to +8.4 | -1.0 to +895.2 |
| 000->111 | rise, hazard | +8.2 to +1078.6 | -15.5 to +1015.6 | -11.0 to +274.3 | -3.5 to +1039.4 |
| 001->100 | rise | +0.0 to +44.4 | -0.0 to +44.4 | -17.9 to +2.3 | -23.9 to +2.5 |
| 001->110 | rise, hazard | +1.7 to +8694.6 | +0.0 to +8587.2 | -41.7 to +7931.7 | -14.5 to +7964.0 |
| 001->111 | rise | +7.4 to +933.2 | -1.3 to +887.3 | -6.3 to +8.3 | -1.1 to +895.6 |
| 010->100 | rise | +9.0 to +1030.9 | -16.9 to +972.8 | -0.0 to +20.3 | -0.0 to +987.3 |
| 010->111 | rise | +12.8 to +1039.5 | -0.3 to +956.4 | -3.8 to +23.2 | +8.3 to +1001.6 |
| 011->000 | fall | +11.7 to +896.0 | -2.3 to +818.1 | -5.8 to +22.6 | +6.6 to +860.4 |
| 011->101 | fall | +8.0 to +892.6 | -17.7 to +841.0 | -0.0 to +21.5 | -0.0 to +854.6 |
| 100->001 | fall | +1.6 to +896.1 | +0.0 to +850.8 | -38.2 to +9.0 | +0.1 to +860.4 |
| 100->010 | fall | +7.3 to +892.6 | -17.7 to +841.0 | -0.0 to +20.6 | -0.0 to +854.7 |
| 101->011 | rise | +6.9 to +1028.4 | -16.9 to +972.9 | -0.0 to +20.5 | -0.0 to +987.4 |
| 101->110 | rise | +1.5 to +1039.5 | +0.0 to +993.3 | -44.7 to +7.2 | +0.6 to +1001.6 |
| 110->000 | fall | +6.1 to +825.8 | -3.2 to +781.6 | -8.9 to +7.9 | -0.7 to +790.4 |
| 110->001 | fall, hazard | +1.6 to +947.2 | +0.0 to +929.5 | -37.4 to +51.2 | -14.7 to +909.7 |
| 110->101 | fall | +0.0 to +35.5 | -0.7 to +35.5 | -18.0 to +3.1 | -24.6 to +3.1 |
| 111->000 | fall, hazard | +6.9 to +14546.3 | -14.2 to +13243.4 | -17.9 to +13732.0 | -2.2 to +13732.0 |
| 111->001 | fall | +6.2 to +825.6 | -3.2 to +781.4 | -8.8 to +7.9 | -0.7 to +790.2 |
| 111->010 | fall | +0.0 to +42.5 | +0.0 to +42.5 | -15.8 to +3.2 | -24.6 to +27.6 |

The largest STA pessimism is +4901.95 ps (001->110 rise, slew 640.8 ps, load 108.00 fF, A1 at -2405.9 ps and S at +2405.9 ps from A0). The largest Liberty STA optimism is -90.68 ps (111->010 fall, slew 640.8 ps, load 108.00 fF, S at +24.0 ps from A0).

At 59 points (000->111, 001->110, 111->000) the output settled before its deciding input crossed 50%, because an earlier input switching the other way pulled it there first. Their percentages are of the delay from the first input.

## Held outputs

A transition whose output ends where it started is no delay. Its largest excursion from the held level is measured for each one with a single switching input, the static hazards, such as mux2_1 S switching while A0 equals A1.

- sg13g2_nand3_1: 42 transitions hold the output. With one switching input, the largest excursion at 18.6 ps and 1.00 fF is, by input, A 75.8 mV (101->001), B 48.7 mV (001->011), C 48.7 mV (010->011).
- sg13g2_nor2_2: 6 transitions hold the output. With one switching input, the largest excursion at 18.6 ps and 1.00 fF is, by input, A 25.7 mV (11->01), B 48.1 mV (10->11).
- sg13g2_a21oi_1: 26 transitions hold the output. With one switching input, the largest excursion at 18.6 ps and 1.00 fF is, by input, A1 75.1 mV (100->000), A2 34.6 mV (000->010), B1 80.3 mV (110->111).
- sg13g2_o21ai_1: 26 transitions hold the output. With one switching input, the largest excursion at 18.6 ps and 1.00 fF is, by input, A1 40.5 mV (000->100), A2 110.9 mV (110->100), B1 116.3 mV (001->000).
- sg13g2_mux2_1: 24 transitions hold the output. With one switching input, the largest excursion at 18.6 ps and 1.00 fF is, by input, A0 12.4 mV (111->011), A1 12.5 mV (110->100), S 5.6 mV (111->110).

The 630 sweeps hold 22950 points in 24020 transients. This run simulated 576 decks and took the others from the cache, in 3160 s of wall time on 8 workers.

Made by `make study` at commit 4587fb9.
