# stqa figures

Made by `make report` (tools/report.py) at commit e003cf07fcf4.
Every figure below comes from that run's build folder, but for the lowest clock frequency,
which is quoted from reports/lowfreq.md (whose stamp names its own run); none is typed in
by hand.

## Cells

| cell | width um | height um | area um2 |
|---|---|---|---|
| stqa_tspc_dff_1 | 4.80 | 3.78 | 18.144 |
| stqa_tspc_div2_1 | 5.28 | 3.78 | 19.958 |
| stqa_div2_1 | 10.08 | 3.78 | 38.102 |

## Flip-flops against the kit's (from the Liberty files)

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

## Dividers against the kit's divide-by-two from kit cells (simulated, one stimulus)

Circuits and netlists:
- stqa_tspc_div2_1: the cell; extracted by signoff/pex.py (build/pex/stqa_tspc_div2_1.spice)
- stqa_div2_1: the cell; extracted by signoff/pex.py (build/pex/stqa_div2_1.spice)
- kit_dfrbp_inv: sg13g2_dfrbp_1 with Q -> sg13g2_inv_1 -> D (the comparison the specification names); sg13g2_dfrbp_1: extracted from the kit GDS by signoff/pex.py (Magic); sg13g2_inv_1: extracted from the kit GDS by signoff/pex.py (Magic)
- kit_dfrbp_qn: sg13g2_dfrbp_1 with Q_N -> D; sg13g2_dfrbp_1: extracted from the kit GDS by signoff/pex.py (Magic)

