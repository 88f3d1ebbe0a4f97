* Independent bench: the asynchronous clear RESET_B->Q of a divide-by-two with reset (kind
* div2_reset; hand-written deck). dut.sp holds the cell and the wrapper stqa_div_dut
* (Q CLK RB VDD VSS, pins connected by name).
* params.inc holds .lib, .temp and .param:
*   vdd  supply (V)       tck  CLK 0-100 % ramp (s)      trb  RESET_B 0-100 % ramp (s)
*   cl   load on Q (F)    tc   50 % time of the one rising CLK edge (s)
*   th   CLK high time between its 50 % points (s)        tclr 50 % time of RESET_B's fall (s)
*   tend end of the run (s)
* Stimulus: RESET_B low (reset) until 0.2 ns, then high; one CLK pulse (rise at tc) sets Q = 1;
* RESET_B falls at tclr (in the CLK high phase when tclr < tc + th, else in the low phase).
* Measured: RESET_B 50 % -> Q 50 % (falling), Q's 20-80 % fall time, Q before the clear and at
* the end.
.include 'params.inc'
.include 'dut.sp'
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PWL(0 0 {tc-tck/2} 0 {tc+tck/2} {vdd} {tc+th-tck/2} {vdd} {tc+th+tck/2} 0)
VRB RB 0 PWL(0 0 0.2n 0 {0.2n+30p} {vdd} {tclr-trb/2} {vdd} {tclr+trb/2} 0)
XDUT Q CLK RB VDD VSS stqa_div_dut
CL Q 0 {cl}
.tran 1p {tend+50p}
.meas tran q_set find v(q) at='tclr-trb/2'
.meas tran dly_clr trig v(rb) val='vdd/2' fall=1 td='tclr-trb' targ v(q) val='vdd/2' fall=1 td='tclr-trb'
.meas tran tf_clr trig v(q) val='0.8*vdd' fall=1 td='tclr-trb' targ v(q) val='0.2*vdd' fall=1 td='tclr-trb'
.meas tran q_end find v(q) at=tend
.end
