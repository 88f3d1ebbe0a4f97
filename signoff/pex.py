#!/usr/bin/env python3
"""Parasitic extraction of one cell with Magic (signoff/pex/extract.tcl).

    $PYTHON_EXE signoff/pex.py --cell stqa_tspc_dff_1 --gds build/cells/stqa_tspc_dff_1.gds
        [--out build/pex/stqa_tspc_dff_1.spice] [--pins Q,CLK,D,VDD,VSS]

Writes an ngspice netlist whose .subckt is the cell with its ports in the declared pin order of
spec/spec.yaml (cells.<cell>.pins), or --pins for a cell that is not ours (development only).
Magic writes the ports in its own order; the .subckt line is rewritten in the declared order
(ports are connected by name inside a subcircuit, so only the header changes).

Fails (exit 1) when Magic is missing or does not finish, when the cell is not in the GDS,
when the extracted subcircuit has no transistors or no capacitors, a device that is not one of
the kit's MOS subcircuit models (spec kit.nmos / kit.pmos), an element the wrapper cannot
judge, a declared pin missing from its ports, or a port that is not a declared pin.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from stqa import spec as stqa_spec  # noqa: E402

TCL = ROOT / "signoff" / "pex" / "extract.tcl"
MAGIC_TIMEOUT_S = 300  # safety net only; a time-out is a failure


class PexError(RuntimeError):
    pass


# ---------------------------------------------------------------- SPICE text
def logical_lines(text):
    """SPICE lines with '+' continuations joined; comments ('*' lines, '$' tails) dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].rstrip() if " $ " in raw else raw.rstrip()
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise PexError(f"continuation line with nothing to continue: {raw!r}")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse_subckts(text):
    """{name: {'ports': [...], 'body': [logical lines]}}; also top-level lines under None."""
    subs = {}
    top = []
    cur = None
    for line in logical_lines(text):
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            if cur is not None:
                raise PexError(f"nested .subckt {tok[1] if len(tok) > 1 else ''}")
            if len(tok) < 2:
                raise PexError(f"unnamed .subckt: {line!r}")
            ports = [t for t in tok[2:] if "=" not in t]
            cur = tok[1]
            if cur in subs:
                raise PexError(f".subckt {cur} defined twice")
            subs[cur] = {"ports": ports, "body": []}
        elif key == ".ends":
            if cur is None:
                raise PexError(".ends without .subckt")
            cur = None
        elif cur is not None:
            subs[cur]["body"].append(line)
        else:
            top.append(line)
    if cur is not None:
        raise PexError(f".subckt {cur} has no .ends")
    subs[None] = {"ports": [], "body": top}
    return subs


_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(tok):
    m = _NUM.match(tok.strip())
    if not m:
        raise PexError(f"not a SPICE number: {tok!r}")
    suffix = m.group(2).lower()
    for s in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suffix.startswith(s):
            return float(m.group(1)) * _SCALE[s]
    if suffix == "":
        return float(m.group(1))
    raise PexError(f"unknown SPICE scale suffix in {tok!r}")


def check_cell(subs, cell, pins, models):
    """Judge the extracted subcircuit; return its statistics or raise PexError."""
    if cell not in subs:
        names = [n for n in subs if n is not None]
        raise PexError(f"no .subckt {cell} in the extracted netlist (found: {names})")
    sub = subs[cell]
    problems = []
    ports = sub["ports"]
    if len(set(ports)) != len(ports):
        problems.append(f"repeated port in .subckt {cell}: {ports}")
    missing = [p for p in pins if p not in ports]
    extra = [p for p in ports if p not in pins]
    if missing:
        problems.append(f"declared pin(s) missing from the extracted ports: {missing}")
    if extra:
        problems.append(f"extracted port(s) that are not declared pins: {extra}")
    n_dev = {m: 0 for m in models}
    n_cap = 0
    c_total = 0.0
    nets = set()
    for line in sub["body"]:
        tok = line.split()
        kind = tok[0][0].upper()
        if kind == "X":
            pos = [t for t in tok[1:] if "=" not in t]
            if len(pos) != 5:
                problems.append(f"device with {len(pos) - 1} terminals: {line!r}")
                continue
            model = pos[-1]
            if model not in models:
                problems.append(f"device model {model} is not a kit MOS model {models}: {line!r}")
                continue
            n_dev[model] += 1
            nets.update(pos[:4])
        elif kind == "C":
            if len(tok) < 4:
                problems.append(f"capacitor line too short: {line!r}")
                continue
            try:
                c = spice_number(tok[3])
            except PexError as e:
                problems.append(str(e))
                continue
            if c < 0:
                problems.append(f"negative capacitor: {line!r}")
            if c > 0:
                n_cap += 1
                c_total += c
        else:
            problems.append(f"element the wrapper does not judge: {line!r}")
    if sum(n_dev.values()) == 0:
        problems.append("no transistors extracted")
    if n_cap == 0:
        problems.append("no (non-zero) capacitors extracted")
    for p in pins:
        if p in ports and p not in nets:
            problems.append(f"port {p} connects to no transistor terminal")
    if problems:
        raise PexError("; ".join(problems))
    return {"devices": n_dev, "caps": n_cap, "c_total_f": c_total, "ports": ports}


