"""DRC gate: the kit's KLayout DRC (run_drc.py) on one cell, judged by counting result items.

    $PYTHON_EXE -m signoff.drc --gds X.gds --cell NAME --run-dir DIR [--kit NAME] [--mp N]
                               [--run-mode deep|flat]

Runs the kit's run_drc.py with --no_density, the extra (maximal) rule set on, --mp=N (default 1)
and --density_thr=1, then reads `<stem>_<cell>_full.lyrdb` (the kit script merges the decks'
databases into it and deletes the partial ones) and counts the <item> elements under <items>,
grouped by <category>. Without --cell (run() with cell=None) the GDS's only top cell is checked.
The verdict is PASS only if all of these hold:
  - the lyrdb exists, parses, names NAME as its top cell and lists checked rules, every item's
    category is one of them, and it is the run dir's only result database (a partial one left
    means the merge did not happen);
  - every deck logged its completion in the console output: with --mp=1 the 'main' tables and
    the maximal rule set; with --mp>1 each table the kit script derives from its rule_decks
    folders (expected_tables) and the maximal rule set, and then also in that table's own
    `<stem>_<cell>_<table>.log` (with --mp>1 a table that throws is only logged);
  - no traceback and no "generated an exception" in the console output;
  - the item count is zero;
  - the kit script's own verdict agrees: exit 0 and its "DRC Check Passed" line.
Any violation, or any disagreement between the item count and the kit script's verdict (its exit
code, its "Violated rules are : {...}" line and the set of rules it names) is a FAIL, as is a
crash, a time-out, a missing kit or input. Prints a per-rule count table and a one-line verdict;
writes drc_summary.json in the run dir. Exit 0 PASS, 1 violations, 2 the check could not run.
"""
import argparse
import ast
import json
import re
import sys
import time
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from signoff import (GateError, exit_code, kit_root, kit_script, python_exe,  # noqa: E402
                     read_layout, run_kit, top_cell)

DRC_SCRIPT_REL = "libs.tech/klayout/tech/drc/run_drc.py"
SUMMARY = "drc_summary.json"
KIT_OUT = "kit_drc.out"
MAXIMAL = "sg13g2_maximal"
TABLE_DONE = "KLayout DRC run for tables '{}' completed"
MAXIMAL_DONE = "KLayout DRC run for maximum ruleSet completed"
PASS_LINE = "KLayout DRC Check Passed"
VIOLATED_RE = re.compile(r"Violated rules are : (\{.*\}|set\(\))")
EXCEPTION_RE = re.compile(r"Traceback \(most recent call last\)|generated an exception")


def expected_tables(kit=None, drc_dir=None):
    """Table names as the kit's run_drc.py derives them for --mp>1 (no density, extra rules on,
    no table switch): the rule decks under feol, beol, forbidden, geometry and pin."""
    d = Path(drc_dir) if drc_dir else kit_root(kit) / Path(DRC_SCRIPT_REL).parent
    names = []
    for sub in ("feol", "beol", "forbidden", "geometry", "pin"):
        for f in sorted((d / "rule_decks" / sub).glob("*.drc")):
            parts = f.stem.split("_")
            names.append("_".join(parts[2:]) if len(parts) >= 3 else f.stem)
    if len(names) < 10:
        raise GateError(f"only {len(names)} DRC tables found under {d / 'rule_decks'}")
    return names


def expected_decks(mp=1, kit=None, drc_dir=None):
    """{deck: (log suffix or None, completion line)} of a run with --mp=mp. A log suffix names
    the per-deck log `<stem>_<cell>_<suffix>.log` that must also hold the line (mp>1 only)."""
    if mp < 1:
        raise GateError(f"--mp={mp}: want 1 or more")
    if mp == 1:
        return {"main": (None, TABLE_DONE.format("main")), "maximal": (None, MAXIMAL_DONE)}
    decks = {t: (t, TABLE_DONE.format(t)) for t in expected_tables(kit, drc_dir)}
    decks["maximal"] = (MAXIMAL, MAXIMAL_DONE)
    return decks


