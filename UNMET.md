# Unmet list

Every figure not met and every cell, rule family, corner, view, figure and fault of the mission
not built yet, each with its reason. CI prints this file. No release while it holds a row.

## Cells not built
| item | reason |
|---|---|
| static /2 divider cell (stqa_div2_1): Metal2 inside the cell | its nets F and C run on Metal2 (OBS LAYER Metal2 in the LEF, trunks along the top and bottom of the cell, about x 1.7 to 8.9 um of its 10.08 um): a router's Metal2 cannot cross the cell over most of its width, and RESET_B is reached from Via1 up only; no Metal1-only routing was found for its floor plan of 13 gate columns (21 sites), and no other floor plan was tried. On the schematic it divides only with CLK ramps up to about 100 ns (fast) to 200 ns (typ) 20-80 %, past which both latches are half open while the clock crosses mid-rail |
| /2-3 divider cell (stqa_tspc_div23_1) | not built yet: no schematic, layout or kind div23 (every step stops naming the kind) |
| drive variants (e.g. a _2 or _4 output of the flip-flop) | not built yet |
| a library of 8 to 12 cells | 3 cells built (stqa_tspc_dff_1, stqa_tspc_div2_1, stqa_div2_1) |
| the block's cells | the block instantiates stqa_tspc_dff_1 by name (block/prbs7) and uses no divider; the signoff gate tests plant their DRC and abutment cases on the flip-flop only, while `make signoff-abut` puts every spec cell beside itself, each other and the kit's cells |
| flip-flop 9 sites wide (4.32 um) | the drawn cell is 10 sites (4.80 um); no arrangement found that is 9 sites wide with one metal layer |

## stqa: what the rule families leave out
| item | reason |
|---|---|
| sign-off of a tapless cell between tap cells | the kit's sg13g2_stdcell has no tap cell (no CLASS CORE WELLTAP macro), so no row of tap cells can be built around one; TAPS_TAPLESS judges only that a tapless cell has no ties. Every cell of ours has its own ties (spec cells: taps: own) |
| Activ and other layers kept back from a side edge | no rule sets how far Activ, GatPoly or Metal1 must stay inside a side edge for Act.b / Gat.b / M1.b against a kit neighbour; the abutment-array DRC (tests/test_abut.py) judges our cells beside the kit's, and tests/test_stqa_template.py placed its template cells' N+ Activ 0.11 um inside the edge to stay clear of Act.b |
| kit cell beside kit cell | the template rules were measured on the kit's cells and checked in DRC only for template cells beside ten kit cells (tests/test_stqa_template.py); no array of kit cells beside each other was run |
| routing tracks of the flow | ACCESS_POINTS judges the tracks of the kit's technology LEF (Metal1 horizontal, pitch 0.42; Metal2 vertical, pitch 0.48); the flow platform's track script gives Metal1 a 0.48 and Metal2 a 0.42 pitch, and the block is routed on those |
| latch-up in the kit DRC | in one run of the kit DRC (extra rules, flat) on the planted distance cases, LU.a missed a P+Activ 20.0043 um from its tie on a diagonal and LU.b flagged no N+Activ at all, not even 20.005 um straight (the deck flags a shape only when no part of it is within reach); the stqa rules TAPS_NWELL_DIST and TAPS_SUBSTRATE_DIST catch all four. The lone-cell DRC is therefore not a latch-up sign-off of a wide cell |
| DigiBnd | the Layout Rules (section 8.1 DigiBnd Layer) ask that DigiBnd enclose the complete layout of digital components of IHP's standard digital libraries; the kit's cells hold none (reports/stqa_kit.md), nor do ours, and whether the routed block needs it was not checked |

