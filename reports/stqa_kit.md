# stqa rules on the kit's own sg13g2_stdcell

Written by `bin/stqa --kit-lib` (stqa/__main__.py) from the kit's sg13g2_stdcell GDS and LEF, read in place under $PDK_ROOT/ihp-sg13g2; rule values from stqa/rules.yaml.

- cells checked: 84 (CLASS: CORE 77, CORE ANTENNACELL 1, CORE SPACER 6)
- cells with no finding: 79; cells with findings: 5
- kit LEF SITE CoreSite: SIZE 0.48 BY 3.78; table SITE_WIDTH 0.48, ROW_HEIGHT 3.78: equal
- views rules (VIEWS_*) read: sg13g2_stdcell.lef, sg13g2_stdcell.cdl, sg13g2_stdcell_fast_1p32V_m40C.lib, sg13g2_stdcell_fast_1p65V_m40C.lib, sg13g2_stdcell_slow_1p08V_125C.lib, sg13g2_stdcell_slow_1p35V_125C.lib, sg13g2_stdcell_typ_1p20V_25C.lib, sg13g2_stdcell_typ_1p50V_25C.lib, sg13g2_stdcell.v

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
| VIEWS_CELLS | equal cell lists | 84 | 0 | - |
| VIEWS_PINS | equal signal pin names | 84 | 0 | - |
| VIEWS_DIRECTION | equal pin directions | 84 | 0 | - |
| VIEWS_AREA | 0.00005 um2 | 82 | 2 | sg13g2_a22oi_1 [Liberty:sg13g2_stdcell_fast_1p32V_m40C.lib] Liberty 10.8486 - LEF SIZE 2.88 x 3.78 = -0.0378; sg13g2_a22oi_1 [Liberty:sg13g2_stdcell_fast_1p65V_m40C.lib] Liberty 10.8486 - LEF SIZE 2.88 x 3.78 = -0.0378; sg13g2_a22oi_1 [Liberty:sg13g2_stdcell_slow_1p08V_125C.lib] Liberty 10.8486 - LEF SIZE 2.88 x 3.78 = -0.0378; sg13g2_a22oi_1 [Liberty:sg13g2_stdcell_slow_1p35V_125C.lib] Liberty 10.8486 - LEF SIZE 2.88 x 3.78 = -0.0378; sg13g2_a22oi_1 [Liberty:sg13g2_stdcell_typ_1p20V_25C.lib] Liberty 10.8486 - LEF SIZE 2.88 x 3.78 = -0.0378; sg13g2_a22oi_1 [Liberty:sg13g2_stdcell_typ_1p50V_25C.lib] Liberty 10.8486 - LEF SIZE 2.88 x 3.78 = -0.0378; sg13g2_sdfrbpq_2 [Liberty:sg13g2_stdcell_fast_1p32V_m40C.lib] Liberty 72.576 - LEF SIZE 17.28 x 3.78 = +7.2576; sg13g2_sdfrbpq_2 [Liberty:sg13g2_stdcell_fast_1p65V_m40C.lib] Liberty 72.576 - LEF SIZE 17.28 x 3.78 = +7.2576; ... 4 more |
| VIEWS_PORT_ORDER | equal port order (CDL without supplies, Verilog) | 83 | 1 | sg13g2_slgcp_1 [CDL:sg13g2_stdcell.cdl Verilog:sg13g2_stdcell.v] CDL GCLK CLK GATE SCE; Verilog GCLK GATE CLK SCE |
| VIEWS_SUPPLY | INOUT B absent absent keywords | 83 | 1 | sg13g2_sdfbbp_1 [VDD LEF:sg13g2_stdcell.lef] INPUT in LEF:sg13g2_stdcell.lef; sg13g2_sdfbbp_1 [VSS LEF:sg13g2_stdcell.lef] INPUT in LEF:sg13g2_stdcell.lef |

Every rule was applied to every kit cell, the SPACER (fill) and ANTENNACELL classes included; none is skipped. LEF_ANTENNA judges signal pins: it compared 282 labelled signal pins; 6 cells have none, so it has nothing to judge there (counted as pass): sg13g2_decap_4, sg13g2_decap_8, sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4, sg13g2_fill_8.