Stimulus: CLK an ideal linear ramp source, 50 % duty; RESET_B (where present) released at 0.5 ns, high after. CLK->Q at each point (CLK slew ns, load pF on Q) with a 4.0 ns clock, after 3 edges. Energy per input cycle while dividing at 1000 MHz, slew 0.0186 ns, 0.005 pF on Q, 8 input cycles after 4: from the VDD source and from the CLK source (the charge the clock driver puts into the CLK pin). Area: prBoundary (our cell's from its layout; none drawn: -).

### typ (mos_tt, 1.2 V, 27 C)

| figure | stqa_tspc_div2_1 | stqa_div2_1 | kit_dfrbp_inv | kit_dfrbp_qn |
|---|---|---|---|---|
| area um2 | 19.958 | 38.102 | 58.061 | 52.618 |
| CLK->Q rise ns @(0.0186 ns, 0.001 pF) | 0.0838 | 0.1921 | 0.2166 | 0.2027 |
| CLK->Q fall ns @(0.0186 ns, 0.001 pF) | 0.1256 | 0.1871 | 0.2071 | 0.1959 |
| CLK->Q rise ns @(0.174 ns, 0.039 pF) | 0.2129 | 0.3934 | 0.3871 | 0.3754 |
| CLK->Q fall ns @(0.174 ns, 0.039 pF) | 0.2314 | 0.3811 | 0.3585 | 0.3499 |
| energy/input cycle from VDD fJ | 27.271 | 50.725 | 77.030 | 72.073 |
| energy/input cycle from CLK fJ | 1.610 | 1.208 | 1.986 | 1.986 |
| energy/input cycle total fJ | 28.881 | 51.933 | 79.016 | 74.059 |

### slow (mos_ss, 1.08 V, 125 C)

| figure | stqa_tspc_div2_1 | stqa_div2_1 | kit_dfrbp_inv | kit_dfrbp_qn |
|---|---|---|---|---|
| area um2 | 19.958 | 38.102 | 58.061 | 52.618 |
| CLK->Q rise ns @(0.0186 ns, 0.001 pF) | 0.1314 | 0.3104 | 0.3378 | 0.3175 |
| CLK->Q fall ns @(0.0186 ns, 0.001 pF) | 0.1931 | 0.2962 | 0.3297 | 0.3125 |
| CLK->Q rise ns @(0.174 ns, 0.039 pF) | 0.3040 | 0.5929 | 0.5758 | 0.5585 |
| CLK->Q fall ns @(0.174 ns, 0.039 pF) | 0.3448 | 0.5719 | 0.5454 | 0.5318 |
| energy/input cycle from VDD fJ | 21.835 | 40.241 | 60.834 | 57.337 |
| energy/input cycle from CLK fJ | 1.353 | 0.968 | 1.599 | 1.599 |
| energy/input cycle total fJ | 23.189 | 41.209 | 62.433 | 58.937 |

### fast (mos_ff, 1.32 V, -40 C)

| figure | stqa_tspc_div2_1 | stqa_div2_1 | kit_dfrbp_inv | kit_dfrbp_qn |
|---|---|---|---|---|
| area um2 | 19.958 | 38.102 | 58.061 | 52.618 |
| CLK->Q rise ns @(0.0186 ns, 0.001 pF) | 0.0592 | 0.1282 | 0.1434 | 0.1339 |
| CLK->Q fall ns @(0.0186 ns, 0.001 pF) | 0.0864 | 0.1234 | 0.1399 | 0.1320 |
| CLK->Q rise ns @(0.174 ns, 0.039 pF) | 0.1547 | 0.2738 | 0.2639 | 0.2561 |
| CLK->Q fall ns @(0.174 ns, 0.039 pF) | 0.1572 | 0.2637 | 0.2505 | 0.2444 |
| energy/input cycle from VDD fJ | 33.594 | 62.540 | 95.454 | 89.125 |
| energy/input cycle from CLK fJ | 1.849 | 1.455 | 2.375 | 2.375 |
| energy/input cycle total fJ | 35.442 | 63.995 | 97.829 | 91.500 |


## Hold with the clock stopped (lowest clock frequency)

typ: CLK low phase holds Q for at least 100 us over its four states (held to the end of the run)
typ: CLK high phase holds Q for at least 24.42 us over its four states
typ: lowest clock frequency (50 % duty) 22.27 kHz, limited by divide_by_2 (Q -> sg13g2_inv_1 -> D, Q toggles at every edge); every case passes there
slow: CLK low phase holds Q for at least 14.27 us over its four states
slow: CLK high phase holds Q for at least 3.085 us over its four states
slow: lowest clock frequency (50 % duty) 191.5 kHz, limited by divide_by_2 (Q -> sg13g2_inv_1 -> D, Q toggles at every edge); every case passes there
typ: stqa_tspc_div2_1: CLK low phase holds Q for at least 100 us over its two states (held to the end of the run)
typ: stqa_tspc_div2_1: CLK high phase holds Q for at least 100 us over its two states (held to the end of the run)
typ: stqa_tspc_div2_1: lowest clock frequency (50 % duty) 4.411 kHz, limited by self_divide (Q toggles at every edge, the cell alone: no D, no kit inverter)
slow: stqa_tspc_div2_1: CLK low phase holds Q for at least 20.06 us over its two states
slow: stqa_tspc_div2_1: CLK high phase holds Q for at least 66.22 us over its two states
slow: stqa_tspc_div2_1: lowest clock frequency (50 % duty) 52.1 kHz, limited by self_divide (Q toggles at every edge, the cell alone: no D, no kit inverter)
typ: stqa_div2_1: CLK low phase holds Q for at least 100 us over its two states (held to the end of the run)
typ: stqa_div2_1: CLK high phase holds Q for at least 100 us over its two states (held to the end of the run)
typ: stqa_div2_1: no lowest clock frequency above the search floor: divides at 1 kHz (50 % duty) and holds every clock-stopped state to the end of the run (100 us)
slow: stqa_div2_1: CLK low phase holds Q for at least 100 us over its two states (held to the end of the run)
slow: stqa_div2_1: CLK high phase holds Q for at least 100 us over its two states (held to the end of the run)
slow: stqa_div2_1: no lowest clock frequency above the search floor: divides at 1 kHz (50 % duty) and holds every clock-stopped state to the end of the run (100 us)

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
