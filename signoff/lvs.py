"""LVS gate: the kit's KLayout LVS (run_lvs.py --run_mode=deep) on one cell, plus a port-order check.

    $PYTHON_EXE -m signoff.lvs --gds X.gds --cdl X.cdl --cell NAME --run-dir DIR [--kit NAME]
                               [--pins P1,P2,...]

Terms, each reported on its own line; the gate passes only if every term passes:
  schematic   the CDL parses line by line (comments, '+' continuations, .SUBCKT/.ENDS/.END/
              .GLOBAL/.PARAM/.INCLUDE and M X R C L D Q element lines only; any other line is an
              unparsed line and a FAIL) and holds exactly one .SUBCKT named NAME (other
              subcircuits may be present; KLayout is run with --topcell=NAME)
  port_order  the ports on that .SUBCKT line equal the cell's declared pin order, from
              spec/spec.yaml cells.NAME.pins (or --pins). The kit's LVS ignores port order, and
              positional instantiation (CDL X lines, write_cdl) depends on it.
  kit_exit    the kit script exited 0 (it also exits 0 on a mismatch: not enough on its own)
  match_line  "Congratulations! Netlists match." is in the cell's LVS log
  no_mismatch "Netlists don't match" is in neither the log nor the console output
  lvsdb       the .lvsdb exists, cross-references the cell, and has no "Port mismatch"
Missing kit, file or report, a crash or a time-out is a FAIL. Writes lvs_summary.json in the run
dir. Exit 0 PASS, 1 FAIL, 2 the check could not run at all.
"""
import argparse
import json
import re
import subprocess
import sys
import time
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from signoff import (EXIT_FAIL, EXIT_NORUN, EXIT_PASS, GateError, kit_script,  # noqa: E402
                     python_exe, read_layout)
from stqa import spec as _spec  # noqa: E402

LVS_SCRIPT_REL = "libs.tech/klayout/tech/lvs/run_lvs.py"
SUMMARY = "lvs_summary.json"
MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "Netlists don't match"
PORT_MISMATCH = "Port mismatch"
TERMS = ("schematic", "port_order", "kit_exit", "match_line", "no_mismatch", "lvsdb")

# minimum token count of an element line (name + nodes + model/value), by first letter
_ELEMENT_MIN = {"M": 6, "X": 2, "R": 3, "C": 3, "L": 3, "D": 4, "Q": 5}
_DOT_OK = {".SUBCKT", ".ENDS", ".END", ".GLOBAL", ".PARAM", ".INCLUDE", ".INC"}


class CdlError(ValueError):
    pass


def parse_cdl(text):
    """Strict CDL/SPICE reader for what the gate needs: {name: [ports]} of every subcircuit,
    in file order. CdlError (with the line number) on any line it does not understand."""
    subckts = {}
    order = []
    cur = None
    logical = []  # (line_no, text) with '+' continuations joined
    for no, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if s.startswith("+"):
            if not logical or logical[-1][1] is None:
                raise CdlError(f"line {no}: continuation '+' without a line to continue")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + s[1:])
            continue
        if not s or s.startswith("*"):
            logical.append((no, None))  # comment or blank: ends any continuation
            continue
        logical.append((no, s))
    for no, s in logical:
        if s is None:
            continue
        s = s.split(";")[0].split(" $")[0].strip()  # trailing comments
        toks = s.split()
        if not toks:
            continue
        head = toks[0].upper()
        if head.startswith("."):
            if head not in _DOT_OK:
                raise CdlError(f"line {no}: unparsed line (unknown command {toks[0]}): {s[:80]}")
            if head == ".SUBCKT":
                if cur is not None:
                    raise CdlError(f"line {no}: .SUBCKT inside subcircuit {cur}")
                if len(toks) < 2:
                    raise CdlError(f"line {no}: .SUBCKT without a name")
                cur = toks[1]
                ports = []
                for t in toks[2:]:
                    if "=" in t:
                        break
                    if not re.fullmatch(r"[^\s=()]+", t):
                        raise CdlError(f"line {no}: bad port name {t!r}")
                    ports.append(t)
                if cur in subckts:
                    raise CdlError(f"line {no}: subcircuit {cur} defined twice")
                subckts[cur] = ports
                order.append(cur)
            elif head == ".ENDS":
                if cur is None:
                    raise CdlError(f"line {no}: .ENDS outside a subcircuit")
                if len(toks) > 1 and toks[1] != cur:
                    raise CdlError(f"line {no}: .ENDS {toks[1]} closes {cur}")
                cur = None
            elif head == ".END":
                if cur is not None:
                    raise CdlError(f"line {no}: .END inside subcircuit {cur}")
            continue
        kind = head[0]
        if kind not in _ELEMENT_MIN:
            raise CdlError(f"line {no}: unparsed line: {s[:80]}")
        positional = [t for t in toks if "=" not in t]
        if len(positional) < _ELEMENT_MIN[kind]:
            raise CdlError(f"line {no}: too few fields for a {kind} element: {s[:80]}")
        for t in toks:
            if "=" in t and not re.fullmatch(r"[A-Za-z_$][\w$]*=[^=\s]+", t):
                raise CdlError(f"line {no}: bad parameter {t!r}")
        # all parameters come after all positional fields
        first_param = next((i for i, t in enumerate(toks) if "=" in t), len(toks))
        if any("=" not in t for t in toks[first_param:]):
            raise CdlError(f"line {no}: positional field after a parameter: {s[:80]}")
    if cur is not None:
        raise CdlError(f"subcircuit {cur} has no .ENDS")
    return {n: subckts[n] for n in order}


