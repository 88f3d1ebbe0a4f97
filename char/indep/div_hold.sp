* Independent bench: how long a divider cell holds Q with the clock stopped (hand-written deck).
* params.inc holds .lib, .temp, .options method, the subcircuit divdut (Q CLK VDD VSS): the
* cell with every input besides CLK tied to VDD, and .param: vdd, cl (load on Q), tr (0-100 %
* clock ramp), t1 (50 % time of the first rising edge), pset (clock period before the stop),
* nrise (rising edges before the stop), sclk (the clock level kept: 0/1), thold (hold after
* the last clock edge), nstep (maximum step = thold / nstep), settle (Q is read this long
* after the last edge), lvl (the level whose first crossing after that means Q is lost).
* CLK is the sum of two sources in series: nrise - sclk whole pulses (a PULSE with a pulse
* count), and with sclk = 1 a last rise at the nrise-th edge after which CLK stays high. The
* last clock edge (tlast) is that rise (sclk = 1) or the fall half a period after it (sclk = 0).
.include 'params.inc'
.include 'dut.sp'
.param tedge={t1 + (nrise - 1) * pset}
.param tlast={sclk > 0.5 ? tedge : tedge + pset / 2}
.param tend={tlast + thold}
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLKA CLK CLKB PULSE(0 {vdd} {t1 - tr/2} {tr} {tr} {pset/2 - tr} {pset} {nrise - sclk})
VCLKB CLKB 0 PWL(0 0 {tedge - tr/2} 0 {tedge + tr/2} {vdd * sclk})
XDUT Q CLK VDD VSS divdut
CL Q 0 {cl}
.tran {thold/nstep} {tend + 2n} 0 {thold/nstep}
.meas tran q_start find v(q) at={tlast + settle}
.meas tran q_end find v(q) at={tend}
.meas tran t_lost when v(q)={lvl} cross=1 td={tlast + settle}
.meas tran t_last param={tlast}
.end
