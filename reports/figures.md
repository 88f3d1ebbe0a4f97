# stqa figures

Made by `make report` (tools/report.py) at commit 1a18c936aabd.
Every figure below comes from that run's build folder, but for the lowest clock frequency,
which is quoted from reports/lowfreq.md (whose stamp names its own run); none is typed in
by hand.

## Cells

| cell | width um | height um | area um2 |
|---|---|---|---|
| stqa_tspc_dff_1 | 4.80 | 3.78 | 18.144 |

## Timing against the kit's flip-flops (from the Liberty files)

### typ: views/lib/stqa_typ_1p20V_27C.lib vs kit sg13g2_stdcell_typ_1p20V_25C.lib (ns)

| figure | stqa_tspc_dff_1 | sg13g2_dfrbp_1 | sg13g2_dfrbpq_1 |
|---|---|---|---|
| CLK->Q rise @(0.0186 ns, 0.001 pF) | 0.0637 | 0.1899 | 0.1563 |
| CLK->Q fall @(0.0186 ns, 0.001 pF) | 0.1144 | 0.1723 | 0.1543 |
| CLK->Q rise @(0.174 ns, 0.039 pF) | 0.2313 | 0.3555 | 0.3286 |
| CLK->Q fall @(0.174 ns, 0.039 pF) | 0.2605 | 0.3216 | 0.3068 |
| setup D rise @(0.0186, 0.0186 ns) | 0.0026 | 0.1125 | 0.1125 |
| setup D fall @(0.0186, 0.0186 ns) | 0.0610 | 0.1149 | 0.1125 |
| setup worst @(0.0186, 0.0186 ns) | 0.0610 | 0.1149 | 0.1125 |
| hold D rise @(0.0186, 0.0186 ns) | 0.0340 | -0.0562 | -0.0587 |
| hold D fall @(0.0186, 0.0186 ns) | -0.0404 | -0.0318 | -0.0342 |
| hold worst @(0.0186, 0.0186 ns) | 0.0340 | -0.0318 | -0.0342 |

### slow: views/lib/stqa_slow_1p08V_125C.lib vs kit sg13g2_stdcell_slow_1p08V_125C.lib (ns)

| figure | stqa_tspc_dff_1 | sg13g2_dfrbp_1 | sg13g2_dfrbpq_1 |
|---|---|---|---|
| CLK->Q rise @(0.0186 ns, 0.001 pF) | 0.0986 | 0.2934 | 0.2417 |
| CLK->Q fall @(0.0186 ns, 0.001 pF) | 0.1766 | 0.2699 | 0.2408 |
| CLK->Q rise @(0.174 ns, 0.039 pF) | 0.3385 | 0.5309 | 0.4901 |
| CLK->Q fall @(0.174 ns, 0.039 pF) | 0.3974 | 0.4899 | 0.4668 |
| setup D rise @(0.0186, 0.0186 ns) | 0.0084 | 0.1883 | 0.1907 |
| setup D fall @(0.0186, 0.0186 ns) | 0.0917 | 0.1834 | 0.1785 |
| setup worst @(0.0186, 0.0186 ns) | 0.0917 | 0.1883 | 0.1907 |
| hold D rise @(0.0186, 0.0186 ns) | 0.0541 | -0.0929 | -0.0978 |
| hold D fall @(0.0186, 0.0186 ns) | -0.0601 | -0.0465 | -0.0489 |
| hold worst @(0.0186, 0.0186 ns) | 0.0541 | -0.0465 | -0.0489 |

### fast: views/lib/stqa_fast_1p32V_m40C.lib vs kit sg13g2_stdcell_fast_1p32V_m40C.lib (ns)

