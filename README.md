# stqa

Row-ready standard-cell work for the IHP SG13G2 kit (`ihp-sg13g2` under `$PDK_ROOT`):

1. **stqa**, klayout.db Python checks that say whether a cell drops into a 3.78 um
   `sg13g2_stdcell` row beside the kit's own cells. All values come from one rule table,
   `stqa/rules.yaml`, one row a rule, each citing the kit document's title and section.
2. **A TSPC divider library** that proves it. Built so far, each drawn by a klayout.db script
   with a hand-written schematic, LEF, Liberty (typ, slow and fast) and Verilog views:
   - `stqa_tspc_dff_1`, a positive-edge true-single-phase-clock D flip-flop (10 sites);
   - `stqa_tspc_div2_1`, a TSPC divide-by-two: the same flip-flop with its inverted output fed
     back, no reset, an output inverter in two fingers (11 sites);
   - `stqa_div2_1`, a static master-slave divide-by-two with an active-low asynchronous reset
     (Q = 0), no lowest frequency (21 sites; its internal nets F and C run on Metal2, which its
     LEF blocks as OBS).
3. **The demonstrator**: the parallel 2^7-1 PRBS generator of "A 60 mW per Lane, 4 x 23-Gb/s
   2^7-1 PRBS Generator" (E. Laskin, S. P. Voinigescu), section "PRBS Generator Design", placed
   and routed with OpenROAD-flow-scripts using our flip-flop (not yet clocked through our divider).

What is not built or not met yet is listed in `UNMET.md`, which CI prints.

### The dividers against the kit

From `reports/figures.md` (`make report` at commit e003cf0) and `reports/toggle.md` (`make toggle`
at commit f38db1b), on the extracted netlists; the kit's divide-by-two is `sg13g2_dfrbp_1` with
`sg13g2_inv_1` from Q to D, extracted from the kit's GDS the same way:

| typ (mos_tt, 1.2 V, 27 C) | stqa_tspc_div2_1 | stqa_div2_1 | kit dfrbp_1 + inv_1 |
|---|---|---|---|
| area um2 | 19.958 | 38.102 | 58.061 |
| CLK->Q rise / fall ns (0.0186 ns, 0.001 pF) | 0.0838 / 0.1256 | 0.1921 / 0.1871 | 0.2166 / 0.2071 |
| energy per input cycle at 1 GHz fJ | 28.9 | 51.9 | 79.0 |
| highest input rate MHz, tt 27 C / worst corner | 4593 / 2726 | 2288 / 1310 | not searched |
| lowest input rate kHz, tt 27 C / worst corner | 4.4 / 1470 | none above the 0.1 kHz floor | not searched |

The TSPC divider's dynamic nodes leak away below its lowest rate and it stops dividing; the
static one divides at the floor at every corner. Both tables hold all three corners.

## Two commands on a fresh machine

```
make setup all     # install what is used; build the cell, run stqa and every gate on it, place
                   # and route the demonstrator, write build/reports/figures.md, and compare the
                   # fresh LEF, Verilog model and figures report with the committed ones
make test          # run the tests (this is what CI runs)
```

`make all` runs its steps one after another (`ALL_STEPS` in the Makefile, driven by
`tools/steps.py`) and prints a line as each starts and ends, and while one runs at least every
`ci.progress_every_s` seconds of `spec/spec.yaml`, so it never sits silent without naming the step:

```
[8/14] block-ci: starts, 34 s elapsed
[8/14] block-ci: running, 64 s elapsed
[8/14] block-ci: running, 94 s elapsed
[8/14] block-ci: done, 115 s elapsed
```

