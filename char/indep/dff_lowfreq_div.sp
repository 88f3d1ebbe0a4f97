* Independent bench: stqa_tspc_dff_1 wired as a divide-by-two, Q -> kit inverter -> D
* (hand-written deck). params.inc holds .lib, .temp, .options method, the .include of the
* kit's standard-cell netlist and .param: vdd, per (clock period), tr (0-100 % clock ramp),
* cl (load on Q besides the inverter), ncyc (rising edges judged), nstep (maximum step =
* per / nstep), t1 (50 % time of the first rising edge), settle and ph. params.inc also
* defines subcircuit divinv (Y A VDD VSS): the kit's inverter named in the specification.
* Q starts at 0 (.ic), so D = 1 and the first edge sets Q = 1; Q then toggles at each rising
* edge. For each rising edge (50 % point) the least and greatest Q from settle to ph x per
* after it are printed as `qwin K QMIN QMAX CUT`, CUT = 1 when the run stopped inside that
* window.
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
XDUT Q CLK DN VDD VSS stqa_tspc_dff_1
XINV DN Q VDD VSS divinv
CL Q 0 {cl}
.ic v(q)=0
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
