# Characterisation of stqa_tspc_dff_1 (ngspice)

Outputs: `views/lib/stqa_typ_1p20V_27C.lib`, `views/lib/stqa_slow_1p08V_125C.lib` (file names,
corners, waveform convention, indices, step and tolerances all from `spec/spec.yaml`) and
`views/verilog/stqa_cells.v`.

| command | what |
|---|---|
| `make char` | both corners into `views/lib/` (about 2 min with `CHAR_JOBS=3` on 8 cores) |
| `make char-fresh` | the same into `build/char/fresh/` (tests/test_liberty.py compares) |
| `make verilog` | `views/verilog/stqa_cells.v` from the typ Liberty |
| `make char-indep` | the independent bench (`char/indep/`) against the committed Liberty |
| `make char-report` | `build/char/kit_compare.md`, `build/char/retention.md` |
| `make char-netlist` | prints the netlist the Makefile characterises |

Netlist: the extracted netlist of `make pex` when `mk/pex.mk` exists, else the hand schematic
`cells/netlist/stqa_tspc_dff_1.cdl`, else a scratch netlist (`char/scratch_netlist.py`);
`CHAR_NETLIST_SOURCE=pex|schematic|scratch` overrides. The Liberty header names the netlist, a
sha256 of its non-comment lines, what made it, the git commit of the tree and the command.
Area: the prBoundary (189/4) of `build/cells/stqa_tspc_dff_1.gds`; without the GDS, `CHAR_AREA`
(a placeholder, said so in the header).

## Method (char/characterise.py)

* Stimulus: ideal sources, linear rail-to-rail ramps of `slew x full_ramp_per_slew`; delays
  50 %-50 % from the CLK ramp's 50 % time; output slews 20 %-80 %; measured in Python on the
  raw waveforms (`char/measure.py`).
* ngspice: one thread a process; one interactive ngspice session (`ngspice -p`) a task (one
  delay point, one bisection, one capacitance or leakage state), the sources changed with
  `alter` between the runs of a task; a pool of `CHAR_JOBS` (default 3) tasks.
* Delay tables (slew x load): one run a point: edges capturing 0, 1, 0.
* Setup/hold (D slew x CLK slew, at the first load index): bisection on the D-to-CLK offset,
  12 iterations after both bracket ends are simulated (low end must fail, high end pass).
  Pass: Q holds the old value before the edge, its first 50 % crossing after the edge goes to
  the captured value with CLK->Q at most 1.10 x a reference run (D 0.5 ns beyond the bracket),
  no later 50 % crossing, final Q within 10 % of the rail. Table value: the smallest passing
  offset. rise_constraint is for a rising D. Maximum internal step 5 ps here (the spec's 1 ps
  for the delay and capacitance runs): 1 ps made a bisection about 4 times slower; at 6 points
  (3 a corner) 1 ps and 5 ps gave the same setup/hold values and reference CLK->Q within
  0.11 ps.
* Pin capacitance: charge of the pin's source over its ramp + 0.3 ns / VDD at the first slew
  index; D with CLK low and high, CLK with D low and high; rise/fall = greatest, ranges
  (least, greatest), `capacitance` = mean of rise and fall.
* Leakage: per (CLK, D, Q) state after two clock cycles; power of the supply and both input
  sources averaged 505-1005 ns after the start (gear integration, 1 ns maximum step) (the dynamic nodes move for about a microsecond;
  measured with a single preconditioning edge, a state's value depended on when that edge came
  by 7 %); Q is checked to still hold. `cell_leakage_power` = mean of the eight states.

## Independent bench (char/indep/)

Hand-written decks (`dff_delay.sp`, `dff_constraint.sp`, `dff_cap.sp`, `dff_leak.sp`, PULSE/PWL
sources with parameters, `.meas`) and `run_indep.py` (own netlist conversion and Liberty reader;
shares only the spec loader). One point an entry type: CLK->Q tables at the middle index;
each constraint table at its largest-magnitude entry (trials at T + tol must pass and at T - tol
must fail); both pins' capacitances and ranges; all eight leakage states and their mean; the
ff function and the arc's edge. Tolerance: `tolerances.independent_vs_table`.

## Dynamic operation

TSPC nodes float while the clock stands still. `char/retention.py` holds each state for up to
100 us and records when Q first moves by 10 % of the supply; the lowest clock frequency
reported is 1 / (2 x the shortest such time) for a 50 % duty clock (`make char-report`).