def declared_pins(cell, pins=None):
    if pins:
        return list(pins)
    try:
        cells = _spec.load().get("cells") or {}
    except Exception as e:
        raise GateError(f"cannot read spec/spec.yaml: {e}") from None
    entry = cells.get(cell)
    if not entry or not entry.get("pins"):
        raise GateError(f"spec/spec.yaml has no cells.{cell}.pins (declared pin order)")
    return list(entry["pins"])


def check_schematic(cdl, cell, pins=None):
    """(schematic term, port_order term), each {"pass": bool, "detail": str}."""
    sch = {"pass": False, "detail": ""}
    po = {"pass": False, "detail": "not checked: schematic term failed"}
    cdl = Path(cdl)
    if not cdl.is_file():
        sch["detail"] = f"schematic not found: {cdl}"
        return sch, po
    try:
        subs = parse_cdl(cdl.read_text())
    except (CdlError, UnicodeDecodeError) as e:
        sch["detail"] = f"{cdl.name}: {e}"
        return sch, po
    named = [n for n in subs if n == cell]
    if not named:
        near = [n for n in subs if n.lower() == cell.lower()]
        sch["detail"] = (f"no .SUBCKT {cell} in {cdl.name} (subcircuits: "
                         f"{', '.join(list(subs)[:12])}{' ...' if len(subs) > 12 else ''})"
                         + (f"; differs in case only: {near}" if near else ""))
        return sch, po
    sch["pass"] = True
    sch["detail"] = f"{len(subs)} subcircuit(s), using .SUBCKT {cell}"
    ports = subs[cell]
    try:
        want = declared_pins(cell, pins)
    except GateError as e:
        po["detail"] = str(e)
        return sch, po
    po["pass"] = ports == want
    po["detail"] = (f".SUBCKT {cell} {' '.join(ports)}"
                    + ("" if po["pass"] else f" != declared order {' '.join(want)}"))
    return sch, po


def kit_command(script, gds, cdl, cell, run_dir):
    return [python_exe(), str(script), f"--layout={Path(gds).resolve()}",
            f"--netlist={Path(cdl).resolve()}", f"--run_dir={Path(run_dir).resolve()}",
            f"--topcell={cell}", "--run_mode=deep"]


