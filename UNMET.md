# Unmet list

Every figure not met and every cell, rule family, corner, view and fault of the mission not
built yet, each with its reason. CI prints this file. No release while it holds a row.

## Cells not built
| item | reason |
|---|---|
| TSPC /2 divider cell | not built yet: the spine (one flip-flop through every gate) comes first |
| static /2 divider cell | not built yet |
| /2-3 divider cell | not built yet |
| drive variants (e.g. stqa_tspc_dff_2, _4) | not built yet |
| library of 8 to 12 cells | 1 cell built (stqa_tspc_dff_1) |

## stqa rule families not built
| item | reason |
|---|---|
| NWell and pSD edges at the cell boundary | not written yet; DRC of the abutment array covers abutment only for the cells placed there |
| pins on Metal1 routing tracks | not written yet |
| tap policy (own ties or tap-cell spacing) | not written yet |

## Corners and views not built
| item | reason |
|---|---|
| characterisation at -40 C (fast corner) | only typ (27 C) and slow (125 C) are characterised |
| power tables (internal_power) in Liberty | not characterised yet |
| full 7x7 tables of the kit's index | 3x3 subset of the kit's index (spec characterisation.*_index) |
| min/max RC pair per corner for the block | the flow platform ships one RC set (setRC.tcl); both corners use it |

## Figures not reported yet
| item | reason |
|---|---|
| highest and lowest toggle rate of each cell | not measured yet |
| area, delay and power against the kit's own cells | not tabulated yet |

## Demonstrator
| item | reason |
|---|---|
| PRBS clocked through our divider | no divider cell yet: the block is clocked directly |
