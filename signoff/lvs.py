"""LVS gate: the kit's KLayout LVS (run_lvs.py --run_mode=deep) on one cell, plus a port-order check.

    $PYTHON_EXE -m signoff.lvs --gds X.gds --cdl X.cdl --cell NAME --run-dir DIR [--kit NAME]
                               [--pins P1,P2,...] [--run-mode deep|flat]

Terms, each reported on its own line; the gate passes only if every term passes:
  schematic   the CDL parses line by line (comments, '+' continuations, .SUBCKT/.ENDS/.END/
              .GLOBAL/.PARAM/.INCLUDE and M X R C L D Q element lines only; any other line is an
              unparsed line and a FAIL) and holds exactly one .SUBCKT named NAME (other
              subcircuits may be present; KLayout is run with --topcell=NAME)
  port_order  the ports on that .SUBCKT line equal the cell's declared pin order, from
              spec/spec.yaml cells.NAME.pins (or --pins). The kit's LVS ignores port order, and
              positional instantiation (CDL X lines, write_cdl) depends on it. run() also takes
              pins={subcircuit: order}: then each named subcircuit of the CDL (e.g. a block's own
              cells, instantiated by position) must be there with that order.
  kit_exit    the kit script exited 0 (it also exits 0 on a mismatch: not enough on its own)
  match_line  "Congratulations! Netlists match." is in the cell's LVS log
  no_mismatch "Netlists don't match" is in neither the log nor the console output, and the
              console output holds no traceback
  lvsdb       the .lvsdb exists, cross-references the cell, and has no "Port mismatch"
Without --cell (run() with cell=None) the GDS's only top cell is checked. Missing kit, file or
report, a crash or a time-out is a FAIL. Writes lvs_summary.json in the run dir. Exit 0 PASS,
1 FAIL, 2 the check could not run at all.
"""
import argparse
import json
import re
import sys
import time
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from signoff import (GateError, exit_code, kit_script, python_exe,  # noqa: E402
                     read_layout, run_kit, top_cell)
from stqa import spec as _spec  # noqa: E402

LVS_SCRIPT_REL = "libs.tech/klayout/tech/lvs/run_lvs.py"
SUMMARY = "lvs_summary.json"
MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "Netlists don't match"
PORT_MISMATCH = "Port mismatch"
KIT_OUT = "kit_lvs.out"
TERMS = ("schematic", "port_order", "kit_exit", "match_line", "no_mismatch", "lvsdb")
KIT_TERMS = ("kit_exit", "match_line", "no_mismatch", "lvsdb")

# minimum token count of an element line (name + nodes + model/value), by first letter
_ELEMENT_MIN = {"M": 6, "X": 2, "R": 3, "C": 3, "L": 3, "D": 4, "Q": 5}
_DOT_OK = {".SUBCKT", ".ENDS", ".END", ".GLOBAL", ".PARAM", ".INCLUDE", ".INC"}


class CdlError(ValueError):
    pass


def parse_cdl(text):
    """Strict CDL/SPICE reader for what the gate needs: {name: [ports]} of every subcircuit,
    in file order. CdlError (with the line number) on any line it does not understand."""
    return {n: s["ports"] for n, s in read_cdl(text, pininfo=False).items()}


# *.PININFO direction codes (the kit's CDL: I input, O output, B inout)
PININFO_CODES = ("I", "O", "B")