The steps: `cells`, `signoff`, `simcheck` (extraction first), `lef`, `verilog`, `stqa-check`,
`kitxor`, `block-ci`, `char-report`, `lowfreq-check`, `block-kitff`, `pictures`, `figures` and
`check-views`.
`make all` does not characterise the cell: the block and the reports read the committed
Liberty files, and `make char` (run by the tests) makes a fresh pair. Nor does it search the
lowest clock frequency (`make lowfreq`): it re-checks the committed `reports/lowfreq.md` with
the independent bench, as CI does. `block-kitff` places and routes the same block with the kit's
`sg13g2_dfrbpq_1` in place of our flip-flop for comparison; any negative slack it prints belongs
to that comparison run, not to our block.

`.ci/run` runs `tools/setup.sh` (the same as `make setup`) and then `make test`, which prints
`UNMET.md` and runs pytest over `tests/`. The tests build what they need through the Makefile,
so they also run on a fresh clone without `make all`. After the tests `.ci/run` fails when any
tracked file has changed (`git status --porcelain --untracked-files=no`, the changed files
printed), and it prints its own wall time against the specification's limit
(`ci.wall_limit_min`, 60 minutes) and fails when over it (`tools/ci_check.py`).

### Power-up state of the dividers

`stqa_tspc_div2_1` has no reset input. In silicon it starts at either phase, and it divides from
its first clock edges whichever state it powers up in. Its Verilog model
(`views/verilog/stqa_cells.v`) assumes Q = 0 at time 0 (an `initial` statement), so a gate-level
simulation never stays at X; a design that needs a known phase must set it elsewhere (for
example with a reset on the flip-flops the divided clock drives). The extracted-netlist check
(`make simcheck`) therefore aligns the model on the cell's first sampled Q before it compares.

`stqa_div2_1` has an active-low asynchronous reset: Q is 0 while RESET_B is low. Its Verilog model
makes no power-up assumption: Q is X until the first reset, as a flip-flop's, and a design
must reset it before it uses Q.

### How long it takes, and how many cores

`make clean; taskset -c 2-7 make all` (default cores: `BLOCK_CORES=4`, `CHAR_JOBS=3`) took
3 min 33 s (213 s) from an empty `build/` at commit 930224c, on six cores of an 8-core machine
while another job ran on the other two; the lines above are from that run. `make all` runs the
PRBS flow twice (ours and the kit flip-flop comparison).

The cores a run uses are set by make variables (on the command line or in the environment;
`make test` passes them on to the steps the tests run):

| variable | default | what |
|---|---|---|
| `BLOCK_CORES` | 4 | threads of the OpenROAD flow (`NUM_CORES`) for the block and the comparison run |
| `CHAR_JOBS` | 3 | ngspice runs at once in `make char`, `make char-indep`, `make lowfreq` and `make lowfreq-check` (one thread each) |
| `TOGGLE_JOBS` | 2 | searches (one ngspice run each at a time, one thread) at once in `make toggle`, and runs at once in `make toggle-check` |

The kit DRC of the routed block always runs 3 KLayout processes
(`block/prbs7/scripts/drc_block.py`); the cell's DRC, LVS and extraction run one process each,
and pytest runs one test at a time. On a 2-core machine: `make all BLOCK_CORES=2 CHAR_JOBS=2`.
`.ci/run` sets `CHAR_JOBS` and `TOGGLE_JOBS` to the machine's number of cores (`nproc`) unless
they are set already.

### Where the results land

| what | where |
|---|---|
| the cell's layout | `build/cells/stqa_tspc_dff_1.gds` |
| the routed block | `build/block/results/ihp-sg13g2/prbs7/base/6_final.gds` (and `6_final.v`, `6_final.spef`) |
| the block summary (step results, size, slacks at typ, slow and fast, the comparison run) | `build/block/report.md`; wall times of the block's steps in `build/block/times.md`, the flow's log in `build/block/flow.log` |
| the comparison run with the kit's flip-flop | `build/block/kitff/` and `build/block/results/ihp-sg13g2/prbs7/kitff/` |
| the figures report | `build/reports/figures.md` |
| pictures of the cells and the routed block | `build/reports/*.png`, drawn by `make pictures` (run by `make report` and `make all`) |
| fresh views | `build/views/lef/stqa.lef`, `build/views/lib/*.lib`, `build/views/verilog/stqa_cells.v` |
| sign-off results | `build/signoff/<gate>/<cell>/`, extraction in `build/pex/` |

