# Characteriser samples against the fresh Monte Carlo, sg13g2_nand3_1 at typ_1p20V_25C

Each characteriser die is one deck of the wrapped cell with its own seed (training seeds), and each reference deck holds 200 copies wrapped by the reference's own writer (seeds from 100001). We compare the delay of nand3_1 A to Y (B and C high) at training points with 600 dies a point against 1600 copies. The mean must lie within 5% or 2 ps, whichever is larger, and the sigma within 12% with no floor, each at the worst point.

| Output edge | Slew (ps) | Load (fF) | Nominal (ps) | Dies mean (ps) | Copies mean (ps) | Mean error | Dies sigma (ps) | Copies sigma (ps) | Sigma error | Dies kurtosis | Copies kurtosis |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| rise | 18.6 | 1.00 | 27.61 | 27.50 | 27.53 | -0.03 ps (-0.10%) | 1.595 | 1.644 | -2.99% | 3.68 | 3.08 |
| rise | 633.4 | 44.81 | 428.34 | 427.61 | 426.55 | +1.06 ps (+0.25%) | 26.177 | 24.482 | +6.92% | 2.98 | 3.69 |
| rise | 2507.4 | 300.00 | 2143.31 | 2138.24 | 2138.67 | -0.43 ps (-0.02%) | 107.518 | 111.023 | -3.16% | 3.88 | 3.63 |
| fall | 18.6 | 1.00 | 45.88 | 45.73 | 45.83 | -0.10 ps (-0.21%) | 1.085 | 1.041 | +4.29% | 3.09 | 3.07 |
| fall | 633.4 | 44.81 | 582.65 | 581.49 | 582.04 | -0.55 ps (-0.09%) | 16.400 | 15.694 | +4.50% | 2.88 | 3.11 |
| fall | 2507.4 | 300.00 | 3009.20 | 3003.32 | 3002.15 | +1.17 ps (+0.04%) | 72.730 | 72.543 | +0.26% | 3.17 | 2.96 |

sg13g2_nand3_1 A to Y rise: pass at the worst points
  worst mean: pass slew 633.4 ps, load 44.81 fF: mean 427.612 ps against 426.554 ps, off by 1.057 ps (bound 21.328 ps), 600 against 1600 samples
  worst sigma: pass slew 633.4 ps, load 44.81 fF: sigma 26.177 ps against 24.482 ps, off by 6.92% (bound 12%), 600 against 1600 samples
sg13g2_nand3_1 A to Y fall: pass at the worst points
  worst mean: pass slew 18.6 ps, load 1 fF: mean 45.729 ps against 45.827 ps, off by 0.097 ps (bound 2.291 ps), 600 against 1600 samples
  worst sigma: pass slew 633.4 ps, load 44.81 fF: sigma 16.400 ps against 15.694 ps, off by 4.50% (bound 12%), 600 against 1600 samples

The chance that a correct model misses any of these 12 comparisons by sampling alone is 0.69%, from the counts and kurtoses above. Every comparison passes.

The run took 1851 decks, 0 s of CPU and 2 s of wall time on 2 cores (cached decks cost nothing; the estimate before it was 11063 s of CPU).

Made by `make agreement` at commit 4889cb6.
