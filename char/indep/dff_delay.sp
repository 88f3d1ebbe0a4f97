* Independent bench: CLK->Q delays and Q transitions of stqa_tspc_dff_1 (hand-written deck).
* params.inc (written by run_indep.py) holds: .lib (model corner), .temp, and .param
*   vdd   supply (V)            tck   CLK 0-100 % ramp (s)     tper  clock period (s)
*   tdd   D 0-100 % ramp (s)    cl    load on Q (F)
* Stimulus: CLK is a PULSE train (first rise at tper/2); D is a PULSE that rises after the
* first CLK fall and falls two periods later. CLK rise 1 captures D=0, rise 2 captures D=1
* (Q rises), rise 4 captures D=0 (Q falls). Delays 50 %-50 %, transitions 20 %-80 %.
* The *_fe measurements refer to CLK falling edges (they find no Q edge on a positive-edge
* flip-flop; run_indep.py asks for them only when a Liberty names a falling-edge arc).
.include 'params.inc'
.include 'dut.sp'
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} {tper/2} {tck} {tck} {tper/2-tck} {tper})
VD D 0 PULSE(0 {vdd} {tper+tck+50p} {tdd} {tdd} {2*tper-tdd} {4*tper})
XDUT Q CLK D VDD VSS stqa_tspc_dff_1
CL Q 0 {cl}
.tran 1p {4.5*tper+50p}
.meas tran dly_rise trig v(clk) val='vdd/2' rise=2 targ v(q) val='vdd/2' rise=1 td='1.5*tper'
.meas tran dly_fall trig v(clk) val='vdd/2' rise=4 targ v(q) val='vdd/2' fall=1 td='3.5*tper'
.meas tran tr_rise trig v(q) val='0.2*vdd' rise=1 td='1.5*tper' targ v(q) val='0.8*vdd' rise=1 td='1.5*tper'
.meas tran tr_fall trig v(q) val='0.8*vdd' fall=1 td='3.5*tper' targ v(q) val='0.2*vdd' fall=1 td='3.5*tper'
.meas tran q_hi find v(q) at='3.5*tper'
.meas tran q_lo find v(q) at='4.5*tper'
.meas tran dly_rise_fe trig v(clk) val='vdd/2' fall=2 targ v(q) val='vdd/2' rise=1 td='2*tper'
.meas tran dly_fall_fe trig v(clk) val='vdd/2' fall=4 targ v(q) val='vdd/2' fall=1 td='4*tper'
.end
