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
make setup all     # install what is used, build the library and run stqa and the sign-off gates on it
make test          # run the tests (this is what CI runs)
```

`.ci/run` runs `tools/setup.sh` (the same as `make setup`) and then `make test`.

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
