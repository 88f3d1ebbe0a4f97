* Independent bench: input capacitance of pin D or CLK of stqa_tspc_dff_1 (hand-written deck).
* params.inc holds .lib, .temp and .param:
*   vdd, tr (0-100 % ramp of the measured pin, s), cl (load on Q),
*   dclk  1 = CLK rises at 0.1 ns and stays high while D is measured, 0 = CLK stays low
*   dd    1 = D rises at 0.1 ns and stays high while CLK is measured, 0 = D stays low
*   which 1 = measure D, 0 = measure CLK
* The measured pin ramps up at 1 ns and down at 3 ns; the charge its source delivers over the
* ramp plus 0.3 ns, divided by vdd, is the capacitance (a falling ramp returns charge).
.include 'params.inc'
.include 'dut.sp'
.param tu=1n tdn=3n
VDD VDD 0 {vdd}
VSS VSS 0 0
* the pin that is not measured: a step at 0.1 ns (30 ps ramp) when asked, else constant low
VCLK CLK 0 PWL(0 0 0.1n 0 {0.1n+30p} {vdd*dclk*which} {tu-tr/2} {vdd*dclk*which}
+ {tu+tr/2} {vdd*(1-which)+vdd*dclk*which} {tdn-tr/2} {vdd*(1-which)+vdd*dclk*which}
+ {tdn+tr/2} {vdd*dclk*which})
VD D 0 PWL(0 0 0.1n 0 {0.1n+30p} {vdd*dd*(1-which)} {tu-tr/2} {vdd*dd*(1-which)}
+ {tu+tr/2} {vdd*which+vdd*dd*(1-which)} {tdn-tr/2} {vdd*which+vdd*dd*(1-which)}
+ {tdn+tr/2} {vdd*dd*(1-which)})
XDUT Q CLK D VDD VSS stqa_tspc_dff_1
CL Q 0 {cl}
.tran 1p 4n
.meas tran qd_rise integ i(vd) from='tu-tr/2' to='tu+tr/2+0.3n'
.meas tran qd_fall integ i(vd) from='tdn-tr/2' to='tdn+tr/2+0.3n'
.meas tran qc_rise integ i(vclk) from='tu-tr/2' to='tu+tr/2+0.3n'
.meas tran qc_fall integ i(vclk) from='tdn-tr/2' to='tdn+tr/2+0.3n'
.end
