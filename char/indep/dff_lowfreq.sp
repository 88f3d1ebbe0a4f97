* Independent bench: stqa_tspc_dff_1 clocked slowly, D from an ideal source (hand-written deck).
* params.inc holds .lib, .temp, .options method and .param: vdd, per (clock period),
* tr (0-100 % ramp of every input), cl (load on Q), ncyc (rising edges judged),
* nstep (maximum step = per / nstep), t1 (50 % time of the first rising edge), settle and ph,
* and D's waveform as a PULSE: dv1 (level before the first move), dv2, dtd (50 % time of the
* first move), dpw (time at dv2, 50 % to 50 %), dper (D's period).
* The clock has a 50 % duty at its 50 % points. For each rising edge (50 % point) the least
* and greatest Q from settle to ph x per after it are printed as `qwin K QMIN QMAX CUT`,
* CUT = 1 when the run stopped inside that window.
.include 'params.inc'
.include 'dut.sp'
.csparam per={per}
.csparam ncyc={ncyc}
.csparam t1={t1}
.csparam ph={ph}
.csparam settle={settle}
.csparam tstop={t1 + (ncyc - 1 + ph) * per + 1n}
.csparam tmax={per / nstep}
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} {t1 - tr/2} {tr} {tr} {per/2 - tr} {per})
VD D 0 PULSE({dv1} {dv2} {dtd - tr/2} {tr} {tr} {dpw - tr} {dper})
XDUT Q CLK D VDD VSS stqa_tspc_dff_1
CL Q 0 {cl}
.control
tran $&tmax $&tstop 0 $&tmax
* a run that ngspice stops early keeps its points up to the stop: windows are cut there
let tl = time[length(time) - 1]
let k = 0
while k < ncyc
  let ta = t1 + k * per + settle
  let tb = t1 + (k + ph) * per
  let cut = 0
  if tb > tl
    let tb = tl
    let cut = 1
  end
  if ta < tb
    meas tran qlo min v(q) from=$&ta to=$&tb
    meas tran qhi max v(q) from=$&ta to=$&tb
    echo "qwin $&k $&qlo $&qhi $&cut"
  end
  let k = k + 1
end
quit
.endc
.end
