# stqa rules on the kit's own sg13g2_stdcell

Written by `bin/stqa --kit-lib` (stqa/__main__.py) from the kit's sg13g2_stdcell GDS, LEF, CDL, Liberty and Verilog, read in place under $PDK_ROOT/ihp-sg13g2; rule values from stqa/rules.yaml.

- cells checked: 84 (CLASS: CORE 77, CORE ANTENNACELL 1, CORE SPACER 6)
- rules: 54, each applied to every cell but those marked not applied; findings: 60
- cells with no finding: 64; cells with findings: 20
- kit LEF SITE CoreSite: SIZE 0.48 BY 3.78; table SITE_WIDTH 0.48, ROW_HEIGHT 3.78: equal
- views rules (VIEWS_*) read: sg13g2_stdcell.lef, sg13g2_stdcell.cdl, sg13g2_stdcell_fast_1p32V_m40C.lib, sg13g2_stdcell_fast_1p65V_m40C.lib, sg13g2_stdcell_slow_1p08V_125C.lib, sg13g2_stdcell_slow_1p35V_125C.lib, sg13g2_stdcell_typ_1p20V_25C.lib, sg13g2_stdcell_typ_1p50V_25C.lib, sg13g2_stdcell.v
- tap policy of the kit's cells: taps: own (the rule table's kit_cell_entry; the kit has no entry in the specification)

