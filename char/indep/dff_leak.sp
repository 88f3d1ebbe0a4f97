* Independent bench: leakage of stqa_tspc_dff_1 in one (CLK, D, Q) state (hand-written deck).
* params.inc holds .lib, .temp and .param: vdd, cl, tr (0-100 % input ramp), sclk, sd, sq
* (the state, 0/1).
* D = sq from the start; CLK pulses high at 0.5-1.5 ns and rises again at 2.5 ns (this edge
* captures Q = sq; 50 % times). sclk = 1: CLK stays high, D moves to sd at 3.0 ns.
* sclk = 0: CLK falls at 3.5 ns, D moves to sd at 4.0 ns. The currents of the supply and of
* both input sources are averaged from 505 ns to 1005 ns (gear integration): the cell's
* dynamic nodes keep moving for about a microsecond; run_indep.py adds up the power.
.include 'params.inc'
.include 'dut.sp'
.param tdch={sclk > 0.5 ? 3.0n : 4.0n}
.param tcl3={sclk > 0.5 ? 5.0n : 3.5n}
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PWL(0 0 {0.5n-tr/2} 0 {0.5n+tr/2} {vdd} {1.5n-tr/2} {vdd} {1.5n+tr/2} 0
+ {2.5n-tr/2} 0 {2.5n+tr/2} {vdd} {tcl3-tr/2} {vdd} {tcl3+tr/2} {vdd*sclk})
VD D 0 PWL(0 {vdd*sq} {tdch-tr/2} {vdd*sq} {tdch+tr/2} {vdd*sd})
XDUT Q CLK D VDD VSS stqa_tspc_dff_1
CL Q 0 {cl}
.option method=gear
.tran 1p 1010n 0 1n
.meas tran i_vdd avg i(vdd) from=505n to=1005n
.meas tran i_d avg i(vd) from=505n to=1005n
.meas tran i_clk avg i(vclk) from=505n to=1005n
.meas tran q_end find v(q) at=1005n
.end
