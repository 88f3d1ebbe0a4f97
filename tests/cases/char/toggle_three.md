<!-- A test input of the Liberty writer: the dividers' figures are planted (the flip-flop's x 1.1 and x 0.35), not measured. -->
# Toggle rates: highest and lowest input frequency that divides correctly (char/toggle.py)

Made by `tests/cases/char/make_toggle_three.py` (char/toggle.py) at commit f38db1bfb465 with uncommitted changes.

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
| stqa_tspc_div2_1 | div2 | tt | -40 | 1.20 | 6298.04 | 6326.42 | 0.885789 | 0.875293 | 0, 0 |
| stqa_tspc_div2_1 | div2 | tt | 27 | 1.20 | 6185.75 | 6213.64 | 23.4935 | 23.2151 | 0, 0 |
| stqa_tspc_div2_1 | div2 | tt | 125 | 1.20 | 5940.39 | 5967.16 | 1172.02 | 1158.12 | 0, 0 |
| stqa_tspc_div2_1 | div2 | ss | -40 | 1.08 | 3840.27 | 3857.58 | 0.129977 | 0.128437 | 0, 0 |
| stqa_tspc_div2_1 | div2 | ss | 27 | 1.08 | 3857.58 | 3874.96 | 1.5697 | 1.5511 | 0, 0 |
| stqa_tspc_div2_1 | div2 | ss | 125 | 1.08 | 3874.96 | 3892.43 | 182.538 | 180.376 | 0, 0 |
| stqa_tspc_div2_1 | div2 | ff | -40 | 1.32 | 9106.71 | 9147.75 | 14.4111 | 14.2404 | 0, 0 |
| stqa_tspc_div2_1 | div2 | ff | 27 | 1.32 | 8784.9 | 8824.49 | 231.681 | 228.935 | 0, 0 |
| stqa_tspc_div2_1 | div2 | ff | 125 | 1.32 | 8138.3 | 8174.98 | 6368.49 | 6293.03 | 0, 0 |
| stqa_div2_1 | div2 | tt | -40 | 1.20 | 2003.92 | 2012.95 | divides at the floor | - | 0, 0 |
| stqa_div2_1 | div2 | tt | 27 | 1.20 | 1968.19 | 1977.07 | divides at the floor | - | 0, 0 |
| stqa_div2_1 | div2 | tt | 125 | 1.20 | 1890.12 | 1898.64 | divides at the floor | - | 0, 0 |
| stqa_div2_1 | div2 | ss | -40 | 1.08 | 1221.9 | 1227.41 | divides at the floor | - | 0, 0 |
| stqa_div2_1 | div2 | ss | 27 | 1.08 | 1227.41 | 1232.94 | divides at the floor | - | 0, 0 |
| stqa_div2_1 | div2 | ss | 125 | 1.08 | 1232.94 | 1238.5 | divides at the floor | - | 0, 0 |
| stqa_div2_1 | div2 | ff | -40 | 1.32 | 2897.59 | 2910.65 | divides at the floor | - | 0, 0 |
| stqa_div2_1 | div2 | ff | 27 | 1.32 | 2795.19 | 2807.79 | divides at the floor | - | 0, 0 |
| stqa_div2_1 | div2 | ff | 125 | 1.32 | 2589.46 | 2601.13 | divides at the floor | - | 0, 0 |

stqa_tspc_dff_1: worst highest rate 3491.15 MHz (ss -40 C); worst lowest rate 5789.54 kHz (ff 125 C)
stqa_tspc_div2_1: worst highest rate 3840.27 MHz (ss -40 C); worst lowest rate 6368.49 kHz (ff 125 C)
stqa_div2_1: worst highest rate 1221.9 MHz (ss -40 C); worst lowest rate none above the floor (every corner divides at 0.1 kHz)
