# stqa rules on the kit's own sg13g2_stdcell

Written by `bin/stqa --kit-lib` (stqa/__main__.py) from the kit's sg13g2_stdcell GDS and LEF, read in place under $PDK_ROOT/ihp-sg13g2; rule values from stqa/rules.yaml.

- cells checked: 84 (CLASS: CORE 77, CORE ANTENNACELL 1, CORE SPACER 6)
- cells with no finding: 82; cells with findings: 2
- kit LEF SITE CoreSite: SIZE 0.48 BY 3.78; table SITE_WIDTH 0.48, ROW_HEIGHT 3.78: equal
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
| TAPS_POLICY | own tapless keywords | 84 | 0 | - |
| TAPS_NTAP | 1 ntaps joined to the VDD rail, at least | 84 | 0 | - |
| TAPS_PTAP | 1 ptaps joined to the VSS rail, at least | 84 | 0 | - |
| TAPS_NWELL_DIST | 20 um | 84 | 0 | - |
| TAPS_SUBSTRATE_DIST | 20 um | 84 | 0 | - |
| TAPS_TAPLESS | 0 Activ shapes under or tied to a rail | - | - | not applied: tap policy own |

Every rule was applied to every kit cell, the SPACER (fill) and ANTENNACELL classes included; none is skipped but the rules marked not applied (the other tap policy's). LEF_ANTENNA judges signal pins: it compared 282 labelled signal pins; 6 cells have none, so it has nothing to judge there (counted as pass): sg13g2_decap_4, sg13g2_decap_8, sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4, sg13g2_fill_8.
