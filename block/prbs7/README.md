# prbs7_par: parallel 2^7-1 PRBS generator (the demonstrator block)

Source: A 60 mW per Lane, 4 x 23-Gb/s 2^7-1 PRBS Generator (E. Laskin, S. P. Voinigescu),
section PRBS Generator Design. Sequence x^7 + x^6 + 1 (s[n] = s[n-6] ^ s[n-7], the paper's serial
LFSR); 8 flip-flops, 8 XOR2; lane k holds bit t + 16 k at clock cycle t (the paper's bits 0, 16,
32, ... 112 in one cycle, 1, 17, 33, ... 113 in the next).

| file | what |
|---|---|
| `derive_taps.py` -> `taps.json` | brute-force search of the XOR2 taps and the load state (`--check`) |
| `gen_netlist.py` -> `rtl/prbs7_par.v` | structural netlist: stqa_tspc_dff_1, sg13g2_xor2_1, sg13g2_or2_1, sg13g2_nor2b_1 |
| `rtl/prbs7_par_rtl.v` | behavioural model |
| `prbs7ref.py` | serial reference model and the checker of the bench output |
| `tb/tb_prbs7.v` | Icarus bench (one line a cycle) |
| `scripts/gen_sdc.py` -> `constraint.sdc` | SDC generated from spec/spec.yaml `block` |
| `config.mk`, `scripts/post_cts.tcl` | ORFS design configuration |
| `scripts/sta_block.py`, `drc_block.py`, `lvs_block.py`, `sim.py`, `check_final.py` | the gates |
| `scripts/indep_block.py` | the CLK->Q figures STA read for the worst paths against the independent bench |
| `scripts/block_report.py` | `build/block/report.md` (statuses, size, slacks) and `build/block/times.md` (wall times) |

Taps found (each the only XOR2 of two lanes that works): lane k <- q[k+1] ^ q[k+2] for k = 0..5,
lane 6 <- q[0] ^ q[2], lane 7 <- q[1] ^ q[3]. The 8 lanes span only 7 dimensions: a state is
a set of phases of one sequence only if q[0] ^ q[1] ^ q[7] = 0.

Load: a 1-cycle `load` pulse writes 1111111 into lanes 0..6 (sg13g2_or2_1: d = x | load) and 0
into lane 7 (sg13g2_nor2b_1: d = x & !load). An OR2 on every lane would load all ones, which is
not a valid state, and the next state after it is all zeros, where the generator stays. The
gates force every D from `load` alone, so the lanes are known after the pulse even in a 4-state
simulation where the flip-flops start unknown (X ^ X stays X without them); in silicon
the power-up state is arbitrary and may be the all-zero state.

Clock: the flip-flops are clocked directly by the port `clk`: CTS runs, and the buffers it
inserts are removed again by `scripts/post_cts.tcl`; STA checks that every flip-flop's CLK is on
net `clk`.

STA (`scripts/sta_block.py`) gives its verdict per corner and per kind (setup, hold), one line
a corner. For the flip-flop whose CLK->Q arc starts each worst setup and hold path it records
what OpenSTA's delay calculation read from our Liberty: the input slew at CLK, the load (the
effective capacitance) and the delay before derating. `scripts/indep_block.py` simulates each of
those arcs with the independent bench (char/indep/run_indep.py) on the extracted netlist at the
same slew and load, and compares within the specification's `tolerances.independent_vs_table`.

The block report (`build/block/report.md`, copied into `reports/figures.md`) holds only what
repeats from run to run; the wall times of the steps go to `build/block/times.md`.

The comparison run (`make block-kitff`) places the same block with the kit's flip-flop
sg13g2_dfrbpq_1 in place of ours. It is not the block's sign-off: its slacks, negative ones
included, belong to the kit flip-flop in that comparison, not to our block, and its STA says so.

Make targets (mk/block.mk): `block-sources block-rtl-sim block-netlist-sim block-flow block-sta block-indep
block-drc block-lvs block-gl-sim`, all together `block-ci`; `block-report`; `block-kitff` (scratch
comparison with the kit's flip-flop, build/ only); tests: `make test-block`.
