* Independent bench: a divider cell dividing by itself, clocked slowly (hand-written deck).
* params.inc holds .lib, .temp, .options method, the subcircuit divdut (Q CLK VDD VSS): the
* cell with every input besides CLK tied to VDD, and .param: vdd, per (clock period), tr
* (0-100 % clock ramp), cl (load on Q), nset (rising edges not judged: the start state is not
* set), ncyc (rising edges judged after them), nstep (maximum step = per / nstep), t1 (50 %
* time of the first rising edge), settle and ph.
* The clock has a 50 % duty at its 50 % points. For each judged rising edge K (0 .. ncyc - 1,
* the (nset + K + 1)-th edge) the least and greatest Q over the simulated points from settle to
* ph x per after its 50 % point and Q at that window's last point are printed as `qwin K QMIN QMAX QEND CUT`, CUT = 1 when
* the run stopped inside that window.
.include 'params.inc'
.include 'dut.sp'
.csparam per={per}
.csparam nset={nset}
.csparam ncyc={ncyc}
.csparam t1={t1}
.csparam ph={ph}
.csparam settle={settle}
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} {t1 - tr/2} {tr} {tr} {per/2 - tr} {per})
XDUT Q CLK VDD VSS divdut
CL Q 0 {cl}
* the stop time in full precision (a `tran $&tstop` would round it to 6 digits, before the last
* window's end at 1 kHz)
.tran {per / nstep} {t1 + (nset + ncyc - 1 + ph) * per + 1n} 0 {per / nstep}
.control
run
* a run that ngspice stops early keeps its points up to the stop: windows are cut there
let tl = time[length(time) - 1]
let k = 0
while k < ncyc
  let ta = t1 + (nset + k) * per + settle
  let tb = t1 + (nset + k + ph) * per
  let cut = 0
  if tb > tl
    let tb = tl
    let cut = 1
  end
  if ta < tb
*   least and greatest over the points inside the window, picked by a mask (a `meas ... from=`
*   given as $&ta would be rounded to 6 digits: at 1 kHz to the clock edge itself)
    let inwin = (time ge ta) and (time le tb)
    let qlo = vecmin(v(q) + (1 - inwin) * 1e3)
    let qhi = vecmax(v(q) - (1 - inwin) * 1e3)
*   Q at the window's last simulated point
    let tend = vecmax(inwin * time)
    let qend = vecmax((time eq tend) * (v(q) + 1e3)) - 1e3
    echo "qwin $&k $&qlo $&qhi $&qend $&cut"
  end
  let k = k + 1
end
quit
.endc
.end
