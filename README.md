# stqa

Row-ready standard-cell work for the IHP SG13G2 kit (`ihp-sg13g2` under `$PDK_ROOT`):

1. **stqa**, klayout.db Python checks that say whether a cell drops into a 3.78 um
   `sg13g2_stdcell` row beside the kit's own cells. All values come from one rule table,
   `stqa/rules.yaml`, one row a rule, each citing the kit document's title and section.
2. **A TSPC divider library** that proves it. Built so far: `stqa_tspc_dff_1`, a positive-edge
   true-single-phase-clock D flip-flop, drawn by a klayout.db script, with a hand-written
   schematic, LEF, Liberty (typ and slow) and Verilog views.
3. **The demonstrator**: the parallel 2^7-1 PRBS generator of "A 60 mW per Lane, 4 x 23-Gb/s
   2^7-1 PRBS Generator" (E. Laskin, S. P. Voinigescu), section "PRBS Generator Design", placed
   and routed with OpenROAD-flow-scripts using our flip-flop.

What is not built or not met yet is listed in `UNMET.md`, which CI prints.

## Two commands on a fresh machine

```
make setup all     # install what is used; build the library, run stqa and every gate on it,
                   # place and route the demonstrator, and write reports/figures.md
make test          # run the tests (this is what CI runs)
```

`.ci/run` runs `tools/setup.sh` (the same as `make setup`) and then `make test`, which prints
`UNMET.md` and runs pytest over `tests/`. The tests build what they need through the Makefile,
so they also run on a fresh clone without `make all`.

## The steps (one make target each)

| target | what it does |
|---|---|
| `make cells` | draws `build/cells/stqa_tspc_dff_1.gds` from `cells/layout/stqa_tspc_dff_1.py` |
| `make signoff` | kit DRC of the lone cell (extra rules on, no density), kit LVS against the hand-written schematic with a port-order term, kit DRC of a three-row abutment array beside kit cells |
| `make pex simcheck` | Magic extraction with coupling capacitance; the extracted netlist in ngspice at typ and slow against the Verilog model in Icarus under one fixed stimulus |
| `make lef` | `views/lef/stqa.lef` from the layout |
| `make char verilog` | ngspice characterisation at every corner of the specification into `views/lib/`, and the Verilog model's delays from the typ Liberty |
| `make stqa-check` | stqa on our cells; `make stqa-kit-report` runs it over the kit's `sg13g2_stdcell` into `reports/stqa_kit.md` |
| `make kitxor` | Activ, GatPoly and Metal1 of our cell XORed against every kit cell: no kit cell may be equal |
| `make block-ci` | the PRBS block: RTL and netlist simulation, OpenROAD flow, OpenSTA at typ and slow, kit DRC and LVS of the routed GDS, simulation of the routed netlist |
| `make report` | `reports/figures.md`: cell size, timing against the kit's flip-flops, retention, block figures, stamped with command and commit |

## Planted faults

`faults/list.yaml` is the fixed list of damages that every CI run applies to copies of the
views of every cell, each expected to be caught by a named gate (`tests/test_faults.py`; each
damage script says in its first line that it is a deliberate test bug): a Metal1 gap one grid
step below M1.b (DRC), a gate node's only contact removed (LVS), the D and CLK labels swapped
(LVS), the LEF rectangles of pin D moved off the pin (stqa), the CLK->Q cell_rise table halved
(Liberty against a fresh characterisation), one W scaled by 1 + 1.5e-6 (LVS alone) and CLK and
D swapped on the `.SUBCKT` line (LVS port-order term alone). Each gate's own tests add cases
just past its limits and garbled or missing inputs.

## Conventions

- All figures that tests compare with come from `spec/spec.yaml`: corners (typ: mos_tt,
  1.20 V, 27 C; slow: mos_ss, 1.08 V, 125 C), the input-waveform convention (ideal source,
  linear ramp whose 20-80 % time is the table slew; delays at 50 %, slews 20-80 %), tolerances,
  the declared pin order, and the block's clock, port drive and load, derates, limits and
  corner-RC pairs. Row geometry lives in the stqa rule table, `stqa/rules.yaml`.
- Figures quoted about the library are in `reports/figures.md`, which names the command and
  commit that made them.
- Extraction uses Magic (capacitance with coupling), not klayout-pex: Magic is on the machine
  and needs no separate Python 3.12 environment.

## Layout of the repository

| folder | what |
|---|---|
| `spec/spec.yaml` | the specification: corners, input-waveform convention, tolerances, pin order, block clock, derates, limits, corner-RC pairs |
| `stqa/` | the row checks and their rule table |
| `cells/` | layout scripts (klayout.db, no PCells) and hand-written schematics |
| `views/` | committed LEF, Liberty and Verilog views |
| `signoff/` | gates: kit DRC, kit LVS with port-order check, abutment array, extraction and simulation check |
| `char/` | ngspice characterisation and the independent check bench |
| `block/prbs7/` | the demonstrator block |
| `faults/` | planted faults (deliberate test bugs applied to copies) and their fixed list |
| `tests/` | pytest; self-made inputs in `tests/cases/`, inputs taken from elsewhere in `tests/fixtures/` |

Generated output (GDS, extraction, run folders) goes to `build/`, which is not committed.

## Environment

The EDA tools and the kit come with the machine: KLayout (Python module in `$PYTHON_EXE`),
Magic, netgen, ngspice, Icarus Verilog, Yosys, OpenROAD-flow-scripts (`$FLOW_HOME`), OpenSTA.
`tools/setup.sh` installs pytest into `$PYTHON_EXE` and fails if a tool or the kit is missing.
