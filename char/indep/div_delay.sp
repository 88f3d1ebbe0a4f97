* Independent bench: CLK->Q delays and Q transitions of a divide-by-two cell (hand-written
* deck; kinds div2 and div2_reset). dut.sp (written by run_indep.py) holds the cell and a
* wrapper subcircuit stqa_div_dut (Q CLK RB VDD VSS) that connects the cell's pins by name;
* RB is the cell's RESET_B, or left open inside the wrapper when the cell has none.
* params.inc holds .lib, .temp and .param:
*   vdd   supply (V)        tck   CLK 0-100 % ramp (s)     tper  clock period (s)
*   trb   RESET_B 0-100 % ramp (s)   cl  load on Q (F)     t0    start of the measured window
* Stimulus: RESET_B low until tper/4, then high (a cell without reset ignores it). CLK is a
* PULSE train: rising edge k (k = 0, 1, ...) has its 50 % point at tper/2 + tck/2 + k*tper,
* its falling edge at tper + tck/2 + k*tper. Q toggles at every rising edge: the first Q rise
* and the first Q fall after t0 (the start of rising edge 2's ramp) are measured, 50 %; the
* transitions 20 %-80 %. qh<k>: Q at the start of falling edge k's ramp (CLK high),
* ql<k>: Q at the start of rising edge k+1's ramp (CLK low); k = 0 .. 4.
.include 'params.inc'
.include 'dut.sp'
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} {tper/2} {tck} {tck} {tper/2-tck} {tper})
VRB RB 0 PWL(0 0 {tper/4} 0 {tper/4+trb} {vdd})
XDUT Q CLK RB VDD VSS stqa_div_dut
CL Q 0 {cl}
.tran 1p {5.5*tper+50p}
.meas tran q_reset find v(q) at='tper/2'
.meas tran tq_rise when v(q)='vdd/2' rise=1 td=t0
.meas tran tq_fall when v(q)='vdd/2' fall=1 td=t0
.meas tran tr_rise trig v(q) val='0.2*vdd' rise=1 td=t0 targ v(q) val='0.8*vdd' rise=1 td=t0
.meas tran tr_fall trig v(q) val='0.8*vdd' fall=1 td=t0 targ v(q) val='0.2*vdd' fall=1 td=t0
.meas tran qh0 find v(q) at='1*tper'
.meas tran ql0 find v(q) at='1.5*tper'
.meas tran qh1 find v(q) at='2*tper'
.meas tran ql1 find v(q) at='2.5*tper'
.meas tran qh2 find v(q) at='3*tper'
.meas tran ql2 find v(q) at='3.5*tper'
.meas tran qh3 find v(q) at='4*tper'
.meas tran ql3 find v(q) at='4.5*tper'
.meas tran qh4 find v(q) at='5*tper'
.meas tran ql4 find v(q) at='5.5*tper'
.end
