* Independent bench: static power of stqa_tspc_dff_1 with the clock stopped, in one
* (CLK, D, Q) state, once its floating nodes have settled (hand-written deck).
* params.inc holds .lib, .temp and .param: vdd, cl, tr (0-100 % input ramp), sclk, sd, sq
* (the state, 0/1), tset (end of the hold, s), twin (averaging window, s), tmax (maximum
* internal step, s).
* D = sq from the start; CLK pulses high at 0.5-1.5 ns and rises again at 2.5 ns (this edge
* captures Q = sq; 50 % times). sclk = 1: CLK stays high, D moves to sd at 3.0 ns.
* sclk = 0: CLK falls at 3.5 ns, D moves to sd at 4.0 ns. Then the inputs are held until tset.
* The currents of the supply and of both input sources are averaged over the last window
* (tset-twin .. tset) and the one before it (tset-2*twin .. tset-twin); run_indep.py adds up the
* power of each window and requires the two to agree (settled). t_qloss: the first time after
* 5 ns at which Q is more than 10 % of vdd away from the value it was set to (not found when
* Q holds).
.include 'params.inc'
.include 'dut.sp'
.param tdch={sclk > 0.5 ? 3.0n : 4.0n}
.param tcl3={sclk > 0.5 ? 5.0n : 3.5n}
.param qthr={sq > 0.5 ? 0.9*vdd : 0.1*vdd}
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PWL(0 0 {0.5n-tr/2} 0 {0.5n+tr/2} {vdd} {1.5n-tr/2} {vdd} {1.5n+tr/2} 0
+ {2.5n-tr/2} 0 {2.5n+tr/2} {vdd} {tcl3-tr/2} {vdd} {tcl3+tr/2} {vdd*sclk})
VD D 0 PWL(0 {vdd*sq} {tdch-tr/2} {vdd*sq} {tdch+tr/2} {vdd*sd})
XDUT Q CLK D VDD VSS stqa_tspc_dff_1
CL Q 0 {cl}
.option method=gear
.tran 1p {tset+1n} 0 {tmax}
.meas tran i_vdd avg i(vdd) from='tset-twin' to=tset
.meas tran i_d avg i(vd) from='tset-twin' to=tset
.meas tran i_clk avg i(vclk) from='tset-twin' to=tset
.meas tran i_vdd_prev avg i(vdd) from='tset-2*twin' to='tset-twin'
.meas tran i_d_prev avg i(vd) from='tset-2*twin' to='tset-twin'
.meas tran i_clk_prev avg i(vclk) from='tset-2*twin' to='tset-twin'
.meas tran q_set find v(q) at=5n
.meas tran q_end find v(q) at=tset
.meas tran t_qloss when v(q)=qthr cross=1 td=5n
.end
