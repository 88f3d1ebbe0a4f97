* Independent bench: one setup or hold trial of stqa_tspc_dff_1 (hand-written deck).
* params.inc holds .lib, .temp and .param:
*   vdd, tck (CLK 0-100 % ramp), tdd (D 0-100 % ramp), cl (load on Q),
*   va  D level before the data pulse (V), vb  D level captured by the tested edge (V),
*   tc  50 % time of the tested CLK rise (s),
*   td1 50 % time of D's change va->vb (s), td2 50 % time of D's change back vb->va (s)
*   (setup trial: td1 = tc - offset, td2 far after the edge; hold trial: td1 far before,
*    td2 = tc + offset),
*   tend end of the run (s), tglitch start of the window in which Q must stay on vb's side.
* CLK: a short pulse at 0.2 ns captures va (Q = va), then the tested rise at tc.
.include 'params.inc'
.include 'dut.sp'
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PWL(0 0 0.2n 0 {0.2n+30p} {vdd} 0.6n {vdd} {0.6n+30p} 0 {tc-tck/2} 0 {tc+tck/2} {vdd})
VD D 0 PWL(0 {va} {td1-tdd/2} {va} {td1+tdd/2} {vb} {td2-tdd/2} {vb} {td2+tdd/2} {va})
XDUT Q CLK D VDD VSS stqa_tspc_dff_1
CL Q 0 {cl}
.tran 1p {tend+50p}
.meas tran q_before find v(q) at='tc-tck/2'
.meas tran dly_to_hi trig v(clk) val='vdd/2' rise=2 targ v(q) val='vdd/2' rise=1 td='tc-tck/2'
.meas tran dly_to_lo trig v(clk) val='vdd/2' rise=2 targ v(q) val='vdd/2' fall=1 td='tc-tck/2'
.meas tran q_min_after min v(q) from=tglitch to=tend
.meas tran q_max_after max v(q) from=tglitch to=tend
.meas tran q_end find v(q) at=tend
.end
