* Independent bench: how long stqa_tspc_dff_1 holds Q with the clock stopped (hand-written deck).
* params.inc holds .lib, .temp, .options method and .param: vdd, cl (load on Q), tr (0-100 %
* input ramp), sclk, sd, sq (the state, 0/1), thold (hold after the last input change),
* nstep (maximum step = thold / nstep), lvl (the level whose first crossing after the last
* input change means Q is lost: a fraction of VDD away from its rail).
* D = sq from the start; CLK rises at 0.5 ns, falls at 1.5 ns and rises at 2.5 ns (this edge
* captures Q = sq; 50 % times). sclk = 1: CLK stays high and D moves to sd at 3.0 ns.
* sclk = 0: CLK falls at 3.5 ns and D moves to sd at 4.0 ns. The last input change (tlast) is
* the last of those that happens (D does not move when sd = sq).
.include 'params.inc'
.include 'dut.sp'
.param tdch={sclk > 0.5 ? 3.0n : 4.0n}
.param tlast={abs(sd - sq) > 0.5 ? tdch : (sclk > 0.5 ? 2.5n : 3.5n)}
.param tend={tlast + thold}
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PWL(0 0 {0.5n-tr/2} 0 {0.5n+tr/2} {vdd} {1.5n-tr/2} {vdd} {1.5n+tr/2} 0
+ {2.5n-tr/2} 0 {2.5n+tr/2} {vdd} {3.5n-tr/2} {vdd} {3.5n+tr/2} {vdd*sclk})
VD D 0 PWL(0 {vdd*sq} {tdch-tr/2} {vdd*sq} {tdch+tr/2} {vdd*sd})
XDUT Q CLK D VDD VSS stqa_tspc_dff_1
CL Q 0 {cl}
.tran {thold/nstep} {tend + 2n} 0 {thold/nstep}
.meas tran q_start find v(q) at={tlast + 1n}
.meas tran q_end find v(q) at={tend}
.meas tran t_lost when v(q)={lvl} cross=1 td={tlast + 1n}
.meas tran t_last param={tlast}
.end
