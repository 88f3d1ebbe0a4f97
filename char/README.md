# Characterisation of the library's cells (ngspice)

Outputs: `build/views/lib/stqa_typ_1p20V_27C.lib`, `build/views/lib/stqa_slow_1p08V_125C.lib`
(file names, corners, waveform convention, indices, step and tolerances all from
`spec/spec.yaml`) and `build/views/verilog/stqa_cells.v`. `make views` copies them over the
committed `views/lib/` and `views/verilog/` (then review `git diff` and commit); no other target
writes the committed views.

| command | what |
|---|---|
| `make char` | every cell and corner (typ, slow, fast) into `build/views/lib/` (stqa_tspc_dff_1 270 tasks, stqa_tspc_div2_1 123, a div2_reset cell such as stqa_div2_1 345; about 7, 3.5 and 13 min with `CHAR_JOBS=2` on a shared machine); the clock limits from `reports/toggle.md` (`CHAR_TOGGLE`) |
| `make char-fresh` | the same as `make char` (what tests/test_liberty.py compares with the committed files) |
| `make verilog` | `build/views/verilog/stqa_cells.v` from the committed typ Liberty |
| `make views-lib`, `make views-verilog` | `make char` / `make verilog`, then copy the fresh files over the committed ones (part of `make views`) |
| `make char-indep` | the independent bench (`char/indep/`) against the committed Liberty: every table's corners and centre, the figures report's points, the limits, the pin capacitances and the settled leakage |
| `make char-report` | `build/char/kit_compare.md` (CLK->Q, setup, hold next to the kit's flip-flops) |
| `make lowfreq` | `build/reports/lowfreq.md` (char/retention.py, see 'Dynamic operation'); `make views` copies it to `reports/lowfreq.md` |
| `make lowfreq-check` | the committed `reports/lowfreq.md` against the independent bench `char/indep/run_lowfreq.py` |
| `make toggle` | `build/reports/toggle.md` (char/toggle.py, see 'Toggle rates'; `TOGGLE_JOBS` searches at a time); `make views-toggle` (part of `make views`) copies it to `reports/toggle.md` |
| `make toggle-check` | the committed `reports/toggle.md` re-simulated at each cell's worst figures (tests/test_toggle.py) |
| `make char-netlist` | prints the netlist the Makefile characterises |

Netlist (each cell's): the extracted netlist of `make pex` when `mk/pex.mk` exists, else the hand
schematic `cells/netlist/<cell>.cdl`, else a scratch netlist (`char/scratch_netlist.py`);
`CHAR_NETLIST_SOURCE=pex|schematic|scratch` overrides. The Liberty header names the netlist, a
sha256 of its non-comment lines, what made it, the git commit of the tree and the command.
Area: the prBoundary (189/4) of `build/cells/<cell>.gds` when every cell's GDS exists, written
exactly (to 1e-6 um2, never cut to significant digits); else `CHAR_AREA` (a placeholder, said
so in the header).

## Method (char/characterise.py)

* Stimulus: ideal sources, linear rail-to-rail ramps of `slew x full_ramp_per_slew`; delays
  50 %-50 % from the CLK ramp's 50 % time; output slews 20 %-80 %; measured in Python on the
  raw waveforms (`char/measure.py`).
* ngspice: one thread a process; one interactive ngspice session (`ngspice -p`) a task (one
  delay point, one bisection, one capacitance or leakage state), the sources changed with
  `alter` between the runs of a task; a pool of `CHAR_JOBS` (default 3) tasks.
* Delay tables (slew x load, 6 x 7: the kit's index values up to 0.6408 ns and 0.108 pF and
  three of this library's own at the low end, where the block's flip-flops work; the spec's
  comment gives the interpolation errors that chose them): one run a point: edges capturing
  0, 1, 0. Should ngspice abort with "Timestep too small" at a corner of the sources (its
  1 ps steps over a quiet stretch can add up, with rounding, to a few 1e-22 s short of the
  corner, and a step that short does not converge), the point is run again with the quiet
  stretches longer by 0.31, then 0.67 of a step; an abort elsewhere, or at every nudge, is
  an error.
* Setup/hold (D slew x CLK slew, at the first load index): bisection on the D-to-CLK offset,
  12 iterations after both bracket ends are simulated (low end must fail, high end pass).
  Pass: Q holds the old value before the edge, its first 50 % crossing after the edge goes to
  the captured value with CLK->Q at most 1.10 x a reference run (D 0.5 ns beyond the bracket),
  no later 50 % crossing, final Q within 10 % of the rail. Table value: the smallest passing
  offset. rise_constraint is for a rising D. Maximum internal step: the spec's
  `constraint_max_step_ps` (5 ps; the delay and capacitance runs use `tran_step_ps`, 1 ps).
  `char/step_compare.py` bisects six points (three a corner) at 5 ps and at 1 ps;
  `reports/step_compare.md` holds its result (table values within 0.14 ps, one bisection
  step, and reference CLK->Q within 0.11 ps).
* Pin capacitance: charge of the pin's source over its ramp + 0.3 ns / VDD at the first slew
  index; D with CLK low and high, CLK with D low and high; rise/fall = greatest, ranges
  (least, greatest), `capacitance` = mean of rise and fall.
* Limits: `max_transition` of CLK and of D = the largest slew of the tables indexed by that
  pin's slew; Q's `min_capacitance` = the smallest table load (the cell has no lower limit of
  its own; below it the tables would be extrapolated); Q's `max_capacitance` = the largest
  load, at most the tables' last, at which Q's worst 20-80 % transition (the greater of rise
  and fall over every CLK slew, interpolated linearly between loads) stays within the smallest
  `max_transition` of the cell's inputs, so that Q may drive this library's inputs
  (`max_capacitance()` in `char/characterise.py`).
* Leakage: see 'Leakage' below. `cell_leakage_power` = mean of the eight states.

## Leakage

`leakage_power` is the static power of the stopped cell once its nodes have settled: per
(CLK, D, Q) state, two clock cycles with D = Q, then the state's inputs, held for the
specification's `characterisation.leakage_settle_us` (3000 us); the power delivered by the
supply and both input sources is averaged over the last `leakage_window_us` (500 us) and over
the window before it, and the two must agree within `leakage_settle_rel` (1 %), else the run is
an error (gear integration, maximum step `leakage_max_step_ps`, 50 ns).

Why settled: with the clock stopped the TSPC's floating nodes drift on leakage for a long
time (about 1.5 ms at typ, 0.1 ms at slow); on the way a node can pass part-way between the
rails, and the cell then draws microwatts for tens of microseconds. Averaged 0.5-1 us after
the state is set (this library's earlier definition) the states drew 3 to 264 pW at typ and
0.4 to 1.1 nW at slow; settled they draw about 179 nW (CLK low), 125 nW (CLK and D high) and
0.24 nW (CLK high, D low) at typ, and 1.1 to 3.4 nW at slow. At fast (mos_ff, 1.32 V, -40 C)
the settled CLK-low states draw about 11.7 uW and CLK and D high about 8.8 uW (CLK high, D low:
0.44 nW), a node left part-way between the rails turning on both devices of the gate it drives;
the cell's mean leakage there is 8.0 uW against 121 nW at typ. These settled values are what the
Liberty holds: the power of a cell whose clock has stopped. A running cell draws its dynamic
power instead, which this Liberty does not give (it has no internal_power groups).

States that lose Q: in four of the eight states Q moves by more than 10 % of VDD before the
power settles: !CLK&!D&Q, !CLK&D&Q, CLK&!D&Q and CLK&D&!Q (at typ after about 119, 119, 26
and 158 us; at slow after about 15, 15, 3.4 and 17 us; at fast after about 131, 131, 52 and
209 us). Such a state keeps its `when` name;
its value is the settled power with the state's inputs held, by then equal to that of the
state with the other Q. The Liberty header lists these states with each corner's times, and
the independent bench checks that list. How long each state holds Q and the lowest clock
frequency are the subject of 'Dynamic operation' below.

## Dividers (kinds div2 and div2_reset)

Both dividers are in the specification's cell list: `make char` characterises them on their
extracted netlists as it does the flip-flop. Their benches and Liberty groups are tested besides
on a test input made from the hand schematics of the two dividers, the case Liberty
`tests/cases/char/dividers_schematic_typ.lib` (`tests/test_liberty_dividers.py`). A figure
below said to be "on the schematic" is of the hand schematic.

The benches are chosen by the cell's kind (`BENCHES` in `char/characterise.py`: `Bench` for dff,
`Div2Bench` for div2, `Div2ResetBench` for div2_reset); the Liberty cell group by the same kind
(`CELL_WRITERS` in `char/liberty.py`). Waveforms, thresholds, steps, the settle rule of the
leakage and the indices are the flip-flop's, from the specification.

* **State.** stqa_tspc_div2_1 has no reset and its power-up state is whatever ngspice's
  operating point gives: every bench clocks it first and reads Q from the waveform (the delay
  bench) or from a short probe run of the same start (the leakage bench), never assumes it.
  stqa_div2_1 starts every run in reset (RESET_B low from t = 0, Q = 0) and is released before
  the clocking.
* **CLK->Q** (`rising_edge`, `non_unate`; CLK slew x load): one run a point, CLK edges rise,
  fall, ..., rise (div2: four rising edges, the first two bring the cell to a known state;
  div2_reset: three after the release). Of the last two rising edges, the one where Q goes
  0 -> 1 gives `cell_rise` and `rise_transition`, the one where it goes 1 -> 0 `cell_fall` and
  `fall_transition`; Q must be at the expected rail before, between and after them.
* **CLK slews of the TSPC divider.** Its tables stop at 0.3294 ns
  (`characterisation.slew_index_ns_by_kind`), which is its CLK `max_transition`: at fast
  (1.32 V, -40 C) with a 0.6408 ns CLK slew the schematic glitched on the falling CLK ramp (Q
  fell to 0.84 V, then toggled again at the next edge), and in a run with a 2 ns high phase Q
  crossed mid-rail twice a period in the first periods; on the extracted netlist at fast and
  0.6408 ns the rising CLK->Q at 0.0648 pF (153 ps) fell below those at 0.039 pF (200 ps) and
  0.108 pF (264 ps), a non-monotonic table not examined further. At 0.3294 ns the schematic divided cleanly at tt, ss and ff with 0.5 ns
  and 2 ns high phases. A kind with its own slews has its own table
  template (`stqa_delay_5x7`); `merge_liberty` adds it to the merged library.
* **RESET_B->Q** (`clear`, `positive_unate`, Q falls; RESET_B slew x load): Q is set to 1 (one
  rising CLK edge after the release), then RESET_B falls. Measured with CLK high (the slave
  transparent: the reset reaches Q through the master's NAND and the slave's gate) and with CLK
  low (the slave holding: through its own NAND and feedback gate); each table point is the
  greater (slower) of the two. At typ on the schematic the CLK-low path is the slower, by about
  10 %.
* **Recovery and removal** (`recovery_rising`, `removal_rising` on RESET_B, related pin CLK,
  `rise_constraint`: RESET_B's rising edge, its release; RESET_B slew x CLK slew on the
  constraint index, at the first load). Every run starts in reset, with one CLK pulse in reset.
  Bisection as for setup and hold (`BISECT_ITER` after both bracket ends are simulated; the
  value is the smallest passing offset). Recovery: offset = CLK 50 % time minus RESET_B 50 %
  time; pass = the edge toggles Q (its first crossing after the edge rising, with CLK->Q at most
  1.10 x a reference run with RESET_B released 0.5 ns beyond the bracket), no later crossing, Q
  ends within 10 % of VDD. Removal: offset = RESET_B 50 % time minus CLK 50 % time; pass = the
  reset holds Q through the edge (no 50 % crossing after it, Q ends within 10 % of 0).
* **Pin capacitance** (charge of the pin's source over its ramp + 0.3 ns, / VDD, at the first
  slew index; rise/fall = the greatest over the states, ranges (least, greatest)): CLK with Q
  = 0 and Q = 1 before the rising ramp (div2: one and two pulses before, the two states read
  from the waveform and required to differ; div2_reset: released with Q = 0 and Q = 1, and in
  reset). RESET_B (falling ramp first: it clears Q = 1) in the four (CLK, Q) states.
* **Leakage**: the settled power of the stopped cell, as the flip-flop's ('Leakage'): the
  (CLK, Q) states of stqa_tspc_div2_1 (4) and the (CLK, RESET_B, Q) states of stqa_div2_1 (6:
  RESET_B low holds Q = 0), the power of the supply and the input sources.
* **Limits.** `max_transition` of each input = the largest slew its tables cover (RESET_B: its
  clear table's and its recovery/removal tables'); Q's `max_capacitance` from every transition
  table of Q (CLK->Q and clear) by the flip-flop's rule.
* **Function.** `ff (IQ,IQN) { clocked_on : "CLK"; next_state : "IQN"; }`, with
  `clear : "!RESET_B";` for div2_reset; Q's `function : "IQ"`.
* **Clock limits (every cell).** The clock pin's `min_period`, `min_pulse_width_high` and
  `min_pulse_width_low` come from the committed toggle table (`reports/toggle.md`, read before
  any simulation; `CHAR_TOGGLE` names another): `toggle.liberty_clock_limits` at each Liberty
  corner's own process, supply and temperature (typ = tt 27 C, slow = ss 125 C, fast = ff -40
  C). A cell or corner without its row stops the run: no Liberty is written without them. For
  stqa_tspc_dff_1 the row is that of the flip-flop wired as a divide-by-two. The Liberty header
  names the table and the commit that made it.

Checks: `tests/test_liberty_dividers.py` (the writer's groups and tables; the clock limits
against the table's rows at each corner, read by the test's own parser; every divider entry of
a Liberty re-simulated by the test's own decks at every table's four corners and centre,
recovery/removal by trials at the value +- the tolerance, the capacitances, the leakage, the
limits; planted damages; OpenSTA's `read_liberty`, and its period and pulse-width checks at
5 % either side of `min_period`). The independent bench of `char/indep/` re-simulates one arc
of each kind besides (below).

OpenSTA (this machine's `sta`) reads the three cells of the cell list (in the committed Liberty
files and, the two dividers, in the case Liberty) without a message and applies
`min_period` to each divider, and `min_pulse_width_high/low` to stqa_div2_1 and the
flip-flop; for stqa_tspc_div2_1, whose only input is its clock, it builds the CLK width arcs
but checks the pulse width against 0. With the 50 % duty clock of the figures the period check
covers it; a clock of another duty is not checked for that cell.

## Independent bench (char/indep/)

Hand-written decks (`dff_delay.sp`, `dff_constraint.sp`, `dff_cap.sp`, `dff_leak.sp`, PULSE/PWL
sources with parameters, `.meas`) and `run_indep.py` (own netlist conversion and Liberty reader;
shares only the spec loader). Tolerance: `tolerances.independent_vs_table` (the larger of 5 %
and 2 ps for times, 5 % otherwise). It checks:

* every CLK->Q table (cell_rise, cell_fall, rise_transition, fall_transition) at its four
  corners and its centre, so a transposed table or a corner point off by a factor of 2 fails,
  and at the points the figures report reads (`characterisation.report_delay_points`, each of
  which must be on the table's index);
* every setup/hold rise/fall constraint table at the same five points: trials at T + tol must
  pass and at T - tol must fail;
* both pins' capacitances and ranges; the ff function and the arc's edge;
* the limits as defined under 'Method': `max_transition` of CLK and of D equals the last slew
  index of their tables, and at that slew CLK->Q and Q's transitions (both load ends) and
  setup/hold (both CLK slew ends) agree with the tables; `min_capacitance` equals the first
  load index and the bench there (fastest CLK) agrees with the tables; at `max_capacitance`,
  from the slowest CLK, Q swings to within 10 % of both rails, agrees with the tables
  interpolated there (a limit outside the tables fails), its greater transition is at most
  the inputs' `max_transition` x (1 + tol) and, unless `max_capacitance` is the last load
  index, at least x (1 - tol) of it;
* the settled leakage of all eight states and their mean (`dff_leak.sp`, same hold, window and
  settle rule from the specification), and the header's list of states that lose Q (the same
  states, times within tol).

`run_indep.py --only PART ...` runs some parts (function, delay, constraint, capacitance,
limits, leakage); `--jobs N` checks N corners at a time; `check_corners()` checks every corner
and names the corner in each problem. `Bench.delay` runs at any (CLK slew, load) of the tables'
range: when ngspice aborts with "Timestep too small" at a CLK edge or the stop time (seen at
slow, 0.11332 ns, 0.0073 pF, a point of the block's STA: the quiet 709.5 ps before the fifth
CLK edge ended 3.1e-22 s short of it), the run is repeated with the clock period longer by
0.31, then 0.67 ps; an abort elsewhere, or at every nudge, is a failure.
Every corner (typ, slow, fast): 235 ngspice runs (`make char-indep CHAR_JOBS=2`: about 5 min on a
shared machine).

The dividers (kinds div2 and div2_reset) have decks of their own (`div_delay.sp`, `div_clear.sp`,
`div_recovery.sp`): the ff group's toggle function (and `clear` for div2_reset), CLK->Q at each
table's four corners and centre, the RESET_B->Q clear, and one recovery and one removal point
(`check_divider()` in `run_indep.py` lists them).

## Dynamic operation

TSPC nodes float while the clock stands still. `char/retention.py` (`make lowfreq`, every setting
from the specification's `lowfreq` section) holds each (CLK, D, Q) state with the clock stopped
for up to 100 us and records when Q first moves by 10 % of the supply; and it searches, for six
clocked cases at 50 % duty that hold every combination of Q, D through the high phase and D
through the low phase, the flip-flop wired as a divide-by-two with the kit's sg13g2_inv_1 among
them, the lowest clock frequency at which Q stays within 10 % of its rail after every edge
(bisection in log f, maximum step T / 20000, trap integration). The lowest clock frequency of a
corner is the greatest of the cases' lowest passing frequencies; every case is run again there
and must pass. The search and its check run at the corners of `lowfreq.corners`, typ and slow:
not at fast (-40 C), where leakage, which empties the floating nodes, is least, so its lowest
clock frequency is expected below the other two and slow's (125 C) is the one that bounds the
cell's use; that expectation was not measured. The report, `reports/lowfreq.md`, names the
limiting case. CI does not repeat the
search: the independent bench (`char/indep/run_lowfreq.py`, hand-written decks, its own report
reader) runs every case at the figure x 1.03 (each must pass) and the limiting case at x 0.97
(it must fail), and each clock-stopped retention time within 5 % (`tests/test_lowfreq.py`).

## Toggle rates

`char/toggle.py` (`make toggle`; every setting from the specification's `toggle` section)
finds, for each entry of that section (a cell and its wiring), the highest and the lowest input
frequency at which the output divides correctly with full swing, on the cell's extracted
netlist (`make pex PEX_CELL=<cell>`), at every process (tt 1.20 V, ss 1.08 V, ff 1.32 V: mos_tt,
mos_ss, mos_ff of cornerMOSlv.lib) at -40, 27 and 125 C. It runs on the characteriser's bench
(`Bench.session_deck`, one ngspice session a search). Wirings: `dff_as_div2`, the flip-flop with
D from Q through the kit's sg13g2_inv_1 (char/retention.py's `DividerBench`); `div2`, a divider
cell with its clock pin driven and its one output loaded (`DivBench`). The output starts at 0.

Input: the waveform convention's linear ramps, slew 0.0186 ns, duty 50 %; 0.005 pF on the output.

**Divides correctly.** The input's rising 50 % points t_0, t_1, ... cut a run into input cycles
[t_k, t_k+1). After `settle_cycles` (4) cycles, each of the next `judged_cycles` (6) cycles
holds exactly one crossing of the output through 50 % of VDD (so the output's period is two
input periods), and after that crossing the output reaches 90 % of VDD (a rising crossing) or
10 % (a falling one) and stays beyond it up to the cycle's end. A run lasts 10 input cycles
and a low phase, whatever the frequency. A run ngspice stops early ("Timestep too small") is not
shown to divide: the search counts it as not dividing and the table gives the number of such
runs of each search; the check treats it as an error. Such stops were seen only at low
frequency, below the lowest rate: once node Y of the flip-flop (the precharged node, floating
in the high phase) has leaked to its switching point, ngspice stops, at a ten times smaller
maximum step too.

**Search.** Highest: 100 MHz must divide and 10 GHz must fail, then 10 bisections in log f
(trap, maximum step T / 1000); the figure is the highest frequency found to divide, next to the
lowest found to fail. Lowest: the floor, 100 Hz, first: a cell that divides there has no lowest
rate above the floor (the table says "divides at the floor"); otherwise 20 MHz must divide,
then 10 bisections in log f (trap, maximum step T / 5000; at tt 27 C the verdicts on both
sides of the figure were the same at T / 20000); the figure is the lowest frequency
found to divide. The worst highest rate of a cell is the least over its corners, the worst
lowest the greatest (a corner static down to the floor counts below every figure).

**Check** (`make toggle-check`, tests/test_toggle.py): the committed table is read (a missing
row, an unparsed line, a worst line that is not the worst of its rows is an error, exit 2);
at the corner of each cell's worst highest rate, x 0.97 must divide and x 1.03 must fail; at
that of its worst lowest rate, x 1.03 must divide and x 0.97 must fail (`check_margin` 0.03;
the bisection's resolution is 0.45 % high, 1.2 % low). A cell static down to the floor at
every corner must divide at the floor at every corner.

**Liberty.** `toggle.liberty_clock_limits(rows, spec)` gives, for each Liberty corner of the
specification (corners.<name>: the toggle process of the same model section and supply, at the
corner's temperature: typ = tt 27 C, slow = ss 125 C, fast = ff -40 C once the specification
has it), `min_period` = 1 / the highest rate and the clock pin's `min_pulse_width` high and low
= the input's high and low phases at that rate (duty x period, 50 % to 50 %: the widths the
cell was shown to divide with, not separately searched minima). The Liberty writer writes them
on every cell's clock pin (see 'Dividers', 'Clock limits'). Liberty has no attribute for the lowest rate; it stays in the report.
