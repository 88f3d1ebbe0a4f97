# stqa rules on the kit's own sg13g2_stdcell

Written by `bin/stqa --kit-lib` (stqa/__main__.py) from the kit's sg13g2_stdcell GDS and LEF, read in place under $PDK_ROOT/ihp-sg13g2; rule values from stqa/rules.yaml.

- cells checked: 84 (CLASS: CORE 77, CORE ANTENNACELL 1, CORE SPACER 6)
- cells with no finding: 64; cells with findings: 20
- kit LEF SITE CoreSite: SIZE 0.48 BY 3.78; table SITE_WIDTH 0.48, ROW_HEIGHT 3.78: equal
- views rules (VIEWS_*) read: sg13g2_stdcell.lef, sg13g2_stdcell.cdl, sg13g2_stdcell_fast_1p32V_m40C.lib, sg13g2_stdcell_fast_1p65V_m40C.lib, sg13g2_stdcell_slow_1p08V_125C.lib, sg13g2_stdcell_slow_1p35V_125C.lib, sg13g2_stdcell_typ_1p20V_25C.lib, sg13g2_stdcell_typ_1p50V_25C.lib, sg13g2_stdcell.v
- tap policy of the kit's cells: taps: own (the rule table's kit_cell_entry; the kit has no entry in the specification)

| rule | value | kit cells pass | kit cells fail | failing cells: item, measured |
|---|---|---|---|---|
| BOUNDARY_LAYER | 189/4 layer/datatype | 84 | 0 | - |
| MFG_GRID | 0.005 um | 84 | 0 | - |
| CELL_ORIGIN | 0 um | 84 | 0 | - |
| ROW_HEIGHT | 3.78 um | 84 | 0 | - |
| SITE_WIDTH | 0.48 um | 84 | 0 | - |
| RAIL_NET | power net at top, ground net at bottom net | 84 | 0 | - |
| RAIL_SPAN | 0 um | 83 | 1 | sg13g2_nor3_2 [VSS right] 0.005 (rail ends at x=4.325) |
| RAIL_WIDTH | 0.44 um | 84 | 0 | - |
| RAIL_VDD_YMIN | 3.56 um | 84 | 0 | - |
| RAIL_VDD_YMAX | 4 um | 84 | 0 | - |
| RAIL_VSS_YMIN | -0.22 um | 84 | 0 | - |
| RAIL_VSS_YMAX | 0.22 um | 84 | 0 | - |
| LEF_CLASS | CORE keyword | 84 | 0 | - |
| LEF_SITE | CoreSite name | 84 | 0 | - |
| LEF_SYMMETRY | X Y keywords | 84 | 0 | - |
| LEF_ORIGIN | 0 um | 84 | 0 | - |
| LEF_FOREIGN | 0 um | 84 | 0 | - |
| LEF_SIZE | 0 um | 84 | 0 | - |
| LEF_PIN | 0 um2 | 83 | 1 | sg13g2_sdfbbp_1 [D] LEF PIN without a layout label |
| LEF_OBS | 0 um2 | 84 | 0 | - |
| LEF_ANTENNA | 0.00005 um2 | 84 | 0 | - |
| LEF_SUPPLY_PIN | INOUT POWER GROUND ABUTMENT keywords | 83 | 1 | sg13g2_sdfbbp_1 [power VDD] INPUT POWER ABUTMENT; sg13g2_sdfbbp_1 [ground VSS] INPUT GROUND ABUTMENT |
| TEMPLATE_NWELL_EXT_MIN | 0.24 um | 84 | 0 | - |
| TEMPLATE_NWELL_EXT_MAX | 0.3 um | 84 | 0 | - |
| TEMPLATE_NWELL_LOWER | 1.75 0.31 um | 84 | 0 | - |
| TEMPLATE_NWELL_LOWEST | 1.595 um | 84 | 0 | - |
| TEMPLATE_NWELL_TOP | 4.17 um | 84 | 0 | - |
| TEMPLATE_NWELL_SPAN | 2.215 um | 84 | 0 | - |
| TEMPLATE_PSD_PTAP_BAND | -0.18 0.18 um | 84 | 0 | - |
| TEMPLATE_PSD_PMOS_BAND | 1.76 3.6 um | 84 | 0 | - |
| TEMPLATE_PSD_EXT_MIN | 0.03 um | 84 | 0 | - |
| TEMPLATE_PSD_EXT_MAX | 0.3 um | 84 | 0 | - |
| TEMPLATE_PSD_INSIDE | 0.61 um | 84 | 0 | - |
| TEMPLATE_PSD_NMOS_HALF | 0.3 um | 84 | 0 | - |
| TEMPLATE_PSD_KEEPOUT | 0.18 0.3 um | 84 | 0 | - |
| TEMPLATE_EDGE_LAYERS | nwell psd layer keys | 83 | 1 | sg13g2_nor3_2 [right metal1] 0.005 past the right edge |
| ACCESS_POINTS | 1 0.19 0.01 0.05 access points; um (V1.a, V1.c, V1.c1) | 66 | 18 | sg13g2_a21o_1 [A2] 0; sg13g2_a21o_1 [X] 0; sg13g2_a21o_2 [A1] 0; sg13g2_a21o_2 [B1] 0; sg13g2_a221oi_1 [A2] 0; sg13g2_a221oi_1 [B1] 0; sg13g2_a221oi_1 [B2] 0; sg13g2_a221oi_1 [C1] 0; ... 31 more |
| LABELS_OFF_PIN | 0 um | 84 | 0 | - |
| LABELS_NAME | 0 labels | 84 | 0 | - |
| LABELS_LAYER | metal1_text layer (key of layers:) | 83 | 1 | sg13g2_sdfbbp_1 [D] text on 10/25 at (1.92, 1.725) |
| LABELS_PIN_UNLABELLED | 1 labels a pin shape | 84 | 0 | - |
| LABELS_TWO_NAMES | 1 distinct label names a pin shape | 84 | 0 | - |
| TAPS_POLICY | own tapless keywords | 84 | 0 | - |
| TAPS_NTAP | 1 ntaps joined to the VDD rail, at least | 84 | 0 | - |
| TAPS_PTAP | 1 ptaps joined to the VSS rail, at least | 84 | 0 | - |
| TAPS_NWELL_DIST | 20 um | 84 | 0 | - |
| TAPS_SUBSTRATE_DIST | 20 um | 84 | 0 | - |
| TAPS_TAPLESS | 0 Activ shapes under or tied to a rail | - | - | not applied: tap policy own |
| VIEWS_CELLS | equal cell lists | 84 | 0 | - |
| VIEWS_PINS | equal signal pin names | 84 | 0 | - |
| VIEWS_DIRECTION | equal pin directions | 84 | 0 | - |
| VIEWS_AREA | 0.00005 um2 | 82 | 2 | sg13g2_a22oi_1 [Liberty:sg13g2_stdcell_fast_1p32V_m40C.lib] Liberty 10.8486 - LEF SIZE 2.88 x 3.78 = -0.0378; sg13g2_a22oi_1 [Liberty:sg13g2_stdcell_fast_1p65V_m40C.lib] Liberty 10.8486 - LEF SIZE 2.88 x 3.78 = -0.0378; sg13g2_a22oi_1 [Liberty:sg13g2_stdcell_slow_1p08V_125C.lib] Liberty 10.8486 - LEF SIZE 2.88 x 3.78 = -0.0378; sg13g2_a22oi_1 [Liberty:sg13g2_stdcell_slow_1p35V_125C.lib] Liberty 10.8486 - LEF SIZE 2.88 x 3.78 = -0.0378; sg13g2_a22oi_1 [Liberty:sg13g2_stdcell_typ_1p20V_25C.lib] Liberty 10.8486 - LEF SIZE 2.88 x 3.78 = -0.0378; sg13g2_a22oi_1 [Liberty:sg13g2_stdcell_typ_1p50V_25C.lib] Liberty 10.8486 - LEF SIZE 2.88 x 3.78 = -0.0378; sg13g2_sdfrbpq_2 [Liberty:sg13g2_stdcell_fast_1p32V_m40C.lib] Liberty 72.576 - LEF SIZE 17.28 x 3.78 = +7.2576; sg13g2_sdfrbpq_2 [Liberty:sg13g2_stdcell_fast_1p65V_m40C.lib] Liberty 72.576 - LEF SIZE 17.28 x 3.78 = +7.2576; ... 4 more |
| VIEWS_PORT_ORDER | equal port order (CDL without supplies, Verilog) | 83 | 1 | sg13g2_slgcp_1 [CDL:sg13g2_stdcell.cdl Verilog:sg13g2_stdcell.v] CDL GCLK CLK GATE SCE; Verilog GCLK GATE CLK SCE |
| VIEWS_SUPPLY | INOUT B absent absent keywords | 83 | 1 | sg13g2_sdfbbp_1 [VDD LEF:sg13g2_stdcell.lef] INPUT in LEF:sg13g2_stdcell.lef; sg13g2_sdfbbp_1 [VSS LEF:sg13g2_stdcell.lef] INPUT in LEF:sg13g2_stdcell.lef |

