"""What the sign-off gate tests share: the cells under test (every cell of spec/spec.yaml, built
by `make cells`), a runner of gate commands with at most WORKERS at once, and stand-in kit
scripts that misbehave in one chosen way each."""
import json
import os
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent.parent
sys.path.insert(0, str(HERE))
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
import make_cases  # noqa: E402
from faults.damage_netlist import cell_subckt_text  # noqa: E402
from stqa import spec  # noqa: E402

PY = os.environ.get("PYTHON_EXE") or sys.executable
WORKERS = 2  # kit runs (KLayout) at once in these tests


@dataclass
class Subject:
    cell: str
    gds: Path
    cdl: Path
    pins: list          # None: the gate reads spec.yaml cells.<cell>.pins
    inputs: tuple       # two input pin names, for the label swap


OUR_CELL = "stqa_tspc_dff_1"


def spec_cells():
    """The cells of spec/spec.yaml, in its order."""
    return list(spec.load()["cells"])


def cell_subject(cell):
    """A cell of the specification, built through the project's Makefile (a fresh clone
    works): build/cells/<cell>.gds and the committed cells/netlist/<cell>.cdl. Its two label-swap
    inputs are the specification's first two input pins."""
    r = subprocess.run(["make", "--no-print-directory", "cells"], cwd=ROOT,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert r.returncode == 0, f"make cells failed:\n{r.stdout[-3000:]}"
    gds = ROOT / "build" / "cells" / f"{cell}.gds"
    cdl = ROOT / "cells" / "netlist" / f"{cell}.cdl"
    assert gds.is_file() and cdl.is_file(), (gds, cdl)
    c = spec.load()["cells"][cell]
    inputs = tuple(p for p in c["pins"] if c["directions"][p] == "input")[:2]
    return Subject(cell, gds, cdl, None, inputs)


def our_subject():
    """The flip-flop stqa_tspc_dff_1 (cell_subject)."""
    return cell_subject(OUR_CELL)


def kit_subject(cell, workdir, inputs=("D", "CLK")):
    """A kit cell read in place and copied to its own GDS/CDL under build/ (development and
    cross-check runs only; nothing of it is committed). Its declared pin order is the kit CDL's."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    gds = make_cases.extract_kit_cell(cell, workdir / f"{cell}.gds")
    cdl = workdir / f"{cell}.cdl"
    text = cell_subckt_text(make_cases.kit_stdcell_cdl(), cell)
    cdl.write_text(text)
    pins = text.split("\n")[0].split()[2:]
    return Subject(cell, gds, cdl, pins, inputs)


def workdir(name):
    d = ROOT / "build" / "signoff" / "tests" / name
    d.mkdir(parents=True, exist_ok=True)
    return d


def run_gate(args, run_dir, summary_name, timeout=1200):
    """Run `python -m signoff.<gate> ...`; return (exit code, summary dict or None, stdout)."""
    r = subprocess.run([PY, "-m", *args], cwd=ROOT, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True, timeout=timeout)
    f = Path(run_dir) / summary_name
    s = json.loads(f.read_text()) if f.is_file() else None
    return r.returncode, s, r.stdout


def run_parallel(jobs, workers=WORKERS):
    """jobs: {name: callable()} -> {name: result}, at most `workers` at once."""
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {k: ex.submit(f) for k, f in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


# ------------------------------------------------------------------ stand-in kit scripts

_FAKE_COMMON = '''
import sys, os
from pathlib import Path
MODE = {mode!r}
args = dict(a[2:].split("=", 1) for a in sys.argv[1:] if a.startswith("--") and "=" in a)
run_dir = Path(args["run_dir"])
run_dir.mkdir(parents=True, exist_ok=True)
'''

_FAKE_DRC = _FAKE_COMMON + '''
stem = Path(args["path"]).name.split(".")[0]
cell = args["topcell"]
db = run_dir / f"{{stem}}_{{cell}}_full.lyrdb"
ITEM = ("<item><tags/><category>'M1.b'</category><cell>" + cell +
        "</cell><visited>false</visited><multiplicity>1</multiplicity><values/></item>")
def lyrdb(items):
    return ("<?xml version='1.0' encoding='utf-8'?>\\n<report-database><description/>"
            "<original-file/><generator/><top-cell>" + cell + "</top-cell><tags/>"
            "<categories><category><name>M1.b</name><description>M1.b space</description>"
            "<categories/></category></categories><cells><cell><name>" + cell +
            "</name></cell></cells><items>" + items + "</items></report-database>\\n")
MAIN = "KLayout DRC run for tables 'main' completed in 1 seconds"
MAXI = "KLayout DRC run for maximum ruleSet completed in 1 seconds"
PASS = "KLayout DRC Check Passed: No DRC violations detected in the layout."
if MODE == "crash":
    raise RuntimeError("stand-in kit script crashing")
if MODE == "hang":
    import time; time.sleep(60); sys.exit(0)
if MODE == "no_db":
    print(MAIN); print(MAXI); print(PASS); sys.exit(0)
if MODE == "garbled_db":
    db.write_text(lyrdb("")[:120]); print(MAIN); print(MAXI); print(PASS); sys.exit(0)
if MODE == "exit0_with_items":
    db.write_text(lyrdb(ITEM)); print(MAIN); print(MAXI); print(PASS); sys.exit(0)
if MODE == "no_maximal":
    db.write_text(lyrdb("")); print(MAIN); print(PASS); sys.exit(0)
if MODE == "no_verdict_line":
    db.write_text(lyrdb("")); print(MAIN); print(MAXI); sys.exit(0)
if MODE == "items_no_violated_line":
    db.write_text(lyrdb(ITEM)); print(MAIN); print(MAXI); sys.exit(1)
if MODE == "all_good":
    db.write_text(lyrdb("")); print(MAIN); print(MAXI); print(PASS); sys.exit(0)
raise SystemExit("unknown mode " + MODE)
'''

_FAKE_LVS = _FAKE_COMMON + '''
stem = Path(args["layout"]).name.split(".")[0]
cell = args["topcell"]
log = run_dir / f"{{stem}}.log"
db = run_dir / f"{{stem}}.lvsdb"
OK = "INFO : Congratulations! Netlists match."
DB = "#%lvsdb-klayout\\nJ(\\n W(" + cell + ")\\n)\\nZ(\\n X(" + cell + " " + cell.upper() + " 1\\n )\\n)\\n"
if MODE == "no_log":
    sys.exit(0)
if MODE == "hang":
    import time; time.sleep(60); sys.exit(0)
if MODE == "no_lvsdb":
    log.write_text(OK + "\\n"); print(OK); sys.exit(0)
if MODE == "port_mismatch":
    log.write_text(OK + "\\n"); db.write_text(DB.replace(" 1\\n", " 1 'Port mismatch'\\n")); sys.exit(0)
if MODE == "exit1_match":
    log.write_text(OK + "\\n"); db.write_text(DB); sys.exit(1)
if MODE == "mismatch_in_console":
    log.write_text(OK + "\\n"); db.write_text(DB); print("ERROR : Netlists don't match"); sys.exit(0)
if MODE == "crash":
    log.write_text(OK + "\\n"); db.write_text(DB); raise RuntimeError("stand-in crash")
if MODE == "all_good":
    log.write_text(OK + "\\n"); db.write_text(DB); print(OK); sys.exit(0)
raise SystemExit("unknown mode " + MODE)
'''


def fake_script(kind, mode, directory):
    body = {"drc": _FAKE_DRC, "lvs": _FAKE_LVS}[kind].format(mode=mode)
    p = Path(directory) / f"fake_{kind}_{mode}.py"
    p.write_text(textwrap.dedent(body))
    return p
