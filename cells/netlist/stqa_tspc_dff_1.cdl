************************************************************************
* Library Name: stqa
* Cell Name:    stqa_tspc_dff_1
* View Name:    schematic (hand-written)
* Positive-edge true-single-phase-clock D flip-flop (Yuan-Svensson),
* 11 transistors, output buffered by an inverter.
*   stage 1: X  = not D while CLK is low (MP1-MP2 series pull-up, MN1)
*   stage 2: Y  precharged high while CLK is low, evaluates not X at CLK high
*   stage 3: QB = not Y while CLK is high (MP4, MN4-MN5 series pull-down)
*   output:  Q  = not QB
* Pin order: the declared order of spec/spec.yaml (cells: stqa_tspc_dff_1: pins).
************************************************************************
.SUBCKT stqa_tspc_dff_1 Q CLK D VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
MP1 n1 D VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 X CLK n1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 X D VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 Y CLK VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN2 Y X n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n2 CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 QB Y VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN4 QB CLK n3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 n3 Y VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 Q QB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN6 Q QB VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