def run(gds, cdl, cell, run_dir, kit=None, script=None, pins=None, timeout=600):
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    stem = Path(gds).name.split(".")[0] if gds else ""
    for pat in (f"{stem}.log", f"{stem}.lvsdb", f"{stem}_extracted.cir", "lvs_run_*.log",
                SUMMARY, "kit_lvs.out"):
        for f in run_dir.glob(pat):
            f.unlink()
    t0 = time.time()
    terms = {t: {"pass": False, "detail": "not run"} for t in TERMS}
    s = {"gate": "lvs", "cell": cell, "gds": str(gds), "cdl": str(cdl),
         "run_dir": str(run_dir), "verdict": "FAIL", "terms": terms, "kit_exit": None}
    terms["schematic"], terms["port_order"] = check_schematic(cdl, cell, pins)
    try:
        script = Path(script) if script else kit_script(kit, LVS_SCRIPT_REL)
        if not script.is_file():
            raise GateError(f"LVS script not found: {script}")
        read_layout(gds, cell)
        if not Path(cdl).is_file():
            raise GateError(f"schematic not found: {cdl}")
        cmd = kit_command(script, gds, cdl, cell, run_dir)
        s["command"] = " ".join(cmd)
        try:
            p = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, timeout=timeout, cwd=run_dir)
        except subprocess.TimeoutExpired:
            raise GateError(f"kit LVS timed out after {timeout} s") from None
        out = p.stdout or ""
        (run_dir / "kit_lvs.out").write_text(out)
        s["kit_exit"] = p.returncode
        terms["kit_exit"] = {"pass": p.returncode == 0, "detail": f"exit {p.returncode}"}
        log = run_dir / f"{stem}.log"
        logtext = log.read_text(errors="replace") if log.is_file() else None
        if logtext is None:
            terms["match_line"] = {"pass": False, "detail": f"no LVS log {log.name}"}
        else:
            ok = MATCH_LINE in logtext
            terms["match_line"] = {"pass": ok, "detail": ("" if ok else "no ") + repr(MATCH_LINE)
                                   + f" in {log.name}"}
        bad = [n for n, t in (("log", logtext or ""), ("console", out)) if MISMATCH_LINE in t]
        crashed = "Traceback (most recent call last)" in out
        terms["no_mismatch"] = {
            "pass": not bad and not crashed and logtext is not None,
            "detail": (f"{MISMATCH_LINE!r} in {' and '.join(bad)}" if bad else
                       "the kit script raised an exception" if crashed else
                       "no log to read" if logtext is None else
                       f"no {MISMATCH_LINE!r}")}
        db = run_dir / f"{stem}.lvsdb"
        if not db.is_file():
            terms["lvsdb"] = {"pass": False, "detail": f"no {db.name}"}
        else:
            dbt = db.read_text(errors="replace")
            nport = dbt.count(PORT_MISMATCH)
            xref = re.search(r"^\s*X\(" + re.escape(cell) + r"\s", dbt, re.M | re.I)
            ok = dbt.startswith("#%lvsdb-klayout") and xref is not None and nport == 0
            terms["lvsdb"] = {"pass": ok, "detail": (
                "not a KLayout lvsdb" if not dbt.startswith("#%lvsdb-klayout") else
                f"no cross-reference of {cell}" if xref is None else
                f"{nport} x {PORT_MISMATCH!r}" if nport else f"no {PORT_MISMATCH!r}")}
    except GateError as e:
        s["norun"] = True
        for t in ("kit_exit", "match_line", "no_mismatch", "lvsdb"):
            if terms[t]["detail"] == "not run":
                terms[t]["detail"] = f"not run: {e}"
    if all(t["pass"] for t in terms.values()):
        s["verdict"] = "PASS"
    s["seconds"] = round(time.time() - t0, 1)
    (run_dir / SUMMARY).write_text(json.dumps(s, indent=1) + "\n")
    return s


def report(s, out=sys.stdout):
    for name in TERMS:
        t = s["terms"][name]
        print(f"  {name:<12} {'pass' if t['pass'] else 'FAIL'}  {t['detail']}", file=out)
    failed = [n for n in TERMS if not s["terms"][n]["pass"]]
    print(f"LVS {s['verdict']}: {s['cell']} ({s['gds']} vs {s['cdl']})"
          + (f" -- failed: {', '.join(failed)}" if failed else "") + f" [{s['seconds']} s]",
          file=out)


def exit_code(s):
    if s["verdict"] == "PASS":
        return EXIT_PASS
    return EXIT_NORUN if s.get("norun") else EXIT_FAIL


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cdl", required=True, help="schematic netlist (CDL)")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--kit", default=None, help="kit directory name under $PDK_ROOT "
                    "(default: spec.yaml kit.name)")
    ap.add_argument("--pins", default=None, help="declared pin order, comma separated "
                    "(default: spec.yaml cells.NAME.pins)")
    ap.add_argument("--lvs-script", default=None,
                    help="path of the LVS runner (default: the kit's run_lvs.py)")
    ap.add_argument("--timeout", type=float, default=600, help="safety net, seconds")
    a = ap.parse_args(argv)
    pins = [p for p in a.pins.split(",") if p] if a.pins else None
    s = run(a.gds, a.cdl, a.cell, a.run_dir, kit=a.kit, script=a.lvs_script, pins=pins,
            timeout=a.timeout)
    report(s)
    return exit_code(s)


if __name__ == "__main__":
    sys.exit(main())
