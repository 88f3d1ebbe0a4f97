"""DRC gate: the kit's KLayout DRC (run_drc.py) on one cell, judged by counting result items.

    $PYTHON_EXE -m signoff.drc --gds X.gds --cell NAME --run-dir DIR [--kit NAME]

Runs the kit's run_drc.py with --no_density, the extra (maximal) rule set on, --mp=1 and
--density_thr=1, then reads `<stem>_<cell>_full.lyrdb` (the kit script merges the main and the
maximal decks' databases into it) and counts the <item> elements under <items>, grouped by
<category>. The verdict is PASS only if all of these hold:
  - the lyrdb exists, parses, and names NAME as its top cell;
  - both decks logged their completion ("tables 'main' completed", "maximum ruleSet completed");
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
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from signoff import (EXIT_FAIL, EXIT_NORUN, EXIT_PASS, GateError, kit_script,  # noqa: E402
                     python_exe, read_layout)

DRC_SCRIPT_REL = "libs.tech/klayout/tech/drc/run_drc.py"
SUMMARY = "drc_summary.json"
DECK_DONE = {
    "main": "KLayout DRC run for tables 'main' completed",
    "maximal": "KLayout DRC run for maximum ruleSet completed",
}
PASS_LINE = "KLayout DRC Check Passed"
VIOLATED_RE = re.compile(r"Violated rules are : (\{.*\}|set\(\))")


def kit_command(script, gds, cell, run_dir):
    return [python_exe(), str(script), f"--path={Path(gds).resolve()}",
            f"--run_dir={Path(run_dir).resolve()}", f"--topcell={cell}",
            "--no_density", "--density_thr=1", "--mp=1"]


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


def run(gds, cell, run_dir, kit=None, script=None, timeout=900):
    """Run the gate; returns the summary dict (never raises for a failed check)."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    summary = {"gate": "drc", "cell": cell, "gds": str(gds), "run_dir": str(run_dir),
               "verdict": "FAIL", "total": None, "counts": {}, "reasons": [],
               "kit_exit": None, "seconds": None}
    t0 = time.time()
    stem = Path(gds).name.split(".")[0] if gds else ""
    # Remove what an earlier run left, so that a stale database can never be read as this run's.
    for pat in (f"{stem}_{cell}_*.lyrdb", f"{stem}_{cell}_*.log", "drc_run_*.log",
                SUMMARY, "kit_drc.out"):
        for f in run_dir.glob(pat):
            f.unlink()
    try:
        script = Path(script) if script else kit_script(kit, DRC_SCRIPT_REL)
        if not script.is_file():
            raise GateError(f"DRC script not found: {script}")
        read_layout(gds, cell)
        cmd = kit_command(script, gds, cell, run_dir)
        summary["command"] = " ".join(cmd)
        try:
            p = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, timeout=timeout, cwd=run_dir)
        except subprocess.TimeoutExpired:
            raise GateError(f"kit DRC timed out after {timeout} s") from None
        out = p.stdout or ""
        (run_dir / "kit_drc.out").write_text(out)
        summary["kit_exit"] = p.returncode
        if "Traceback (most recent call last)" in out:
            summary["reasons"].append("the kit DRC script raised an exception (see kit_drc.out)")
        for deck, line in DECK_DONE.items():
            if line not in out:
                summary["reasons"].append(f"no completion line of the {deck} deck in the log")
        top, counts, checked, desc = parse_lyrdb(run_dir / f"{stem}_{cell}_full.lyrdb")
        summary["rules_checked"] = len(checked)
        summary["counts"] = dict(sorted(counts.items()))
        summary["descriptions"] = {r: desc.get(r, "") for r in counts}
        summary["total"] = sum(counts.values())
        if top != cell:
            summary["reasons"].append(f"result database top cell is '{top}', not '{cell}'")
        unknown = set(counts) - checked
        if unknown:
            summary["reasons"].append(f"items in categories not listed as checked: {sorted(unknown)}")
        passed_line, violated = kit_verdict(out)
        if summary["total"]:
            summary["reasons"].append(f"{summary['total']} DRC violation(s)")
            if violated is None:
                summary["reasons"].append("kit log lacks its 'Violated rules are' line")
            elif violated != set(counts):
                summary["reasons"].append(
                    f"kit's violated rules {sorted(violated)} differ from the database's "
                    f"{sorted(counts)}")
            if p.returncode == 0:
                summary["reasons"].append("kit script exited 0 despite violations")
        else:
            if p.returncode != 0:
                summary["reasons"].append(f"kit script exited {p.returncode} with zero items")
            if violated:
                summary["reasons"].append(f"kit log names violated rules {sorted(violated)}")
            if not passed_line:
                summary["reasons"].append("kit log lacks its 'DRC Check Passed' line")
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


def exit_code(s):
    if s["verdict"] == "PASS":
        return EXIT_PASS
    return EXIT_NORUN if s.get("norun") else EXIT_FAIL


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--kit", default=None, help="kit directory name under $PDK_ROOT "
                    "(default: spec.yaml kit.name)")
    ap.add_argument("--drc-script", default=None,
                    help="path of the DRC runner (default: the kit's run_drc.py)")
    ap.add_argument("--timeout", type=float, default=900, help="safety net, seconds")
    a = ap.parse_args(argv)
    s = run(a.gds, a.cell, a.run_dir, kit=a.kit, script=a.drc_script, timeout=a.timeout)
    report(s)
    return exit_code(s)


if __name__ == "__main__":
    sys.exit(main())
