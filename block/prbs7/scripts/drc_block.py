#!/usr/bin/env python3
"""Kit DRC (KLayout, the kit's run_drc.py) of the routed block's GDS; zero items required.

  drc_block.py --gds build/block/results/ihp-sg13g2/prbs7/base/6_final.gds --out build/block/drc

Runs `run_drc.py --no_density --mp=3` (extra rule set on). Its exit code is not trusted alone
(with --mp>1 a table that throws is only logged): the run passes only if every table the kit's
script runs (the rule decks under feol, beol, forbidden, geometry, pin, plus sg13g2_maximal)
has a log that ends its run, the one result database parses, lists checked rules, and holds no
<item>. Writes OUT/result.json; exit 0 only on a pass.
"""
import argparse
import json
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))
from stqa import spec as stqa_spec  # noqa: E402

MP = 3


class DrcError(Exception):
    pass


def drc_dir():
    return stqa_spec.kit_root() / "libs.tech" / "klayout" / "tech" / "drc"


def expected_tables(d=None):
    """Table names as the kit's run_drc.py derives them (no density, extra rules on)."""
    d = d or drc_dir()
    names = []
    for sub in ("feol", "beol", "forbidden", "geometry", "pin"):
        for f in sorted((d / "rule_decks" / sub).glob("*.drc")):
            parts = f.stem.split("_")
            names.append("_".join(parts[2:]) if len(parts) >= 3 else f.stem)
    names.append("sg13g2_maximal")
    if len(names) < 10:
        raise DrcError(f"only {len(names)} DRC tables found under {d}")
    return names


def count_items(lyrdb):
    """(item count, Counter by category, number of categories checked) of a KLayout RDB."""
    try:
        root = ET.parse(lyrdb).getroot()
    except (ET.ParseError, OSError) as e:
        raise DrcError(f"result database {lyrdb} not readable: {e}")
    items, cats = root.find("items"), root.find("categories")
    if items is None or cats is None:
        raise DrcError(f"result database {lyrdb} has no <items> or <categories>")
    by_cat = Counter()
    for it in items.findall("item"):
        c = it.find("category")
        by_cat[(c.text or "?").strip().strip("'") if c is not None else "?"] += 1
    return sum(by_cat.values()), by_cat, len(cats.findall(".//category"))


def check_run(run_dir, stdout, gds_stem, top, tables):
    fails = []
    if re.search(r"generated an exception|Traceback", stdout):
        fails.append("a DRC table raised an exception")
    for t in tables:
        log = run_dir / f"{gds_stem}_{top}_{t}.log"
        if not log.is_file():
            fails.append(f"table {t}: no log {log.name}")
        elif not re.search(r"KLayout DRC run for (tables '[^']*'|maximum ruleSet) completed in", log.read_text(errors="replace")):
            fails.append(f"table {t}: run did not complete")
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if len(dbs) != 1:
        fails.append(f"{len(dbs)} result databases, want 1")
        return fails, None
    n, by_cat, ncat = count_items(dbs[0])
    if ncat == 0:
        fails.append("result database lists no checked rule")
    if n:
        fails.append(f"{n} DRC item(s): {dict(by_cat)}")
    return fails, {"items": n, "by_category": dict(by_cat), "categories_checked": ncat,
                   "lyrdb": str(dbs[0])}


def top_cell(gds):
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise DrcError(f"{gds}: not readable: {e}")
    tops = [c.name for c in ly.top_cells()]
    if len(tops) != 1:
        raise DrcError(f"{gds}: {len(tops)} top cells {tops}")
    return tops[0]


def run(gds, out, timeout=900):
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise DrcError(f"missing GDS {gds}")
    top = top_cell(gds)
    run_dir = Path(out).resolve() / "run"
    if run_dir.exists():
        for f in run_dir.iterdir():
            f.unlink()
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [sys.executable, str(drc_dir() / "run_drc.py"), f"--path={gds}", f"--run_dir={run_dir}",
           f"--topcell={top}", "--no_density", "--density_thr=1", f"--mp={MP}"]
    p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
    (Path(out) / "drc.out").write_text(" ".join(cmd) + "\n" + p.stdout + p.stderr)
    fails, info = check_run(run_dir, p.stdout + p.stderr, gds.stem, top, expected_tables())
    if p.returncode != 0:
        fails.append(f"run_drc.py exit {p.returncode}")
    return {"gds": str(gds), "top": top, "exit": p.returncode, "status": "FAIL" if fails else "PASS",
            "failures": fails, **(info or {})}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--gds", type=Path, required=True)
    ap.add_argument("--out", type=Path, required=True)
    a = ap.parse_args(argv)
    a.out.mkdir(parents=True, exist_ok=True)
    rf = a.out / "result.json"
    if rf.exists():
        rf.unlink()
    try:
        res = run(a.gds, a.out)
    except (DrcError, subprocess.TimeoutExpired) as e:
        print(f"FAIL: {e}", file=sys.stderr)
        return 1
    rf.write_text(json.dumps(res, indent=1) + "\n")
    print(res["status"], f"{res.get('items')} DRC items, {res.get('categories_checked')} rules checked",
          *res["failures"])
    return 0 if res["status"] == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