## Corners, views and entries not built
| item | reason |
|---|---|
| internal_power tables in Liberty | not characterised yet: the power of the cell with a running clock is not in the Liberty (its leakage_power is the stopped cell's, see below) |
| clock limits of the flip-flop | the flip-flop's CLK min_period and min_pulse_width in Liberty are those of its toggle-table row, the flip-flop wired as a divide-by-two with the kit's sg13g2_inv_1 from Q to D, not the flip-flop's own minimum period with another D path |
| CLK pulse width of stqa_tspc_div2_1 in STA | OpenSTA applies the divider's min_period but checks its min_pulse_width_high/low against 0 (the cell's only input is its clock; char/README.md): a clock of a duty other than 50 % is not checked for that cell |
| CLK slew of stqa_tspc_div2_1 | its Liberty tables and CLK max_transition stop at 0.3294 ns: at fast with a 0.6408 ns CLK slew the schematic glitched on the falling ramp (char/README.md); slower clock edges are outside its Liberty |
| full 7 x 7 tables of the kit's index | CLK->Q tables are 6 x 7: the kit's index up to 0.6408 ns and 0.108 pF plus 0.05 ns, 0.005 pF and 0.015 pF of this library's own (the kit's 1.263 and 2.5074 ns, 0.18 and 0.3 pF are left out: the block's limits are 0.5 ns and 0.1 pF, spec block.limits); setup/hold tables are 3 x 3 of the kit's index (spec characterisation.constraint_index_ns): at the block's setup/hold points their interpolation was within tolerances.independent_vs_table in one measurement (typ hold 2.4 ps under a direct bisection, 2.7 ps allowed), and no gate checks those points |
| setup/hold bisection at the 1 ps step | runs at a 5 ps maximum step (spec characterisation.constraint_max_step_ps); char/step_compare.py bisects 6 points (3 a corner) at 5 ps and at 1 ps, and reports/step_compare.md gives both: table values within 0.14 ps (one bisection step), reference CLK->Q within 0.11 ps |
| leakage of a dynamic cell | leakage_power is the settled power of the stopped cell (inputs held 3000 us, the last 500 us averaged, settle rule in spec characterisation.leakage_*), checked by char/indep/dff_leak.sp; four states lose Q before they settle (the Liberty header and char/README.md name them, with their times); at fast (1.32 V, -40 C) the settled CLK-low states draw about 11.7 uW (a floating node settles part-way between the rails), against 179 nW at typ: a design weakness of the stopped cell, no limit of the specification; the power with a running clock is not characterised |
| wire resistance in the extracted netlist | Magic extraction is capacitance (with coupling) only |
| extraction of a hierarchical cell | signoff/pex.py handles flat cells only and fails on others |
| antenna check of the cell and of the block | the kit DRC runs without its antenna deck here |
| density check of the cell and of the block | the kit DRC runs with `--no_density`: a lone cell or a small block without fill cannot meet the density rules, which belong to a full chip |
| LEF antenna ratio statements and the kit's CatenaDesignType property | views/lef/stqa.lef carries ANTENNAGATEAREA / ANTENNADIFFAREA but no ratio statements and not the kit-internal property |

## Figures not met or not reported yet
| item | reason |
|---|---|
| highest toggle rate of each cell | reports/toggle.md (`make toggle`, re-checked by `make toggle-check` in CI) gives stqa_tspc_dff_1 as a divide-by-two with the kit's inverter (worst 3491 MHz, ss -40 C), stqa_tspc_div2_1 (worst 2726 MHz, ss -40 C) and stqa_div2_1 (worst 1310 MHz, ss -40 C), on the extracted netlists at one load (0.005 pF), one slew (0.0186 ns), 50 % duty; other loads, slews and duty cycles are not searched. The TSPC divider's highest rate is below that of the flip-flop with the kit's inverter at every corner (tt 27 C: 4593 against 5623 MHz): a design weakness of the cell as drawn, not examined further |
| lowest toggle rate of each cell | reports/toggle.md gives every cell at tt/ss/ff x -40/27/125 C: stqa_tspc_dff_1 as a divide-by-two worst 5790 kHz (ff, 125 C), stqa_tspc_div2_1 worst 1470 kHz (ff, 125 C), stqa_div2_1 divides at the 100 Hz floor at every corner; in the lowest-rate searches a run that ngspice stops ('Timestep too small', at the precharged node once it has leaked to its switching point) counts as not dividing, which can only push the figure up (the table counts them, 0 to 5 a search), and ss -40 C (118 Hz and 135 Hz) lies just above the 100 Hz floor. Two runs of the whole table on netlists of the same content digest gave stqa_tspc_dff_1 at tt -40 C 0.845 and 0.805 kHz with 5 stopped runs each (the committed one is the second): the stopped runs make that figure depend on the run; the judged worst figures were equal. Besides, reports/lowfreq.md (`make lowfreq`, char/retention.py; re-checked in CI by char/indep/run_lowfreq.py at the figure x (1 +- 3 %)) searches each cell at typ and slow only (spec lowfreq.corners), at one load (0.001 pF), one slew (0.174 ns) and 50 % duty; not fast (-40 C), where leakage is least; clock-stopped holds are simulated for 100 us only, so states that hold longer are reported as held to the end of the run. CI does not re-run either search itself |
| power of the flip-flop against the kit's own cells | not tabulated yet: reports/figures.md compares the flip-flop's area, CLK->Q, setup and hold with the kit's flip-flops, and each divider's area, CLK->Q and energy per input cycle with the kit's divide-by-two from kit cells (`make char-report`, char/compare_kit.py), but not the flip-flop's power |
| hold time of stqa_tspc_dff_1 | positive (0.034 ns typ, 0.054 ns slow, 0.024 ns fast at the smallest slews) where the kit's flip-flops have negative hold; not a limit of the specification, listed as a design weakness |

