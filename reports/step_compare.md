# Setup/hold bisection: maximum step 5 ps against 1 ps

Made by `char/step_compare.py --netlist build/pex/stqa_tspc_dff_1.spice` (netlist content sha256 d591dd31b3d4c3d9...). Same bisection (char/characterise.py, 12 iterations, load 0.001 pF); only the maximum internal step differs. Values in ns.

| corner | table | D slew | CLK slew | value @5 ps | value @1 ps | difference | resolution | ref CLK->Q @5 ps | ref CLK->Q @1 ps |
|---|---|---|---|---|---|---|---|---|---|
| typ | setup rise_constraint | 0.0186 | 0.0186 | 0.00346 | 0.00333 | +0.00014 | 0.00014 | 0.06368 | 0.06373 |
| typ | hold fall_constraint | 0.6408 | 0.6408 | -0.14041 | -0.14041 | +0.00000 | 0.00069 | 0.18273 | 0.18279 |
| typ | setup fall_constraint | 0.174 | 0.174 | 0.14473 | 0.14473 | +0.00000 | 0.00026 | 0.16782 | 0.16772 |
| slow | setup rise_constraint | 0.0186 | 0.0186 | 0.01005 | 0.00991 | +0.00014 | 0.00014 | 0.09848 | 0.09859 |
| slow | hold fall_constraint | 0.6408 | 0.6408 | -0.25811 | -0.25811 | +0.00000 | 0.00069 | 0.27656 | 0.27659 |
| slow | setup fall_constraint | 0.174 | 0.174 | 0.19614 | 0.19614 | +0.00000 | 0.00026 | 0.24423 | 0.24419 |

Largest difference: table value 0.00014 ns, reference CLK->Q 0.00011 ns.