def reorder_header(text, cell, pins):
    """Rewrite the .subckt line of `cell` (with its continuations) to `pins` in that order."""
    lines = text.splitlines()
    out = []
    i = 0
    done = False
    while i < len(lines):
        tok = lines[i].split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            j = i + 1
            while j < len(lines) and lines[j].lstrip().startswith("+"):
                j += 1
            params = [t for ln in lines[i:j] for t in ln.lstrip("+").split() if "=" in t]
            out.append(" ".join([".subckt", cell] + list(pins) + params))
            i = j
            done = True
            continue
        out.append(lines[i])
        i += 1
    if not done:
        raise PexError(f"no .subckt {cell} line to rewrite")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- Magic run
def run_magic(gds, cell, work, kit):
    magic = shutil.which("magic")
    if not magic:
        raise PexError("magic not found on PATH")
    rc = kit / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise PexError(f"kit Magic rc file missing: {rc}")
    work.mkdir(parents=True, exist_ok=True)
    for f in work.glob("*.ext"):
        f.unlink()
    raw = work / f"{cell}.magic.spice"
    if raw.exists():
        raw.unlink()
    env = dict(os.environ, STQA_PEX_GDS=str(gds), STQA_PEX_CELL=cell, STQA_PEX_OUT=str(raw))
    cmd = [magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(TCL)]
    try:
        p = subprocess.run(cmd, cwd=work, env=env, stdin=subprocess.DEVNULL,
                           capture_output=True, text=True, timeout=MAGIC_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise PexError(f"magic did not finish within {MAGIC_TIMEOUT_S} s")
    log = p.stdout + p.stderr
    (work / "magic.log").write_text(log)
    for line in log.splitlines():
        if line.startswith("STQA_PEX_ERROR"):
            raise PexError(f"magic: {line} (log {work / 'magic.log'})")
    if p.returncode != 0:
        raise PexError(f"magic exit code {p.returncode} (log {work / 'magic.log'})")
    if f"STQA_PEX_DONE {cell}" not in log:
        raise PexError(f"magic did not reach the end of extract.tcl (log {work / 'magic.log'})")
    if not raw.is_file():
        raise PexError(f"magic wrote no netlist {raw}")
    return raw.read_text()


def extract(gds, cell, pins, out, work=None):
    spec = stqa_spec.load()
    kit = stqa_spec.kit_root()
    models = [spec["kit"]["nmos"], spec["kit"]["pmos"]]
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise PexError(f"GDS not found: {gds}")
    out = Path(out).resolve()
    if out.exists():
        out.unlink()  # no stale netlist survives a failed run
    work = Path(work).resolve() if work else out.parent / f"{cell}.work"
    text = run_magic(gds, cell, work, kit)
    subs = parse_subckts(text)
    stats = check_cell(subs, cell, pins, models)
    others = [n for n in subs if n not in (None, cell)]
    if others:
        raise PexError(f"extracted netlist holds other subcircuits {others}: "
                       "a hierarchical cell is not handled")
    if subs[None]["body"]:
        raise PexError(f"elements outside any subcircuit: {subs[None]['body'][:3]}")
    body = reorder_header(text, cell, pins)
    # the rewritten netlist must parse to the same devices, with the declared port order
    subs2 = parse_subckts(body)
    stats2 = check_cell(subs2, cell, pins, models)
    if subs2[cell]["ports"] != list(pins) or stats2["devices"] != stats["devices"] \
            or stats2["caps"] != stats["caps"]:
        raise PexError("rewriting the .subckt line changed the netlist")
    head = (f"* {cell}: Magic extraction (extract style ngspice(), capacitance and coupling,\n"
            f"* ext2spice cthresh 0) of {gds.name}; .subckt ports rewritten to the declared pin\n"
            f"* order {' '.join(pins)} (Magic wrote {' '.join(stats['ports'])}).\n")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(head + body)
    return stats


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--out")
    ap.add_argument("--work", help="directory for Magic's .ext files and log")
    ap.add_argument("--pins", help="comma-separated pin order (default: spec cells.<cell>.pins)")
    a = ap.parse_args(argv)
    try:
        if a.pins:
            pins = [p for p in a.pins.split(",") if p]
        else:
            cells = stqa_spec.load().get("cells") or {}
            if a.cell not in cells or "pins" not in cells[a.cell]:
                raise PexError(f"spec/spec.yaml has no cells.{a.cell}.pins")
            pins = list(cells[a.cell]["pins"])
        out = a.out or str(ROOT / "build" / "pex" / f"{a.cell}.spice")
        st = extract(a.gds, a.cell, pins, out, a.work)
    except (PexError, stqa_spec.KitError) as e:
        print(f"pex: FAIL: {e}", file=sys.stderr)
        return 1
    devs = ", ".join(f"{k} {v}" for k, v in st["devices"].items())
    print(f"pex: {a.cell}: {devs}; {st['caps']} capacitors, {st['c_total_f'] * 1e15:.3f} fF "
          f"in total; ports {' '.join(pins)} -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