## Demonstrator
| item | reason |
|---|---|
| PRBS clocked through our divider | not built yet: the block is clocked directly by its clock port; stqa_tspc_div2_1 exists now, the block does not use it |
| clock tree | the flow's CTS buffers are removed (block/prbs7/scripts/post_cts.tcl) so the eight flip-flops sit on the clock net directly |
| min/max RC pair per corner | the platform ships one extraction rule set (OpenRCX, rcx_patterns.rules); typ, slow and fast all read the same 6_final.spef (spec block.corner_rc) |
| multi-corner timing inside the flow | the flow's placement, resizing and repair time with the typ Liberty alone (the platform sets LIB_FILES = TYP_LIB_FILES and no CORNERS); slow and fast are judged by the sign-off STA only (block/prbs7/scripts/sta_block.py) |
| timing in the gate-level simulation | Icarus runs the routed netlist without SDF or specify delays: functional only |
| kit Liberty versions | the flow reads the platform's copies of the kit Liberty, STA reads the kit's own (newer revision) |

## Checks not run, or planted at the judging function only
| item | reason |
|---|---|
| CI wall time on a real 2-core machine | not measured on one, and not expected to be met: the suite's ngspice work (fresh characterisation of three cells, the independent benches, the toggle and lowest-frequency checks, the simulation checks) runs one job a core, and on eight cores shared with other runs `HOME=$(mktemp -d) bash .ci/run` in a fresh clone of commit fba03d4 took 50 min 42 s (1427 tests; `--durations=60` lists the slowest: the fresh characterisation about 305 s, `make report` for the committed-views check about 338 s, the divider benches against the committed Liberty about 146 s); on two cores it would take several times longer than 60 min. `.ci/run` prints its wall time against spec ci.wall_limit_min (60 min) and fails when over |
| simcheck: typ failing alone, and fast failing alone at the high edge | on the extracted netlist, slow fails alone at either edge (damaged output devices) and fast alone at the low edge (clock and D slew 1.28 ns); typ alone at the high edge was not found (channel lengths x4 to x25 on each device, slews up to 5.8 ns), and the slow-ramp stimulus that fails typ at the low edge (2.9 ns) fails fast too, so that case runs at typ and slow only; fast alone at the high edge was not searched. Each is planted at the judging function (tests/test_pex_sim.py) |
| block STA: setup failing alone at typ or fast, and hold failing alone at typ or slow | not reachable on this design with one SDC (slow is the setup-critical corner, fast the hold-critical one, then typ, then slow); planted at the judging function (tests/test_block.py) |
| block LVS on the schematic faults | the W/L nudges and port swaps of faults/list.yaml are run against every cell-level gate that reads the schematic, not against the block's LVS, which needs a routed block a damage |
