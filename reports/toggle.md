# Toggle rates: highest and lowest input frequency that divides correctly (char/toggle.py)

Made by `make toggle` (char/toggle.py) at commit f38db1bfb465.

Netlists: stqa_tspc_dff_1 build/pex/stqa_tspc_dff_1.spice, stqa_tspc_div2_1 build/pex/stqa_tspc_div2_1.spice, stqa_div2_1 build/pex/stqa_div2_1.spice. Every setting from spec/spec.yaml, section toggle.

Wiring: stqa_tspc_dff_1 dff_as_div2; stqa_tspc_div2_1 div2; stqa_div2_1 div2 (RESET_B held high); specified static (no lowest rate above the floor).

Input: linear rail-to-rail ramps, slew 0.0186 ns (20-80 %), duty 50 %; output load 0.005 pF. Divides correctly: after 4 input cycles, each of the next 20 (highest-rate runs) or 6 (lowest-rate runs) input cycles (from one rising input 50 % point to the next) holds exactly one output crossing of 50 % of VDD, after which the output reaches 90 % (rising) or 10 % (falling) of VDD and stays beyond it to the cycle's end.

Highest: bisection in log f between 100 and 10000 MHz, 10 steps, trap, maximum step T / 1000. Lowest: the floor 0.1 kHz first, then bisection in log f up to 20000 kHz, 10 steps, trap, maximum step T / 5000. 'failing' is the nearest frequency tried that does not divide. A run ngspice stopped early ('Timestep too small') counts as not dividing; the last column counts them.

| cell | wiring | process | temp (C) | VDD (V) | highest (MHz) | highest failing (MHz) | lowest (kHz) | lowest failing (kHz) | runs stopped by ngspice (highest, lowest) |
|---|---|---|---|---|---|---|---|---|---|
| stqa_tspc_dff_1 | dff_as_div2 | tt | -40 | 1.20 | 5725.49 | 5751.29 | 0.805263 | 0.795721 | 0, 5 |
| stqa_tspc_dff_1 | dff_as_div2 | tt | 27 | 1.20 | 5623.41 | 5648.76 | 21.3577 | 21.1046 | 0, 3 |
| stqa_tspc_dff_1 | dff_as_div2 | tt | 125 | 1.20 | 5400.35 | 5424.69 | 1065.47 | 1052.84 | 0, 2 |
| stqa_tspc_dff_1 | dff_as_div2 | ss | -40 | 1.08 | 3491.15 | 3506.89 | 0.118161 | 0.116761 | 0, 0 |
| stqa_tspc_dff_1 | dff_as_div2 | ss | 27 | 1.08 | 3506.89 | 3522.69 | 1.427 | 1.41009 | 0, 5 |
| stqa_tspc_dff_1 | dff_as_div2 | ss | 125 | 1.08 | 3522.69 | 3538.57 | 165.944 | 163.978 | 0, 1 |
| stqa_tspc_dff_1 | dff_as_div2 | ff | -40 | 1.32 | 8278.83 | 8316.14 | 13.101 | 12.9458 | 0, 4 |
| stqa_tspc_dff_1 | dff_as_div2 | ff | 27 | 1.32 | 7986.27 | 8022.26 | 210.619 | 208.123 | 0, 2 |
| stqa_tspc_dff_1 | dff_as_div2 | ff | 125 | 1.32 | 7398.45 | 7431.8 | 5789.54 | 5720.94 | 0, 2 |
| stqa_tspc_div2_1 | div2 | tt | -40 | 1.20 | 4552.01 | 4572.53 | 0.749682 | 0.740799 | 0, 1 |
| stqa_tspc_div2_1 | div2 | tt | 27 | 1.20 | 4593.14 | 4613.84 | 4.37564 | 4.32379 | 0, 1 |
| stqa_tspc_div2_1 | div2 | tt | 125 | 1.20 | 4676.51 | 4697.59 | 339.288 | 335.268 | 0, 0 |
| stqa_tspc_div2_1 | div2 | ss | -40 | 1.08 | 2726.13 | 2738.42 | 0.134716 | 0.13312 | 0, 0 |
| stqa_tspc_div2_1 | div2 | ss | 27 | 1.08 | 2788.13 | 2800.69 | 0.443709 | 0.438452 | 0, 1 |
| stqa_tspc_div2_1 | div2 | ss | 125 | 1.08 | 2955.99 | 2969.31 | 45.8003 | 45.2576 | 0, 0 |
| stqa_tspc_div2_1 | div2 | ff | -40 | 1.32 | 6884.79 | 6915.82 | 4.22193 | 4.1719 | 0, 0 |
| stqa_tspc_div2_1 | div2 | ff | 27 | 1.32 | 6915.82 | 6946.99 | 40.172 | 39.696 | 0, 1 |
| stqa_tspc_div2_1 | div2 | ff | 125 | 1.32 | 6701.5 | 6731.7 | 1469.99 | 1452.57 | 0, 1 |
| stqa_div2_1 | div2 | tt | -40 | 1.20 | 2287.57 | 2297.88 | divides at the floor | - | 0, 0 |
| stqa_div2_1 | div2 | tt | 27 | 1.20 | 2287.57 | 2297.88 | divides at the floor | - | 0, 0 |
| stqa_div2_1 | div2 | tt | 125 | 1.20 | 2277.31 | 2287.57 | divides at the floor | - | 0, 0 |
| stqa_div2_1 | div2 | ss | -40 | 1.08 | 1309.75 | 1315.65 | divides at the floor | - | 0, 0 |
| stqa_div2_1 | div2 | ss | 27 | 1.08 | 1339.53 | 1345.57 | divides at the floor | - | 0, 0 |
| stqa_div2_1 | div2 | ss | 125 | 1.08 | 1394.86 | 1401.15 | divides at the floor | - | 0, 0 |
| stqa_div2_1 | div2 | ff | -40 | 1.32 | 3586.64 | 3602.8 | divides at the floor | - | 0, 0 |
| stqa_div2_1 | div2 | ff | 27 | 1.32 | 3522.69 | 3538.57 | divides at the floor | - | 0, 0 |
| stqa_div2_1 | div2 | ff | 125 | 1.32 | 3367.78 | 3382.96 | divides at the floor | - | 0, 0 |

stqa_tspc_dff_1: worst highest rate 3491.15 MHz (ss -40 C); worst lowest rate 5789.54 kHz (ff 125 C)
stqa_tspc_div2_1: worst highest rate 2726.13 MHz (ss -40 C); worst lowest rate 1469.99 kHz (ff 125 C)
stqa_div2_1: worst highest rate 1309.75 MHz (ss -40 C); worst lowest rate none above the floor (every corner divides at 0.1 kHz)