To open a layout with the kit's layer colours and names (KLayout, the kit's layer properties):

```
klayout -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/cells/stqa_tspc_dff_1.gds
klayout -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/block/results/ihp-sg13g2/prbs7/base/6_final.gds
```

### What stqa judges

`bin/stqa --gds X.gds --lef X.lef [--cdl ..] [--lib ..] [--verilog ..] [--spec ..]` prints one
`FINDING` line a finding (rule, cell, item, measured value, limit), one `stqa: access` line a
signal pin with its number of access points, and a summary; exit 0 clean, 1 with findings, 2 on
an input it cannot read, 3 when the checker itself fails. Every value comes from the rule table
`stqa/rules.yaml` (one row a rule, citing the Layout Rules or the kit view it was measured from;
`kit_measured` says what the kit's cells show). The rules, by family:

| family | rules | module |
|---|---|---|
| row and rails | BOUNDARY_LAYER, MFG_GRID, CELL_ORIGIN, ROW_HEIGHT, SITE_WIDTH, RAIL_* | `stqa/check.py` |
| LEF against the layout | LEF_* (class, site, symmetry, origin, size, pins, OBS, antenna areas, supply pins) | `stqa/check.py` |
| NWell and pSD at the cell boundary | TEMPLATE_* (NWell reach past the side edges, its lower edge and top, pSD bands and reach, pSD kept inside or out of the NMOS half, the only layers that may cross a side edge) | `stqa/families/template.py` |
| pins on routing tracks | ACCESS_POINTS (a Via1 landing with the Layout Rules' enclosures inside the pin shape, centred on a crossing of the kit technology LEF's Metal1 and Metal2 tracks) | `stqa/families/access.py` |
| labels, layout side | LABELS_* (label off its pin shape, renamed, on the wrong layer, pin shape without a label, two names on one shape) | `stqa/families/labels.py` |
| tap policy | TAPS_* (the specification's `taps: own` or `tapless`; ntap and ptap joined to their rails; latch-up distances LU.a/LU.b) | `stqa/families/taps.py` |
| views agree | VIEWS_* (LEF, CDL, Liberty files and Verilog model: same cells, pins, directions, port order, supply pins, area = LEF SIZE) | `stqa/views.py` |

Each rule has planted cases in `tests/cases/stqa/` (made under `build/` by the tests): one grid
step past each limit on each side, one item failing while the others pass, and cases at the
limit that pass. `make stqa-check` runs every rule on our cells with the committed views;
`make stqa-kit-report` runs them over the kit's 84 cells with each of its six Liberty files and
writes `reports/stqa_kit.md` (through `make views`): every finding with its measured value and
limit, each pin's access points, and where the kit's cells differ from the Layout Rules.

### stqa findings in KLayout's marker browser

`bin/stqa --gds X.gds --lef X.lef --rdb OUT.lyrdb` (and `bin/stqa --kit-lib --rdb OUT.lyrdb`) also
writes its findings as a KLayout marker database (`stqa/rdb.py`): one category a rule of
`stqa/rules.yaml` (its description: the rule's `checks` text and its source), one cell a checked
cell, one item a finding with its boxes and the text `item: measured (limit)`; a finding with no
place of its own (a LEF keyword) marks the cell's prBoundary and says so. `make stqa-check` writes
`build/stqa/<cell>.lyrdb`, `make stqa-kit-report` `build/reports/stqa_kit.lyrdb`. Open one over
its layout (Tools > Marker Browser lists the items by rule and cell):

```
klayout -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/cells/stqa_tspc_dff_1.gds -m build/stqa/stqa_tspc_dff_1.lyrdb
```

`stqa/rdb.py` reads a database back strictly (`read_findings`); the tests compare the planted
cases' database item for item with the text findings, and damaged copies must fail.

`make stqa-bench` runs stqa and the kit's DRC (`run_drc.py` with `--no_density --density_thr=1
--mp=1`, extra rules on, one run per cell) over the kit's whole `sg13g2_stdcell` GDS in one go and
prints both wall times and their ratio into `build/reports/stqa_bench.md` (a benchmark, not a test;
`STQA_BENCH_DRC_JOBS=2` runs two cells' DRC at a time). Any failure to run (a missing or garbled
input, a DRC crash) fails it. One run, `make stqa-bench STQA_BENCH_DRC_JOBS=2` at commit 4baa1ee
(its stamp says "with uncommitted changes": this README only), on an 8-core machine that other
jobs loaded (load average 6 at the end): stqa 1.5 s wall for the 84 cells; the kit DRC 898.6 s
wall (its 84 runs add up to 1790.7 s); ratio 597 (wall) and 1190 (the DRC runs added up, as one
process). The DRC gave one item, pSD.k (min. pSD area), in the lone `sg13g2_fill_1`.

### Pictures

`make pictures` (part of `make report` and `make all`) draws each cell and the routed block with
KLayout's LayoutView in batch, in the kit's layer colours (`tools/snapshot.py`), into
`build/reports/`; `make views` copies them into `reports/`, and a test compares the committed
pictures with fresh ones pixel for pixel.

![stqa_tspc_dff_1](reports/stqa_tspc_dff_1.png)

![stqa_tspc_div2_1](reports/stqa_tspc_div2_1.png)

![prbs7_par, placed and routed](reports/prbs7_par.png)

### Committed views are judged, never rewritten

Every step writes what it makes under `build/`. The committed views (`views/lef/stqa.lef`,
`views/lib/*.lib`, `views/verilog/stqa_cells.v`) and reports (`reports/figures.md`,
`reports/lowfreq.md`, `reports/stqa_kit.md`, the pictures) change only by

```
make views         # fresh LEF, Liberty, Verilog model, block sources, lowest-frequency report and
                   # reports, copied over the committed ones in that order; review `git diff`, commit
```

which no test calls (`make views-lef`, `views-lib`, `views-verilog`, `views-lowfreq`,
`views-report` do one kind). The tests compare each committed file with a fresh one (`tools/views.py`, `make
check-views`): the LEF and the Verilog model (made from the committed typ Liberty) to the
character, each Liberty within `tolerances.liberty_vs_fresh` of a fresh characterisation, and
`reports/figures.md` to the character except its one stamp line, which names the command and
commit that made it. The report holds no wall times or dates, so it repeats from run to run.
`reports/lowfreq.md` is the one report CI does not remake (its search takes minutes): CI
re-checks its figures with the independent bench instead (`tests/test_lowfreq.py`).

## The steps (one make target each)

Every step runs over the cells of `spec/spec.yaml` (`cells:`, in its order; `python -m stqa.spec
cells` prints them, and a step fails when none can be read). A cell is three files: its layout
script `cells/layout/<cell>.py`, its hand-written schematic `cells/netlist/<cell>.cdl` and its
entry in `spec/spec.yaml`, whose `kind` (dff, div2, div2_reset, div23: `stqa/spec.py` KINDS) picks
what characterisation measures, the Verilog model, the simulation check's bench, the planted
faults that apply (`faults/list.yaml` applies_to) and the lowest-frequency search; a step that
does not implement a cell's kind stops, naming the kind (`tests/test_cell_kinds.py`;
`tests/test_scratch_cell.py` adds a cell to a copy of the tree and follows it through the steps).
Kinds dff, div2 and div2_reset are implemented; div23 is not.
`make char-cells` shows what `make char` and `make lowfreq` would
run for each cell.

| target | what it does |
|---|---|
| `make cells` | draws `build/cells/<cell>.gds` from `cells/layout/<cell>.py` for every cell, one short script a cell on the drawing module `cells/draw.py` (row template, design rules with their rule ids, device rows, contacts, rails, pins and access points) |
| `make signoff` | for each cell: kit DRC of the lone cell (extra rules on, no density), kit LVS against the hand-written schematic with a port-order term, kit DRC of a three-row abutment array beside kit cells |
| `make pex simcheck` | Magic extraction with coupling capacitance; the extracted netlist in ngspice at typ, slow and fast against the committed Verilog model in Icarus under one fixed stimulus |
| `make lef` | `build/views/lef/stqa.lef` from the layout |
| `make char` | ngspice characterisation at every corner of the specification into `build/views/lib/` |
| `make verilog` | `build/views/verilog/stqa_cells.v`, the Verilog model with its delays from the committed typ Liberty |
| `make stqa-check` | stqa on our cells with the committed LEF, and its views rules over the committed CDL, Liberty and Verilog (they name the same cells, pins, directions, area and port order), a marker database a cell in `build/stqa/`; `make stqa-kit-report` runs it over the kit's `sg13g2_stdcell` into `build/reports/stqa_kit.md` (every finding by rule, and where the kit's cells differ from the Layout Rules) and `build/reports/stqa_kit.lyrdb` |
| `make stqa-bench` | stqa against the kit's DRC over the kit's `sg13g2_stdcell`: both wall times and their ratio in `build/reports/stqa_bench.md` (a benchmark: neither `make all` nor the tests run it in full) |
| `make pictures` | a PNG of each cell and of the routed block in `build/reports/` |
| `make kitxor` | Activ, GatPoly and Metal1 of our cell XORed against every kit cell: no kit cell may be equal |
| `make block-ci` | the PRBS block: RTL and netlist simulation, OpenROAD flow, OpenSTA at typ, slow and fast (a verdict per corner and kind), the CLK->Q figures STA read for the worst paths' flip-flops against the independent bench (`block-indep`), kit DRC and LVS of the routed GDS, simulation of the routed netlist, `build/block/report.md` |
| `make lowfreq` | `build/reports/lowfreq.md`: how long each state holds with the clock stopped, and the lowest clock frequency searched over every state and transition, the flip-flop wired as a divide-by-two with the kit's inverter among them, at typ and slow (spec lowfreq.corners; not fast, see char/README.md) (char/retention.py; about 5 minutes with 3 jobs, not run by `make all` or CI) |
| `make lowfreq-check` | the committed `reports/lowfreq.md` against the independent bench (char/indep/run_lowfreq.py): every case passes at the figure x 1.03, the limiting case fails at x 0.97, each retention time within 5 % |
| `make toggle` | `build/reports/toggle.md`: the highest and the lowest input frequency at which each entry of the specification's `toggle` section (stqa_tspc_dff_1 wired as a divide-by-two with the kit's inverter, stqa_tspc_div2_1 dividing by itself) divides correctly with full swing, at tt/ss/ff x -40/27/125 C, on the extracted netlists (char/toggle.py; about 10 minutes with `TOGGLE_JOBS=6` for the two cells on a shared 8-core machine, not run by `make all` or CI); `make views-toggle` (part of `make views`) copies it to `reports/toggle.md` |
| `make toggle-check` | the committed `reports/toggle.md` re-simulated (tests/test_toggle.py): at each cell's worst highest rate x 0.97 divides and x 1.03 fails, at its worst lowest rate x 1.03 divides and x 0.97 fails |
| `make report` | `build/reports/figures.md`: cell size, timing against the kit's flip-flops, the lowest clock frequency (quoted from `reports/lowfreq.md`), block figures (with the kit flip-flop comparison run, `make block-kitff`), stamped with command and commit |
| `make check-views` | the committed LEF, Verilog model and figures report against the fresh ones in `build/` |
| `make views` | the one target that writes tracked files (see above) |

## Planted faults

`faults/list.yaml` is the fixed list of damages that every CI run applies to copies of the views
of every cell, each expected to be caught by a named gate (`tests/test_faults.py`). Every module
in `faults/` says in its first line that it is a deliberate test bug, and `faults/` imports
nothing from `tests/`. The faults are:

- a Metal1 gap one grid step below M1.b (DRC);
- a gate node's only contact removed (LVS);
- the D and CLK labels swapped (LVS);
- the LEF rectangles of pin D moved off the pin (stqa);
- the CLK->Q cell_rise table halved (Liberty against a fresh characterisation);
- the W and the L of one MOS device each scaled by 1 + 1.2e-6 and by 1 - 1.2e-6, just past the
  kit LVS's relative tolerance of 1e-6. These are caught by LVS alone: the other gates that read
  the schematic (the schematic header check, the characterisation's and the independent bench's
  netlist readers, and simcheck on the schematic) all pass these copies;
- two ports swapped on the `.SUBCKT` line: the two inputs, the output with an input, and VDD with
  VSS. The LVS gate's port-order term catches them; the kit's LVS itself passes them, and the
  schematic header check, both netlist readers and simcheck refuse them too.

The block's LVS reads the same schematic and is not run on these copies. The LVS gate's tests
run the same W and L nudges just inside the tolerance (1 +- 0.95e-6), where LVS passes. Each
gate's own tests add cases just past its limits and garbled or missing inputs.

## Conventions

- All figures that tests compare with come from `spec/spec.yaml`: corners (typ: mos_tt,
  1.20 V, 27 C; slow: mos_ss, 1.08 V, 125 C; fast: mos_ff, 1.32 V, -40 C), the input-waveform convention (ideal source,
  linear ramp whose 20-80 % time is the table slew; delays at 50 %, slews 20-80 %), tolerances,
  the declared pin order, and the block's clock, port drive and load, derates, limits and
  corner-RC pairs. Row geometry lives in the stqa rule table, `stqa/rules.yaml`.
- Figures quoted about the library are in `reports/figures.md`, which names the command and
  commit that made them in its stamp line.
- Extraction uses Magic (capacitance with coupling), not klayout-pex: Magic is on the machine
  and needs no separate Python 3.12 environment.

## Layout of the repository

| folder | what |
|---|---|
| `spec/spec.yaml` | the specification: corners, input-waveform convention, tolerances, pin order, block clock, derates, limits, corner-RC pairs |
| `stqa/` | the row checks and their rule table |
| `cells/` | layout scripts (klayout.db, no PCells) and hand-written schematics |
| `views/` | committed LEF, Liberty and Verilog views (written only by `make views`) |
| `reports/` | committed reports: `figures.md`, `stqa_kit.md` (written only by `make views`) |
| `signoff/` | gates: kit DRC, kit LVS with port-order check, abutment array, extraction and simulation check |
| `char/` | ngspice characterisation and the independent check bench |
| `block/prbs7/` | the demonstrator block |
| `faults/` | planted faults (deliberate test bugs applied to copies) and their fixed list |
| `tests/` | pytest; self-made inputs in `tests/cases/`, inputs taken from elsewhere in `tests/fixtures/` |
| `tools/` | setup, the LEF generator, the figures report, the views comparison (`views.py`), `make all`'s step driver (`steps.py`), CI's own checks (`ci_check.py`) |

Generated output (GDS, extraction, run folders, fresh views and reports) goes to `build/`, which
is not committed.

## Environment

The EDA tools and the kit come with the machine: KLayout (Python module in `$PYTHON_EXE`),
Magic, netgen, ngspice, Icarus Verilog, Yosys, OpenROAD-flow-scripts (`$FLOW_HOME`), OpenSTA.
`tools/setup.sh` installs pytest into `$PYTHON_EXE` and fails if a tool or the kit is missing.
