************************************************************************
* Library Name: stqa
* Cell Name:    stqa_div2_1
* View Name:    schematic (hand-written)
* Static divide-by-two: a positive-edge master-slave flip-flop (transmission-gate
* latches, local two-inverter clock) whose slave drives the master's input with its
* inverted state; active-low asynchronous reset (Q = 0). 26 transistors.
* Static in both clock phases: every storage node is driven by a gate or held by a
* feedback loop whatever the clock level, so the cell has no lowest frequency.
*   clock:   CKB = not CLK (MN1/MP1), CKP = not CKB (MN2/MP2)
*   master (transparent while CLK is low, holds while CLK is high):
*            A = F through TG1 (MN3 gate CKB, MP3 gate CKP)
*            B = not (A and RESET_B) (NAND MP4, MP5, MN4-MN5)
*            A held = not B while CLK is high (clocked inverter MP6-MP7, MN6-MN7)
*   slave (transparent while CLK is high, holds while CLK is low):
*            C = B through TG2 (MN8 gate CKP, MP8 gate CKB)
*            E = not C (MN9/MP9)
*            F = not (E and RESET_B) (NAND MP10, MP11, MN10-MN11)
*            C held = F through TG3 while CLK is low (MN12 gate CKB, MP12 gate CKP)
*            F (the slave's inverted state) is also the master's input: Q toggles at
*            every rising CLK edge.
*   output:  Q = not C (MN13/MP13, the size of the kit's sg13g2_inv_1)
*   reset:   RESET_B low forces B = 1 and F = 1, so C = 1 and Q = 0 in either clock
*            phase, with every node consistent with its latch's state (its release
*            moves no node of a holding latch).
* Pin order: outputs, inputs, supplies (as the kit's CDL orders its cells' pins).
************************************************************************
.SUBCKT stqa_div2_1 Q CLK RESET_B VDD VSS
*.PININFO CLK:I RESET_B:I Q:O VDD:B VSS:B
MN1 CKB CLK VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP1 CKB CLK VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN2 CKP CKB VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2 CKP CKB VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN3 A CKB F VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP3 A CKP F VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP4 B A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MP5 B RESET_B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN4 B A n1 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN5 n1 RESET_B VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP6 n2 B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP7 A CKB n2 VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN6 A CKP n3 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN7 n3 B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN8 C CKP B VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP8 C CKB B VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN9 E C VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP9 E C VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP10 F E VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP11 F RESET_B VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN10 F E n4 VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN11 n4 RESET_B VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN12 C CKB F VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP12 C CKP F VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN13 Q C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP13 Q C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
