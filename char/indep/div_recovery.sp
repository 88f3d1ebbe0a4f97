* Independent bench: one recovery or removal trial of RESET_B against the rising CLK edge of a
* divide-by-two with reset (kind div2_reset; hand-written deck). dut.sp holds the cell and the
* wrapper stqa_div_dut (Q CLK RB VDD VSS, pins connected by name).
* params.inc holds .lib, .temp and .param:
*   vdd  supply (V)       tck  CLK 0-100 % ramp (s)      trb  RESET_B 0-100 % ramp (s)
*   cl   load on Q (F)    tc   50 % time of the tested rising CLK edge (s)
*   th   CLK high time between its 50 % points (s)        tr   50 % time of RESET_B's rise (s)
*   tp   start of the CLK pulse in reset (s)   tpw  its high time (s)
*   tend end of the run (s)   tglitch start of the window judged for Q's level (s)
* Stimulus: RESET_B low from the start (Q = 0), released (rising) at tr. CLK: one pulse while
* RESET_B is low (so that the clock has set every node of both latches in reset, as a running
* clock does; a stack node of a clocked inverter is otherwise left where the operating point
* put it, which moved the removal boundary of stqa_div2_1 by about 6 ps at typ), then the tested
* pulse whose rise is at tc. Recovery trial: tr = tc - offset (released before the edge; the
* edge must toggle Q to 1). Removal trial: tr = tc + offset (released after the edge; the edge
* must leave Q at 0).
.include 'params.inc'
.include 'dut.sp'
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PWL(0 0 {tp} 0 {tp+tck} {vdd} {tp+tck+tpw} {vdd} {tp+2*tck+tpw} 0 {tc-tck/2} 0 {tc+tck/2} {vdd} {tc+th-tck/2} {vdd} {tc+th+tck/2} 0)
VRB RB 0 PWL(0 0 {tr-trb/2} 0 {tr+trb/2} {vdd})
XDUT Q CLK RB VDD VSS stqa_div_dut
CL Q 0 {cl}
.tran 1p {tend+50p}
.meas tran q_before find v(q) at='tc-tck/2'
.meas tran dly_to_hi trig v(clk) val='vdd/2' rise=2 targ v(q) val='vdd/2' rise=1 td='tc-tck/2'
.meas tran q_min_after min v(q) from=tglitch to=tend
.meas tran q_max_after max v(q) from='tc-tck/2' to=tend
.meas tran q_end find v(q) at=tend
.end
