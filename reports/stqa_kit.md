# stqa rules on the kit's own sg13g2_stdcell

Written by `bin/stqa --kit-lib` (stqa/__main__.py) from the kit's sg13g2_stdcell GDS and LEF, read in place under $PDK_ROOT/ihp-sg13g2; rule values from stqa/rules.yaml.

- cells checked: 84 (CLASS: CORE 77, CORE ANTENNACELL 1, CORE SPACER 6)
- rules: 22, each applied to every cell; findings: 4
- cells with no finding: 82; cells with findings: 2
- kit LEF SITE CoreSite: SIZE 0.48 BY 3.78; table SITE_WIDTH 0.48, ROW_HEIGHT 3.78: equal

Every rule was applied to every kit cell, the SPACER (fill) and ANTENNACELL classes included; none is skipped. LEF_ANTENNA judges signal pins: it compared 282 labelled signal pins; 6 cells have none, so it has nothing to judge there (counted as pass): sg13g2_decap_4, sg13g2_decap_8, sg13g2_fill_1, sg13g2_fill_2, sg13g2_fill_4, sg13g2_fill_8.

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
| LEF_SUPPLY_PIN | INOUT POWER GROUND ABUTMENT keywords | 83 | 1 | 2 |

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
- **agrees** (SG13G2 Layout Rules, Rev. 0.4, section "7.2.2 Additional Rules for Subtrate and NWell Ties (LU.a, LU.b); 4.2 Special Layer Configuration (NWell tie, Substrate tie, PWell)": LU.a, P+Activ inside NWell within 20.0 um of an nSD-NWell tie): 80 of 84 cells hold P+Activ inside NWell; 80 of them hold an nSD-NWell tie of their own; the greatest distance from P+Activ inside NWell to the cell's own tie is at most 1.73 um (sg13g2_dlhq_1).
- **agrees** (SG13G2 Layout Rules, Rev. 0.4, section "7.2.2 Additional Rules for Subtrate and NWell Ties (LU.a, LU.b); 4.2 Special Layer Configuration (NWell tie, Substrate tie, PWell)": LU.b, N+Activ inside PWell within 20.0 um of a pSD-PWell tie): 84 of 84 cells hold N+Activ inside PWell; 84 of them hold a pSD-PWell tie of their own; the greatest distance from N+Activ inside PWell to the cell's own tie is at most 1.645 um (sg13g2_sdfrbpq_2).
- **differs** (SG13G2 Layout Rules, Rev. 0.4, section "8.1 DigiBnd Layer": DigiBnd must be used with IHP's standard digital libraries and enclose the complete layout of the digital components): 0 of 84 cells hold DigiBnd 16/0; a design that places them draws DigiBnd itself.
- **agrees** (SG13G2 Layout Rules, Rev. 0.4, sections "5.14 Cont (Cnt.c)", minimum 0.07 um, and "8.1.2 Cont (Cnt.c inside DigiBnd)", 0.05 um inside DigiBnd): 0 of 84 cells enclose a Cont on Activ by less than 0.07 um; the least Activ enclosure of Cont measured is 0.07 um (sg13g2_a21o_1); the cells do not rely on the DigiBnd value.