Every rule was applied to every kit cell, the SPACER (fill) and ANTENNACELL classes included; none is skipped but the rules marked not applied (the other tap policy's). LEF_ANTENNA judges signal pins: it compared 282 labelled signal pins; 6 cells have none, so it has nothing to judge there (counted as pass): sg13g2_decap_4, sg13g2_decap_8, sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4, sg13g2_fill_8.

## Summary: one row a rule

| rule | value | kit cells pass | kit cells fail | findings |
|---|---|---|---|---|
| BOUNDARY_LAYER | 189/4 layer/datatype | 84 | 0 | 0 |
| MFG_GRID | 0.005 um | 84 | 0 | 0 |
| CELL_ORIGIN | 0 um | 84 | 0 | 0 |
| ROW_HEIGHT | 3.78 um | 84 | 0 | 0 |
| SITE_WIDTH | 0.48 um | 84 | 0 | 0 |
| RAIL_NET | power net at top, ground net at bottom net | 84 | 0 | 0 |
| RAIL_SPAN | 0 um | 83 | 1 | 1 |
| RAIL_WIDTH | 0.44 um | 84 | 0 | 0 |
| RAIL_VDD_YMIN | 3.56 um | 84 | 0 | 0 |
| RAIL_VDD_YMAX | 4 um | 84 | 0 | 0 |
| RAIL_VSS_YMIN | -0.22 um | 84 | 0 | 0 |
| RAIL_VSS_YMAX | 0.22 um | 84 | 0 | 0 |
| LEF_CLASS | CORE keyword | 84 | 0 | 0 |
| LEF_SITE | CoreSite name | 84 | 0 | 0 |
| LEF_SYMMETRY | X Y keywords | 84 | 0 | 0 |
| LEF_ORIGIN | 0 um | 84 | 0 | 0 |
| LEF_FOREIGN | 0 um | 84 | 0 | 0 |
| LEF_SIZE | 0 um | 84 | 0 | 0 |
| LEF_PIN | 0 um2 | 83 | 1 | 1 |
| LEF_OBS | 0 um2 | 84 | 0 | 0 |
| LEF_ANTENNA | 0.00005 um2 | 84 | 0 | 0 |
| LEF_SUPPLY_PIN | direction INOUT, power_use POWER, ground_use GROUND, shape ABUTMENT keywords | 83 | 1 | 2 |
| TEMPLATE_NWELL_EXT_MIN | 0.24 um | 84 | 0 | 0 |
| TEMPLATE_NWELL_EXT_MAX | 0.3 um | 84 | 0 | 0 |
| TEMPLATE_NWELL_LOWER | y 1.75, depth 0.31 um | 84 | 0 | 0 |
| TEMPLATE_NWELL_LOWEST | 1.595 um | 84 | 0 | 0 |
| TEMPLATE_NWELL_TOP | 4.17 um | 84 | 0 | 0 |
| TEMPLATE_NWELL_SPAN | 2.215 um | 84 | 0 | 0 |
| TEMPLATE_PSD_PTAP_BAND | ymin -0.18, ymax 0.18 um | 84 | 0 | 0 |
| TEMPLATE_PSD_PMOS_BAND | ymin 1.76, ymax 3.6 um | 84 | 0 | 0 |
| TEMPLATE_PSD_EXT_MIN | 0.03 um | 84 | 0 | 0 |
| TEMPLATE_PSD_EXT_MAX | 0.3 um | 84 | 0 | 0 |
| TEMPLATE_PSD_INSIDE | 0.61 um | 84 | 0 | 0 |
| TEMPLATE_PSD_NMOS_HALF | 0.3 um | 84 | 0 | 0 |
| TEMPLATE_PSD_KEEPOUT | nactiv 0.18, nfet_gate 0.3 um | 84 | 0 | 0 |
| TEMPLATE_EDGE_LAYERS | nwell psd layer keys | 83 | 1 | 1 |
| ACCESS_POINTS | min_points 1, via1_width 0.19, via1_enclosure 0.01, via1_endcap 0.05 access points; um (V1.a, V1.c, V1.c1) | 66 | 18 | 39 |
| LABELS_OFF_PIN | 0 um | 84 | 0 | 0 |
| LABELS_NAME | 0 labels | 84 | 0 | 0 |
| LABELS_LAYER | metal1_text layer (key of layers:) | 83 | 1 | 1 |
| LABELS_PIN_UNLABELLED | 1 labels a pin shape | 84 | 0 | 0 |
| LABELS_TWO_NAMES | 1 distinct label names a pin shape | 84 | 0 | 0 |
| TAPS_POLICY | own tapless keywords | 84 | 0 | 0 |
| TAPS_NTAP | 1 ntaps joined to the VDD rail, at least | 84 | 0 | 0 |
| TAPS_PTAP | 1 ptaps joined to the VSS rail, at least | 84 | 0 | 0 |
| TAPS_NWELL_DIST | 20 um | 84 | 0 | 0 |
| TAPS_SUBSTRATE_DIST | 20 um | 84 | 0 | 0 |
| TAPS_TAPLESS | 0 Activ shapes under or tied to a rail | - | - | not applied: tap policy own |
| VIEWS_CELLS | equal cell lists | 84 | 0 | 0 |
| VIEWS_PINS | equal signal pin names | 84 | 0 | 0 |
| VIEWS_DIRECTION | equal pin directions | 84 | 0 | 0 |
| VIEWS_AREA | 0.00005 um2 | 82 | 2 | 12 |
| VIEWS_PORT_ORDER | equal port order (CDL without supplies, Verilog) | 83 | 1 | 1 |
| VIEWS_SUPPLY | LEF INOUT, CDL B, Liberty absent, Verilog absent keywords | 83 | 1 | 2 |

## Every finding, by rule

### RAIL_SPAN (1 finding(s) in 1 cell(s))

| cell | item | measured | limit |
|---|---|---|---|
| sg13g2_nor3_2 | VSS right | 0.005 (rail ends at x=4.325) | 0.0 |

### LEF_PIN (1 finding(s) in 1 cell(s))

| cell | item | measured | limit |
|---|---|---|---|
| sg13g2_sdfbbp_1 | D | LEF PIN without a layout label | a layout label per PIN |

### LEF_SUPPLY_PIN (2 finding(s) in 1 cell(s))

| cell | item | measured | limit |
|---|---|---|---|
| sg13g2_sdfbbp_1 | power VDD | INPUT POWER ABUTMENT | INOUT POWER ABUTMENT |
| sg13g2_sdfbbp_1 | ground VSS | INPUT GROUND ABUTMENT | INOUT GROUND ABUTMENT |

### TEMPLATE_EDGE_LAYERS (1 finding(s) in 1 cell(s))

| cell | item | measured | limit |
|---|---|---|---|
| sg13g2_nor3_2 | right metal1 | 0.005 past the right edge | only nwell psd cross a side edge |

### ACCESS_POINTS (39 finding(s) in 18 cell(s))

| cell | item | measured | limit |
|---|---|---|---|
| sg13g2_a21o_1 | A2 | 0 | at least 1 |
| sg13g2_a21o_1 | X | 0 | at least 1 |
| sg13g2_a21o_2 | A1 | 0 | at least 1 |
| sg13g2_a21o_2 | B1 | 0 | at least 1 |
| sg13g2_a221oi_1 | A2 | 0 | at least 1 |
| sg13g2_a221oi_1 | B1 | 0 | at least 1 |
| sg13g2_a221oi_1 | B2 | 0 | at least 1 |
| sg13g2_a221oi_1 | C1 | 0 | at least 1 |
| sg13g2_a221oi_1 | Y | 0 | at least 1 |
| sg13g2_and4_1 | D | 0 | at least 1 |
| sg13g2_antennanp | A | 0 | at least 1 |
| sg13g2_dlhrq_1 | GATE | 0 | at least 1 |
| sg13g2_dlhrq_1 | RESET_B | 0 | at least 1 |
| sg13g2_dllr_1 | Q_N | 0 | at least 1 |
| sg13g2_dllr_1 | RESET_B | 0 | at least 1 |
| sg13g2_dllrq_1 | GATE_N | 0 | at least 1 |
| sg13g2_mux4_1 | S1 | 0 | at least 1 |
| sg13g2_nand4_1 | A | 0 | at least 1 |
| sg13g2_nand4_1 | B | 0 | at least 1 |
| sg13g2_nand4_1 | C | 0 | at least 1 |
| sg13g2_nand4_1 | D | 0 | at least 1 |
| sg13g2_nor2b_2 | B_N | 0 | at least 1 |
| sg13g2_nor3_2 | Y | 0 | at least 1 |
| sg13g2_or2_1 | B | 0 | at least 1 |
| sg13g2_or4_1 | A | 0 | at least 1 |
| sg13g2_or4_1 | B | 0 | at least 1 |
| sg13g2_or4_1 | C | 0 | at least 1 |
| sg13g2_or4_2 | A | 0 | at least 1 |
| sg13g2_or4_2 | B | 0 | at least 1 |
| sg13g2_or4_2 | C | 0 | at least 1 |
| sg13g2_sdfbbp_1 | CLK | 0 | at least 1 |
| sg13g2_sdfbbp_1 | Q_N | 0 | at least 1 |
| sg13g2_sdfbbp_1 | RESET_B | 0 | at least 1 |
| sg13g2_sdfbbp_1 | SCD | 0 | at least 1 |
| sg13g2_sdfbbp_1 | SCE | 0 | at least 1 |
| sg13g2_sdfbbp_1 | SET_B | 0 | at least 1 |
| sg13g2_slgcp_1 | CLK | 0 | at least 1 |
| sg13g2_slgcp_1 | GATE | 0 | at least 1 |
| sg13g2_xor2_1 | X | 0 | at least 1 |

### LABELS_LAYER (1 finding(s) in 1 cell(s))

| cell | item | measured | limit |
|---|---|---|---|
| sg13g2_sdfbbp_1 | D | text on 10/25 at (1.92, 1.725) | 8/25 |

### VIEWS_AREA (12 finding(s) in 2 cell(s))

| cell | item | measured | limit |
|---|---|---|---|
| sg13g2_a22oi_1 | Liberty:sg13g2_stdcell_fast_1p32V_m40C.lib | Liberty 10.8486 - LEF SIZE 2.88 x 3.78 = -0.0378 | +-0.00005 |
| sg13g2_a22oi_1 | Liberty:sg13g2_stdcell_fast_1p65V_m40C.lib | Liberty 10.8486 - LEF SIZE 2.88 x 3.78 = -0.0378 | +-0.00005 |
| sg13g2_a22oi_1 | Liberty:sg13g2_stdcell_slow_1p08V_125C.lib | Liberty 10.8486 - LEF SIZE 2.88 x 3.78 = -0.0378 | +-0.00005 |
| sg13g2_a22oi_1 | Liberty:sg13g2_stdcell_slow_1p35V_125C.lib | Liberty 10.8486 - LEF SIZE 2.88 x 3.78 = -0.0378 | +-0.00005 |
| sg13g2_a22oi_1 | Liberty:sg13g2_stdcell_typ_1p20V_25C.lib | Liberty 10.8486 - LEF SIZE 2.88 x 3.78 = -0.0378 | +-0.00005 |
| sg13g2_a22oi_1 | Liberty:sg13g2_stdcell_typ_1p50V_25C.lib | Liberty 10.8486 - LEF SIZE 2.88 x 3.78 = -0.0378 | +-0.00005 |
| sg13g2_sdfrbpq_2 | Liberty:sg13g2_stdcell_fast_1p32V_m40C.lib | Liberty 72.576 - LEF SIZE 17.28 x 3.78 = +7.2576 | +-0.00005 |
| sg13g2_sdfrbpq_2 | Liberty:sg13g2_stdcell_fast_1p65V_m40C.lib | Liberty 72.576 - LEF SIZE 17.28 x 3.78 = +7.2576 | +-0.00005 |
| sg13g2_sdfrbpq_2 | Liberty:sg13g2_stdcell_slow_1p08V_125C.lib | Liberty 72.576 - LEF SIZE 17.28 x 3.78 = +7.2576 | +-0.00005 |
| sg13g2_sdfrbpq_2 | Liberty:sg13g2_stdcell_slow_1p35V_125C.lib | Liberty 72.576 - LEF SIZE 17.28 x 3.78 = +7.2576 | +-0.00005 |
| sg13g2_sdfrbpq_2 | Liberty:sg13g2_stdcell_typ_1p20V_25C.lib | Liberty 72.576 - LEF SIZE 17.28 x 3.78 = +7.2576 | +-0.00005 |
| sg13g2_sdfrbpq_2 | Liberty:sg13g2_stdcell_typ_1p50V_25C.lib | Liberty 72.576 - LEF SIZE 17.28 x 3.78 = +7.2576 | +-0.00005 |

### VIEWS_PORT_ORDER (1 finding(s) in 1 cell(s))

| cell | item | measured | limit |
|---|---|---|---|
| sg13g2_slgcp_1 | CDL:sg13g2_stdcell.cdl Verilog:sg13g2_stdcell.v | CDL GCLK CLK GATE SCE; Verilog GCLK GATE CLK SCE | the same order |

### VIEWS_SUPPLY (2 finding(s) in 1 cell(s))

| cell | item | measured | limit |
|---|---|---|---|
| sg13g2_sdfbbp_1 | VDD LEF:sg13g2_stdcell.lef | INPUT in LEF:sg13g2_stdcell.lef | a port, INOUT |
| sg13g2_sdfbbp_1 | VSS LEF:sg13g2_stdcell.lef | INPUT in LEF:sg13g2_stdcell.lef | a port, INOUT |

## Access points a signal pin (ACCESS_POINTS)

ACCESS_POINTS judges signal pins (the supply pins are not judged): 282 labelled signal pins; access points a pin: 0: 39 pin(s), 1: 179 pin(s), 2: 49 pin(s), 3: 9 pin(s), 4: 3 pin(s), 5: 1 pin(s), 6: 2 pin(s). Pins with fewer than 1: 39 (sg13g2_a21o_1 A2, sg13g2_a21o_1 X, sg13g2_a21o_2 A1, sg13g2_a21o_2 B1, sg13g2_a221oi_1 A2, sg13g2_a221oi_1 B1, sg13g2_a221oi_1 B2, sg13g2_a221oi_1 C1, sg13g2_a221oi_1 Y, sg13g2_and4_1 D, sg13g2_antennanp A, sg13g2_dlhrq_1 GATE, sg13g2_dlhrq_1 RESET_B, sg13g2_dllr_1 Q_N, sg13g2_dllr_1 RESET_B, sg13g2_dllrq_1 GATE_N, sg13g2_mux4_1 S1, sg13g2_nand4_1 A, sg13g2_nand4_1 B, sg13g2_nand4_1 C, sg13g2_nand4_1 D, sg13g2_nor2b_2 B_N, sg13g2_nor3_2 Y, sg13g2_or2_1 B, sg13g2_or4_1 A, sg13g2_or4_1 B, sg13g2_or4_1 C, sg13g2_or4_2 A, sg13g2_or4_2 B, sg13g2_or4_2 C, sg13g2_sdfbbp_1 CLK, sg13g2_sdfbbp_1 Q_N, sg13g2_sdfbbp_1 RESET_B, sg13g2_sdfbbp_1 SCD, sg13g2_sdfbbp_1 SCE, sg13g2_sdfbbp_1 SET_B, sg13g2_slgcp_1 CLK, sg13g2_slgcp_1 GATE, sg13g2_xor2_1 X).

| cell | access points a pin |
|---|---|
| sg13g2_a21o_1 | A1 1, A2 0, B1 1, X 0 |
| sg13g2_a21o_2 | A1 0, A2 1, B1 0, X 2 |
| sg13g2_a21oi_1 | A1 1, A2 1, B1 1, Y 2 |
| sg13g2_a21oi_2 | A1 1, A2 1, B1 1, Y 3 |
| sg13g2_a221oi_1 | A1 1, A2 0, B1 0, B2 0, C1 0, Y 0 |
| sg13g2_a22oi_1 | A1 1, A2 1, B1 1, B2 1, Y 1 |
| sg13g2_and2_1 | A 1, B 1, X 2 |
| sg13g2_and2_2 | A 1, B 1, X 2 |
| sg13g2_and3_1 | A 1, B 1, C 1, X 1 |
| sg13g2_and3_2 | A 1, B 1, C 1, X 2 |
| sg13g2_and4_1 | A 1, B 1, C 1, D 0, X 2 |
| sg13g2_and4_2 | A 1, B 1, C 1, D 1, X 2 |
| sg13g2_antennanp | A 0 |
| sg13g2_buf_1 | A 1, X 1 |
| sg13g2_buf_16 | A 2, X 3 |
| sg13g2_buf_2 | A 1, X 1 |
| sg13g2_buf_4 | A 1, X 1 |
| sg13g2_buf_8 | A 1, X 1 |
| sg13g2_dfrbp_1 | CLK 1, D 2, Q 2, Q_N 1, RESET_B 1 |
| sg13g2_dfrbp_2 | CLK 1, D 1, Q 1, Q_N 1, RESET_B 1 |
| sg13g2_dfrbpq_1 | CLK 1, D 2, Q 2, RESET_B 1 |
| sg13g2_dfrbpq_2 | CLK 1, D 1, Q 1, RESET_B 1 |
| sg13g2_dlhq_1 | D 1, GATE 1, Q 2 |
| sg13g2_dlhr_1 | D 1, GATE 1, Q 2, Q_N 3, RESET_B 1 |
| sg13g2_dlhrq_1 | D 1, GATE 0, Q 2, RESET_B 0 |
| sg13g2_dllr_1 | D 1, GATE_N 1, Q 1, Q_N 0, RESET_B 0 |
| sg13g2_dllrq_1 | D 1, GATE_N 0, Q 2, RESET_B 1 |
| sg13g2_dlygate4sd1_1 | A 1, X 1 |
| sg13g2_dlygate4sd2_1 | A 1, X 1 |
| sg13g2_dlygate4sd3_1 | A 1, X 2 |
| sg13g2_ebufn_2 | A 1, TE_B 1, Z 1 |
| sg13g2_ebufn_4 | A 1, TE_B 1, Z 3 |
| sg13g2_ebufn_8 | A 1, TE_B 1, Z 2 |
| sg13g2_einvn_2 | A 1, TE_B 2, Z 4 |
| sg13g2_einvn_4 | A 2, TE_B 1, Z 2 |
| sg13g2_einvn_8 | A 5, TE_B 1, Z 1 |
| sg13g2_inv_1 | A 1, Y 6 |
| sg13g2_inv_16 | A 2, Y 4 |
| sg13g2_inv_2 | A 1, Y 1 |
| sg13g2_inv_4 | A 2, Y 3 |
| sg13g2_inv_8 | A 3, Y 3 |
| sg13g2_lgcp_1 | CLK 1, GATE 1, GCLK 3 |
| sg13g2_mux2_1 | A0 1, A1 2, S 1, X 2 |
| sg13g2_mux2_2 | A0 1, A1 1, S 1, X 2 |
| sg13g2_mux4_1 | A0 1, A1 2, A2 2, A3 1, S0 1, S1 0, X 1 |
| sg13g2_nand2_1 | A 1, B 1, Y 4 |
| sg13g2_nand2_2 | A 1, B 1, Y 2 |
| sg13g2_nand2b_1 | A_N 1, B 1, Y 1 |
| sg13g2_nand2b_2 | A_N 1, B 1, Y 2 |
| sg13g2_nand3_1 | A 1, B 1, C 1, Y 2 |
| sg13g2_nand3b_1 | A_N 1, B 1, C 1, Y 2 |
| sg13g2_nand4_1 | A 0, B 0, C 0, D 0, Y 2 |
| sg13g2_nor2_1 | A 1, B 1, Y 2 |
| sg13g2_nor2_2 | A 1, B 1, Y 1 |
| sg13g2_nor2b_1 | A 1, B_N 1, Y 2 |
| sg13g2_nor2b_2 | A 1, B_N 0, Y 1 |
| sg13g2_nor3_1 | A 1, B 1, C 1, Y 2 |
| sg13g2_nor3_2 | A 1, B 1, C 1, Y 0 |
| sg13g2_nor4_1 | A 1, B 1, C 1, D 1, Y 2 |
| sg13g2_nor4_2 | A 1, B 1, C 1, D 1, Y 1 |
| sg13g2_o21ai_1 | A1 1, A2 1, B1 1, Y 1 |
| sg13g2_or2_1 | A 1, B 0, X 2 |
| sg13g2_or2_2 | A 1, B 1, X 2 |
| sg13g2_or3_1 | A 1, B 1, C 1, X 2 |
| sg13g2_or3_2 | A 1, B 1, C 1, X 1 |
| sg13g2_or4_1 | A 0, B 0, C 0, D 1, X 2 |
| sg13g2_or4_2 | A 0, B 0, C 0, D 1, X 2 |
| sg13g2_sdfbbp_1 | CLK 0, Q 6, Q_N 0, RESET_B 0, SCD 0, SCE 0, SET_B 0 |
| sg13g2_sdfrbp_1 | CLK 1, D 1, Q 1, Q_N 1, RESET_B 1, SCD 2, SCE 1 |
| sg13g2_sdfrbp_2 | CLK 1, D 1, Q 1, Q_N 1, RESET_B 1, SCD 2, SCE 1 |
| sg13g2_sdfrbpq_1 | CLK 1, D 1, Q 1, RESET_B 1, SCD 2, SCE 1 |
| sg13g2_sdfrbpq_2 | CLK 1, D 1, Q 1, RESET_B 1, SCD 2, SCE 1 |
| sg13g2_sighold | SH 3 |
| sg13g2_slgcp_1 | CLK 0, GATE 0, GCLK 2, SCE 1 |
| sg13g2_tiehi | L_HI 1 |
| sg13g2_tielo | L_LO 1 |
| sg13g2_xnor2_1 | A 1, B 1, Y 2 |
| sg13g2_xor2_1 | A 1, B 2, X 0 |

## Where the kit's cells differ from the kit's own documents

Each statement below is computed by `bin/stqa --kit-lib` (stqa/kitdocs.py) from the kit's GDS (84 cells) against "SG13G2 Layout Rules, Rev. 0.4" (stqa/kit_docs.yaml; its layer table transcribed in stqa/layout_rules_layers.txt). "differs" marks where the cells and the document part.

- **differs** (SG13G2 Layout Rules, Rev. 0.4, section "2 Layer Table": only the layers described in the table are allowed to be used in layout designs): the cells use 15 layer/datatype pairs; 189/4 (84 cells) not in the table.

  | layer/datatype | Layout Rules name, purpose | kit cells using it |
  |---|---|---|
  | 1/0 | Activ drawing | 84 |
  | 5/0 | GatPoly drawing | 83 |
  | 6/0 | Cont drawing | 84 |
  | 8/0 | Metal1 drawing | 84 |
  | 8/2 | Metal1 pin | 84 |
  | 8/25 | Metal1 text | 84 |
  | 10/0 | Metal2 drawing | 1 |
  | 10/2 | Metal2 pin | 1 |
  | 10/25 | Metal2 text | 1 |
  | 14/0 | pSD drawing | 84 |
  | 19/0 | Via1 drawing | 1 |
  | 31/0 | NWell drawing | 84 |
  | 63/0 | TEXT drawing | 1 |
  | 99/31 | Recog diode | 1 |
  | 189/4 | not in the table | 84 |

- **differs** (SG13G2 Layout Rules, Rev. 0.4, section "2 Layer Table (prBoundary drawing)": prBoundary drawing defines the boundary of layout cells, prBoundary drawing 189/0): 0 of 84 cells hold a shape on 189/0; 84 of 84 hold their boundary box on 189/4 (the rule table's boundary layer, not in the layer table).
- **agrees** (SG13G2 Layout Rules, Rev. 0.4, section "2 Layer Table (nSD drawing); 4.2 Special Layer Configuration (nSD); 6.4 Rhigh (note 1)": nSD := NOT (pSD OR nSD:block) OR nSD:drawing; nSD:drawing is only permitted within Rhigh resistors, apart from that nSD is generated): 0 of 84 cells draw nSD drawing 7/0, 0 draw nSD block 7/21; the generated nSD gives N+Activ in 84 of 84 cells.
- **differs** (SG13G2 Layout Rules, Rev. 0.4, section "7.4 Pin Layer Rules": designers should use only the drawing purpose, the one exception being the pin purpose for symbolic pins; pin areas must be fully covered by drawing (Pin.e Metal1, Pin.f Metal2-5)): the cells use purposes other than drawing and pin: 8/25 Metal1 text in 84 cells, 10/25 Metal2 text in 1 cell, 99/31 Recog diode in 1 cell, 189/4 (not in the table) in 84 cells. Metal1 pin 8/2 in 84 cells, outside Metal1 drawing in 0; Metal2 pin 10/2 in 1 cell, outside Metal2 drawing in 0.
- **agrees** (SG13G2 Layout Rules, Rev. 0.4, section "7.2.2 Additional Rules for Subtrate and NWell Ties (LU.a, LU.b); 4.2 Special Layer Configuration (NWell tie, Substrate tie, PWell)": LU.a, P+Activ inside NWell within 20.0 um of an nSD-NWell tie): 80 of 84 cells hold P+Activ inside NWell; 80 of them hold an nSD-NWell tie of their own; the greatest distance from P+Activ inside NWell to the cell's own tie is 1.725 um (sg13g2_dlhq_1; Euclidean, as rule TAPS_NWELL_DIST measures it).
- **agrees** (SG13G2 Layout Rules, Rev. 0.4, section "7.2.2 Additional Rules for Subtrate and NWell Ties (LU.a, LU.b); 4.2 Special Layer Configuration (NWell tie, Substrate tie, PWell)": LU.b, N+Activ inside PWell within 20.0 um of a pSD-PWell tie): 84 of 84 cells hold N+Activ inside PWell; 84 of them hold a pSD-PWell tie of their own; the greatest distance from N+Activ inside PWell to the cell's own tie is 1.64 um (sg13g2_dfrbp_2, sg13g2_dfrbpq_2, sg13g2_sdfrbp_1, sg13g2_sdfrbp_2, sg13g2_sdfrbpq_1, sg13g2_sdfrbpq_2; Euclidean, as rule TAPS_SUBSTRATE_DIST measures it).
- **differs** (SG13G2 Layout Rules, Rev. 0.4, section "8.1 DigiBnd Layer": DigiBnd must be used with IHP's standard digital libraries and enclose the complete layout of the digital components): 0 of 84 cells hold DigiBnd 16/0; a design that places them draws DigiBnd itself.
- **agrees** (SG13G2 Layout Rules, Rev. 0.4, sections "5.14 Cont (Cnt.c)", minimum 0.07 um, and "8.1.2 Cont (Cnt.c inside DigiBnd)", 0.05 um inside DigiBnd): 0 of 84 cells enclose a Cont on Activ by less than 0.07 um; the least Activ enclosure of Cont measured is 0.07 um (sg13g2_a21o_1); the cells do not rely on the DigiBnd value.