Every rule was applied to every kit cell, the SPACER (fill) and ANTENNACELL classes included; none is skipped but the rules marked not applied (the other tap policy's). LEF_ANTENNA judges signal pins: it compared 282 labelled signal pins; 6 cells have none, so it has nothing to judge there (counted as pass): sg13g2_decap_4, sg13g2_decap_8, sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4, sg13g2_fill_8.

ACCESS_POINTS judges signal pins (the supply pins are not judged): 282 labelled signal pins; access points a pin: 0: 39 pin(s), 1: 179 pin(s), 2: 49 pin(s), 3: 9 pin(s), 4: 3 pin(s), 5: 1 pin(s), 6: 2 pin(s). Pins with fewer than 1: 39 (sg13g2_a21o_1 A2, sg13g2_a21o_1 X, sg13g2_a21o_2 A1, sg13g2_a21o_2 B1, sg13g2_a221oi_1 A2, sg13g2_a221oi_1 B1, sg13g2_a221oi_1 B2, sg13g2_a221oi_1 C1, sg13g2_a221oi_1 Y, sg13g2_and4_1 D, sg13g2_antennanp A, sg13g2_dlhrq_1 GATE, sg13g2_dlhrq_1 RESET_B, sg13g2_dllr_1 Q_N, sg13g2_dllr_1 RESET_B, sg13g2_dllrq_1 GATE_N, sg13g2_mux4_1 S1, sg13g2_nand4_1 A, sg13g2_nand4_1 B, sg13g2_nand4_1 C, sg13g2_nand4_1 D, sg13g2_nor2b_2 B_N, sg13g2_nor3_2 Y, sg13g2_or2_1 B, sg13g2_or4_1 A, sg13g2_or4_1 B, sg13g2_or4_1 C, sg13g2_or4_2 A, sg13g2_or4_2 B, sg13g2_or4_2 C, sg13g2_sdfbbp_1 CLK, sg13g2_sdfbbp_1 Q_N, sg13g2_sdfbbp_1 RESET_B, sg13g2_sdfbbp_1 SCD, sg13g2_sdfbbp_1 SCE, sg13g2_sdfbbp_1 SET_B, sg13g2_slgcp_1 CLK, sg13g2_slgcp_1 GATE, sg13g2_xor2_1 X).
