************************************************************************
* Library Name: stqa
* Cell Name:    stqa_tspc_div2_1
* View Name:    schematic (hand-written)
* Divide-by-two: the positive-edge true-single-phase-clock flip-flop of
* stqa_tspc_dff_1 (Yuan-Svensson) with its stage-3 node QB fed back as D,
* so Q toggles at every rising CLK edge. 11 transistors (the output
* inverter's two in two fingers each); the output inverter is driven by QB
* and is outside the feedback loop, so the load on Q does not load the loop.
*   stage 1: X  = not QB while CLK is low (MP1-MP2 series pull-up, MN1)
*   stage 2: Y  precharged high while CLK is low, evaluates not X at CLK
*            high (MP3, MN2-MN3 series pull-down)
*   stage 3: QB = not Y while CLK is high (MP4, MN4-MN5 series pull-down);
*            QB holds the toggled value through the next low phase
*   output:  Q  = not QB (MP5, MN6, ng=2)
* No reset: Q starts at an unknown phase at power-up (any start state
* divides after the first clock cycles); the behavioural model starts at 0.
* Pin order: outputs, inputs, supplies (as spec/spec.yaml declares pins).
************************************************************************
.SUBCKT stqa_tspc_div2_1 Q CLK VDD VSS
*.PININFO CLK:I Q:O VDD:B VSS:B
MP1 n1 QB VDD VDD sg13_lv_pmos m=1 w=410.00n l=130.00n ng=1
MP2 X CLK n1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN1 X QB VSS VSS sg13_lv_nmos m=1 w=330.00n l=130.00n ng=1
MP3 Y CLK VDD VDD sg13_lv_pmos m=1 w=480.00n l=130.00n ng=1
MN2 Y X n2 VSS sg13_lv_nmos m=1 w=830.00n l=130.00n ng=1
MN3 n2 CLK VSS VSS sg13_lv_nmos m=1 w=830.00n l=130.00n ng=1
MP4 QB Y VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN4 QB CLK n3 VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MN5 n3 Y VSS VSS sg13_lv_nmos m=1 w=900.00n l=130.00n ng=1
MP5 Q QB VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MN6 Q QB VSS VSS sg13_lv_nmos m=1 w=1.8u l=130.00n ng=2
.ENDS