def read_cdl(text, pininfo=True):
    """parse_cdl() with each subcircuit's *.PININFO: {name: {"ports": [...], "pininfo":
    {pin: code} or None when the subcircuit has no *.PININFO line, "line": line number of its
    .SUBCKT}}. A *.PININFO line belongs to the subcircuit it stands in (several lines add up);
    each entry is NAME:CODE with CODE one of PININFO_CODES, a name once. A *.PININFO line
    outside a subcircuit or an entry it cannot read is a CdlError. pininfo=False reads
    *.PININFO lines as the comments they are (parse_cdl)."""
    subckts = {}
    order = []
    cur = None
    logical = []  # (line_no, text) with '+' continuations joined; (line_no, None) comment
    for no, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if s.startswith("+"):
            if not logical or logical[-1][1] is None or logical[-1][1].startswith("*"):
                raise CdlError(f"line {no}: continuation '+' without a line to continue")
            logical[-1] = (logical[-1][0], logical[-1][1] + " " + s[1:])
            continue
        if pininfo and s.upper().startswith("*.PININFO"):
            logical.append((no, s))
            continue
        if not s or s.startswith("*"):
            logical.append((no, None))  # comment or blank: ends any continuation
            continue
        logical.append((no, s))
    for no, s in logical:
        if s is None:
            continue
        if s.startswith("*"):  # *.PININFO
            if cur is None:
                raise CdlError(f"line {no}: *.PININFO outside a subcircuit")
            info = subckts[cur]["pininfo"]
            if info is None:
                info = subckts[cur]["pininfo"] = {}
            for tok in s.split()[1:]:
                name, sep, code = tok.partition(":")
                if not sep or not name or code not in PININFO_CODES:
                    raise CdlError(f"line {no}: *.PININFO entry {tok!r} is not NAME:"
                                   f"{'|'.join(PININFO_CODES)}")
                if name in info:
                    raise CdlError(f"line {no}: *.PININFO gives {name} twice")
                info[name] = code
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
                subckts[cur] = {"ports": ports, "pininfo": None, "line": no}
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
    if isinstance(pins, dict):
        if not pins:
            po["detail"] = "no subcircuit with a declared pin order given"
            return sch, po
        bad = []
        for name, want in pins.items():
            if name not in subs:
                bad.append(f"no .SUBCKT {name}")
            elif subs[name] != list(want):
                bad.append(f".SUBCKT {name} {' '.join(subs[name])} != declared order "
                           f"{' '.join(want)}")
        po["pass"] = not bad
        po["detail"] = "; ".join(bad) if bad else ", ".join(
            f".SUBCKT {n} {' '.join(w)}" for n, w in pins.items())
        return sch, po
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


def kit_command(script, gds, cdl, cell, run_dir, run_mode="deep"):
    return [python_exe(), str(script), f"--layout={Path(gds).resolve()}",
            f"--netlist={Path(cdl).resolve()}", f"--run_dir={Path(run_dir).resolve()}",
            f"--topcell={cell}", f"--run_mode={run_mode}"]


def judge(kit_exit, log_text, lvsdb_text, cell, console="", log_name="log",
          lvsdb_name="lvsdb"):
    """The kit terms (KIT_TERMS) of a finished run: its exit code, the cell's LVS log text and
    .lvsdb text (None: not written) and its console output. {term: {"pass", "detail"}}."""
    terms = {"kit_exit": {"pass": kit_exit == 0, "detail": f"exit {kit_exit}"}}
    if log_text is None:
        terms["match_line"] = {"pass": False, "detail": f"no LVS log {log_name}"}
    else:
        ok = MATCH_LINE in log_text
        terms["match_line"] = {"pass": ok, "detail": ("" if ok else "no ") + repr(MATCH_LINE)
                               + f" in {log_name}"}
    bad = [n for n, t in (("log", log_text or ""), ("console", console)) if MISMATCH_LINE in t]
    crashed = "Traceback (most recent call last)" in console
    terms["no_mismatch"] = {
        "pass": not bad and not crashed and log_text is not None,
        "detail": (f"{MISMATCH_LINE!r} in {' and '.join(bad)}" if bad else
                   "the kit script raised an exception" if crashed else
                   "no log to read" if log_text is None else
                   f"no {MISMATCH_LINE!r}")}
    if lvsdb_text is None:
        terms["lvsdb"] = {"pass": False, "detail": f"no {lvsdb_name}"}
    else:
        head = lvsdb_text.startswith("#%lvsdb-klayout")
        nport = lvsdb_text.count(PORT_MISMATCH)
        xref = re.search(r"^\s*X\(" + re.escape(cell) + r"\s", lvsdb_text, re.M | re.I)
        terms["lvsdb"] = {"pass": head and xref is not None and nport == 0, "detail": (
            "not a KLayout lvsdb" if not head else
            f"no cross-reference of {cell}" if xref is None else
            f"{nport} x {PORT_MISMATCH!r}" if nport else f"no {PORT_MISMATCH!r}")}
    return terms


