#!/usr/bin/env python3
"""Run the Icarus bench tb/tb_prbs7.v on one design view of prbs7_par and check its output.

  sim.py --out DIR --dut rtl/prbs7_par_rtl.v                      (behavioural RTL)
  sim.py --out DIR --dut NETLIST.v --dut views/verilog/stqa_cells.v --kit   (gate level)

--kit adds the kit's standard-cell Verilog models. The clock period is the specification's
(block.clock.period_ns). The output is checked by prbs7ref.check (per-lane period 127 and not
shorter, the 8 phases, the serial reference model, the load pulse). Writes DIR/sim.out and
DIR/result.json; exit 0 only if every check passed. A missing file, a compile error, a crash
or a time-out fails.
"""
import argparse
import json
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
BLOCK = HERE.parent
ROOT = BLOCK.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(BLOCK))
from stqa import spec as stqa_spec  # noqa: E402
import prbs7ref  # noqa: E402

TB = BLOCK / "tb" / "tb_prbs7.v"


def kit_verilog():
    d = stqa_spec.kit_root() / "libs.ref" / stqa_spec.load()["kit"]["stdcell_lib"] / "verilog"
    files = sorted(d.glob("*.v"))
    if not files:
        raise SystemExit(f"no kit Verilog models in {d}")
    return files


def run(out, duts, kit, timeout=120):
    out.mkdir(parents=True, exist_ok=True)
    srcs = [TB] + [Path(d) for d in duts] + (kit_verilog() if kit else [])
    missing = [str(s) for s in srcs if not s.is_file()]
    if missing:
        raise prbs7ref.BenchError(f"missing source(s): {missing}")
    period = stqa_spec.load()["block"]["clock"]["period_ns"]
    vvp = out / "tb.vvp"
    if vvp.exists():
        vvp.unlink()
    cmd = ["iverilog", "-g2005", f"-DCLK_PERIOD={period}", "-s", "tb_prbs7", "-o", str(vvp)]
    cmd += [str(s) for s in srcs]
    c = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
    (out / "compile.log").write_text(" ".join(cmd) + "\n" + c.stdout + c.stderr)
    if c.returncode != 0 or not vvp.is_file():
        raise prbs7ref.BenchError(f"iverilog failed (exit {c.returncode}): {c.stderr[-2000:]}")
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=timeout)
    (out / "sim.out").write_text(r.stdout)
    (out / "sim.err").write_text(r.stderr)
    if r.returncode != 0:
        raise prbs7ref.BenchError(f"vvp exit {r.returncode}: {r.stderr[-2000:]}")
    res = prbs7ref.check(r.stdout)
    res["sources"] = [str(s) for s in srcs]
    res["clock_period_ns"] = period
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--dut", action="append", required=True)
    ap.add_argument("--kit", action="store_true")
    a = ap.parse_args(argv)
    res_file = a.out / "result.json"
    if res_file.exists():
        res_file.unlink()
    try:
        res = run(a.out, a.dut, a.kit)
    except (prbs7ref.BenchError, subprocess.TimeoutExpired) as e:
        print(f"FAIL: {e}", file=sys.stderr)
        return 1
    res["status"] = "PASS"
    res_file.write_text(json.dumps(res, indent=1) + "\n")
    print(f"PASS: {res['cycles_checked']} cycles, lane periods {res['lane_periods']}, "
          f"reference phase {res['reference_phase']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