| figure | stqa_tspc_dff_1 | sg13g2_dfrbp_1 | sg13g2_dfrbpq_1 |
|---|---|---|---|
| CLK->Q rise @(0.0186 ns, 0.001 pF) | 0.0452 | 0.1273 | 0.1058 |
| CLK->Q fall @(0.0186 ns, 0.001 pF) | 0.0791 | 0.1187 | 0.1060 |
| CLK->Q rise @(0.174 ns, 0.039 pF) | 0.1584 | 0.2420 | 0.2250 |
| CLK->Q fall @(0.174 ns, 0.039 pF) | 0.1774 | 0.2247 | 0.2144 |
| setup D rise @(0.0186, 0.0186 ns) | -0.0005 | 0.0734 | 0.0758 |
| setup D fall @(0.0186, 0.0186 ns) | 0.0412 | 0.0685 | 0.0685 |
| setup worst @(0.0186, 0.0186 ns) | 0.0412 | 0.0734 | 0.0758 |
| hold D rise @(0.0186, 0.0186 ns) | 0.0243 | -0.0391 | -0.0416 |
| hold D fall @(0.0186, 0.0186 ns) | -0.0279 | -0.0220 | -0.0220 |
| hold worst @(0.0186, 0.0186 ns) | 0.0243 | -0.0220 | -0.0220 |


## Hold with the clock stopped (lowest clock frequency)

typ: CLK low phase holds Q for at least 100 us over its four states (held to the end of the run)
typ: CLK high phase holds Q for at least 24.42 us over its four states
typ: lowest clock frequency (50 % duty) 22.27 kHz, limited by divide_by_2 (Q -> sg13g2_inv_1 -> D, Q toggles at every edge); every case passes there
slow: CLK low phase holds Q for at least 14.27 us over its four states
slow: CLK high phase holds Q for at least 3.085 us over its four states
slow: lowest clock frequency (50 % duty) 191.5 kHz, limited by divide_by_2 (Q -> sg13g2_inv_1 -> D, Q toggles at every edge); every case passes there

## Demonstrator block


| step | status |
|---|---|
| rtl_sim | PASS |
| netlist_sim | PASS |
| flow/final netlist | PASS |
| sta | PASS |
| independent CLK->Q | PASS |
| drc | PASS |
| lvs | PASS |
| gl_sim | PASS |

Die 100 x 100 um, core 59.52 x 56.7 um; 33 standard cells, 399.2 um2 without fill; masters {'sg13g2_buf_1': 9, 'sg13g2_nor2b_1': 1, 'sg13g2_or2_1': 7, 'sg13g2_xor2_1': 8, 'stqa_tspc_dff_1': 8}

| corner | setup WS ns | hold WS ns | setup path | hold path |
|---|---|---|---|---|
| typ | 0.3720 | 0.1315 | u_ff_2 -> q[2] | u_ff_7 -> u_ff_5 |
| slow | 0.0570 | 0.2328 | u_ff_2 -> u_ff_1 | u_ff_7 -> u_ff_5 |
| fast | 0.5000 | 0.0714 | u_ff_2 -> q[2] | u_ff_7 -> u_ff_5 |

CLK->Q of the flip-flop starting each worst path, as STA read it from the Liberty, against the independent bench (ns):

| corner | path | arc | slew ns | load pF | STA | bench | verdict |
|---|---|---|---|---|---|---|---|
| typ | setup | u_ff_2 CLK rise -> Q fall | 0.0775 | 0.0263 | 0.2028 | 0.2034 | PASS |
| typ | hold | u_ff_7 CLK rise -> Q rise | 0.0743 | 0.0082 | 0.1105 | 0.1112 | PASS |
| slow | setup | u_ff_2 CLK rise -> Q fall | 0.1180 | 0.0253 | 0.3244 | 0.3253 | PASS |
| slow | hold | u_ff_7 CLK rise -> Q rise | 0.1138 | 0.0079 | 0.1756 | 0.1764 | PASS |
| fast | setup | u_ff_2 CLK rise -> Q fall | 0.0526 | 0.0273 | 0.1352 | 0.1354 | PASS |
| fast | hold | u_ff_7 CLK rise -> Q rise | 0.0503 | 0.0086 | 0.0736 | 0.0740 | PASS |

Comparison run with the kit's flip-flop sg13g2_dfrbpq_1 in place of ours (same flow), not this block's sign-off: its slacks, negative ones included, belong to the kit flip-flop in that comparison run, not to our block.
41 cells, 704.0 um2 without fill; sg13g2_dfrbpq_1 typ setup WS 0.3366 ns, slow setup WS -0.0331 ns, fast setup WS 0.4844 ns