def failures(terms):
    """'term: detail' of every failed term, in TERMS order."""
    return [f"{n}: {terms[n]['detail']}" for n in TERMS if n in terms and not terms[n]["pass"]]


def _read(path):
    return Path(path).read_text(errors="replace") if Path(path).is_file() else None


def run(gds, cdl, cell, run_dir, kit=None, script=None, pins=None, timeout=600,
        run_mode="deep"):
    """Run the gate; returns the summary dict (never raises for a failed check). cell=None: the
    GDS's only top cell. pins: the cell's declared port order (list; None: spec.yaml's) or
    {subcircuit: declared order} (see the port_order term)."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    stem = Path(gds).name.split(".")[0] if gds else ""
    for pat in (f"{stem}.log", f"{stem}.lvsdb", f"{stem}_extracted.cir", "lvs_run_*.log",
                SUMMARY, KIT_OUT):
        for f in run_dir.glob(pat):
            f.unlink()
    t0 = time.time()
    terms = {t: {"pass": False, "detail": "not run"} for t in TERMS}
    s = {"gate": "lvs", "cell": cell, "gds": str(gds), "cdl": str(cdl),
         "run_dir": str(run_dir), "verdict": "FAIL", "terms": terms, "kit_exit": None,
         "run_mode": run_mode}
    try:
        if cell is None:
            cell = s["cell"] = top_cell(gds)
        terms["schematic"], terms["port_order"] = check_schematic(cdl, cell, pins)
        script = Path(script) if script else kit_script(kit, LVS_SCRIPT_REL)
        if not script.is_file():
            raise GateError(f"LVS script not found: {script}")
        read_layout(gds, cell)
        if not Path(cdl).is_file():
            raise GateError(f"schematic not found: {cdl}")
        cmd = kit_command(script, gds, cdl, cell, run_dir, run_mode)
        s["command"] = " ".join(cmd)
        rc, out = run_kit(cmd, run_dir, timeout, KIT_OUT, "kit LVS")
        s["kit_exit"] = rc
        s["log"] = str(run_dir / f"{stem}.log")
        terms.update(judge(rc, _read(run_dir / f"{stem}.log"),
                           _read(run_dir / f"{stem}.lvsdb"), cell, console=out,
                           log_name=f"{stem}.log", lvsdb_name=f"{stem}.lvsdb"))
    except GateError as e:
        s["norun"] = True
        for t in TERMS:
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


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cdl", required=True, help="schematic netlist (CDL)")
    ap.add_argument("--cell", default=None, help="cell to check (default: the only top cell)")
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--kit", default=None, help="kit directory name under $PDK_ROOT "
                    "(default: spec.yaml kit.name)")
    ap.add_argument("--pins", default=None, help="declared pin order, comma separated "
                    "(default: spec.yaml cells.NAME.pins)")
    ap.add_argument("--lvs-script", default=None,
                    help="path of the LVS runner (default: the kit's run_lvs.py)")
    ap.add_argument("--run-mode", choices=("deep", "flat"), default="deep",
                    help="the kit script's --run_mode (default deep)")
    ap.add_argument("--timeout", type=float, default=600, help="safety net, seconds")
    a = ap.parse_args(argv)
    pins = [p for p in a.pins.split(",") if p] if a.pins else None
    s = run(a.gds, a.cdl, a.cell, a.run_dir, kit=a.kit, script=a.lvs_script, pins=pins,
            timeout=a.timeout, run_mode=a.run_mode)
    report(s)
    return exit_code(s)


if __name__ == "__main__":
    sys.exit(main())