def kit_command(script, gds, cell, run_dir, mp=1, run_mode=None):
    return [python_exe(), str(script), f"--path={Path(gds).resolve()}",
            f"--run_dir={Path(run_dir).resolve()}", f"--topcell={cell}",
            "--no_density", "--density_thr=1", f"--mp={mp}"] + (
                [f"--run_mode={run_mode}"] if run_mode else [])


def parse_lyrdb(path):
    """Return (top_cell, Counter rule->items, set of rules checked, {rule: description}).
    GateError if the file is missing or malformed."""
    path = Path(path)
    if not path.is_file():
        raise GateError(f"result database not written: {path.name}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise GateError(f"result database {path.name} does not parse: {e}") from None
    if root.tag != "report-database":
        raise GateError(f"{path.name}: root element is <{root.tag}>, not <report-database>")
    items = root.find("items")
    cats = root.find("categories")
    if items is None or cats is None:
        raise GateError(f"{path.name}: no <items> or no <categories> section")
    top = (root.findtext("top-cell") or "").strip()

    checked, desc = set(), {}

    def walk(node, prefix=""):
        for c in node.findall("category"):
            name = (c.findtext("name") or "").strip()
            full = f"{prefix}{name}"
            checked.add(full)
            desc[full] = (c.findtext("description") or "").strip()
            sub = c.find("categories")
            if sub is not None:
                walk(sub, full + ".")

    walk(cats)
    counts = Counter()
    for it in items.findall("item"):
        cat = it.findtext("category")
        if cat is None:
            raise GateError(f"{path.name}: an <item> without <category>")
        counts[cat.strip().strip("'")] += 1
    return top, counts, checked, desc


def kit_verdict(text):
    """(passed_line_seen, violated_set or None) from the kit script's console output."""
    passed = PASS_LINE in text
    m = VIOLATED_RE.search(text)
    violated = None
    if m:
        s = m.group(1)
        violated = set() if s == "set()" else set(ast.literal_eval(s))
    return passed, violated


def judge(run_dir, console, stem, cell, kit_exit, decks):
    """The verdict terms read from a finished run: the console output, the run dir's result
    database(s) and, for decks with a log suffix, their logs. Returns {"reasons": [...], "norun":
    bool, "total", "counts", "rules_checked", "descriptions", "lyrdb"}; no reason means PASS."""
    run_dir = Path(run_dir)
    j = {"reasons": [], "norun": False, "total": None, "counts": {}, "lyrdb": None}
    why = j["reasons"]
    if EXCEPTION_RE.search(console):
        why.append(f"the kit DRC script raised an exception (see {KIT_OUT})")
    for deck, (suffix, line) in decks.items():
        if line not in console:
            why.append(f"no completion line of the {deck} deck in the log")
        if suffix is not None:
            log = run_dir / f"{stem}_{cell}_{suffix}.log"
            if not log.is_file():
                why.append(f"table {deck}: no log {log.name}")
            elif line not in log.read_text(errors="replace"):
                why.append(f"table {deck}: run did not complete ({log.name})")
    full = run_dir / f"{stem}_{cell}_full.lyrdb"
    others = sorted(f.name for f in run_dir.glob("*.lyrdb") if f != full)
    if others:
        why.append(f"result databases other than {full.name} in the run dir: {others[:5]}")
    try:
        top, counts, checked, desc = parse_lyrdb(full)
    except GateError as e:
        why.append(str(e))
        j["norun"] = True
        return j
    j["lyrdb"] = str(full)
    j["rules_checked"] = len(checked)
    j["counts"] = dict(sorted(counts.items()))
    j["descriptions"] = {r: desc.get(r, "") for r in counts}
    j["total"] = sum(counts.values())
    if top != cell:
        why.append(f"result database top cell is '{top}', not '{cell}'")
    if not checked:
        why.append("result database lists no checked rule")
    unknown = set(counts) - checked
    if unknown:
        why.append(f"items in categories not listed as checked: {sorted(unknown)}")
    passed_line, violated = kit_verdict(console)
    if j["total"]:
        why.append(f"{j['total']} DRC violation(s)")
        if violated is None:
            why.append("kit log lacks its 'Violated rules are' line")
        elif violated != set(counts):
            why.append(f"kit's violated rules {sorted(violated)} differ from the database's "
                       f"{sorted(counts)}")
        if kit_exit == 0:
            why.append("kit script exited 0 despite violations")
    else:
        if kit_exit != 0:
            why.append(f"kit script exited {kit_exit} with zero items")
        if violated:
            why.append(f"kit log names violated rules {sorted(violated)}")
        if not passed_line:
            why.append("kit log lacks its 'DRC Check Passed' line")
    return j


def run(gds, cell, run_dir, kit=None, script=None, timeout=900, mp=1, run_mode=None):
    """Run the gate; returns the summary dict (never raises for a failed check). cell=None: the
    GDS's only top cell. mp: the kit script's --mp (decks judged as expected_decks(mp) says);
    run_mode: its --run_mode (deep or flat; None leaves the kit's default)."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    summary = {"gate": "drc", "cell": cell, "gds": str(gds), "run_dir": str(run_dir),
               "verdict": "FAIL", "total": None, "counts": {}, "reasons": [],
               "kit_exit": None, "seconds": None, "mp": mp, "run_mode": run_mode}
    t0 = time.time()
    stem = Path(gds).name.split(".")[0] if gds else ""
    # Remove what an earlier run left, so that a stale database can never be read as this run's.
    for pat in ("*.lyrdb", f"{stem}_*.log", "drc_run_*.log", SUMMARY, KIT_OUT):
        for f in run_dir.glob(pat):
            f.unlink()
    try:
        script = Path(script) if script else kit_script(kit, DRC_SCRIPT_REL)
        if not script.is_file():
            raise GateError(f"DRC script not found: {script}")
        if cell is None:
            cell = summary["cell"] = top_cell(gds)
        read_layout(gds, cell)
        decks = expected_decks(mp, kit, script.parent)
        cmd = kit_command(script, gds, cell, run_dir, mp, run_mode)
        summary["command"] = " ".join(cmd)
        rc, out = run_kit(cmd, run_dir, timeout, KIT_OUT, "kit DRC")
        summary["kit_exit"] = rc
        j = judge(run_dir, out, stem, cell, rc, decks)
        summary["reasons"] += j.pop("reasons")
        if j.pop("norun"):
            summary["norun"] = True
        summary.update(j)
        if not summary["reasons"]:
            summary["verdict"] = "PASS"
    except GateError as e:
        summary["reasons"].append(str(e))
        summary["norun"] = True
    summary["seconds"] = round(time.time() - t0, 1)
    (run_dir / SUMMARY).write_text(json.dumps(summary, indent=1) + "\n")
    return summary


def report(s, out=sys.stdout):
    if s["counts"]:
        w = max(len(r) for r in s["counts"])
        print(f"{'rule':<{w}}  items  description", file=out)
        for r, n in sorted(s["counts"].items(), key=lambda kv: (-kv[1], kv[0])):
            print(f"{r:<{w}}  {n:5d}  {s.get('descriptions', {}).get(r, '')[:90]}", file=out)
    elif s["total"] == 0:
        print(f"no items in any of {s.get('rules_checked', '?')} rules checked", file=out)
    why = "; ".join(s["reasons"])
    total = "?" if s["total"] is None else s["total"]
    print(f"DRC {s['verdict']}: {s['cell']} ({s['gds']}): {total} violation(s)"
          + (f" -- {why}" if why else "") + f" [{s['seconds']} s]", file=out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", default=None, help="cell to check (default: the only top cell)")
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--kit", default=None, help="kit directory name under $PDK_ROOT "
                    "(default: spec.yaml kit.name)")
    ap.add_argument("--drc-script", default=None,
                    help="path of the DRC runner (default: the kit's run_drc.py)")
    ap.add_argument("--mp", type=int, default=1, help="the kit script's --mp (default 1)")
    ap.add_argument("--run-mode", choices=("deep", "flat"), default=None,
                    help="the kit script's --run_mode (default: the kit's)")
    ap.add_argument("--timeout", type=float, default=900, help="safety net, seconds")
    a = ap.parse_args(argv)
    s = run(a.gds, a.cell, a.run_dir, kit=a.kit, script=a.drc_script, timeout=a.timeout,
            mp=a.mp, run_mode=a.run_mode)
    report(s)
    return exit_code(s)


if __name__ == "__main__":
    sys.exit(main())
