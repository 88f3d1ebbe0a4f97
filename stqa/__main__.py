"""stqa command line.

  python -m stqa --gds X.gds --lef X.lef [--cell NAME ...] [--kit KIT] [--spec SPEC.yaml]
                 [--rdb OUT.lyrdb]
      one line a finding (rule id, cell, item, measured, limit), then a summary; --rdb also
      writes the findings as a KLayout marker database (stqa/rdb.py; `klayout X.gds -m OUT.lyrdb`).
      exit 0: no finding; 1: findings; 2: an input it cannot read (missing or garbled GDS/LEF,
      a cell absent from the GDS or LEF, an unknown kit); 3: the checker itself crashed.
  python -m stqa --kit-lib [--kit KIT] [--report build/reports/stqa_kit.md] [--rdb OUT.lyrdb]
      runs every rule over the kit's own standard-cell library (its GDS and LEF read in place
      under $PDK_ROOT) and writes the report. exit 0 when the report is written (the kit's
      findings are in it), 1 when the table's row height or site width differ from the kit
      LEF's SITE statement, 2 on unreadable input.
"""
import argparse
import sys
import traceback
from collections import defaultdict
from pathlib import Path

from . import check
from . import spec as speclib

ROOT = Path(__file__).resolve().parent.parent


def _kit(name):
    table, _ = check.load_rules()
    name = name or speclib.load()["kit"]["name"]
    try:
        k = speclib.kit_root(name)
    except speclib.KitError as e:
        raise check.InputError(f"unknown kit '{name}': {e}") from None
    if name != table["kit"]:
        raise check.InputError(f"the stqa rule table is for kit '{table['kit']}', not '{name}'")
    return k, table


def _run_cells(a):
    _kit(a.kit)
    names, findings = check.check_files(a.gds, a.lef, a.cell, spec_path=a.spec)
    for f in findings:
        print(f.line())
    if a.rdb:
        _write_rdb(a.rdb, a.gds, names, findings, a.spec)
    bad = sorted({f.cell for f in findings})
    rules = sorted({f.rule for f in findings})
    print(f"stqa: {len(names)} cell(s) checked, {len(findings)} finding(s) in {len(bad)} cell(s)"
          + (f"; rules: {' '.join(rules)}" if rules else ""))
    return 1 if findings else 0


def _write_rdb(path, gds, names, findings, spec_path=None):
    """The findings as a KLayout marker database (stqa/rdb.py) over the GDS they came from."""
    from . import rdb
    ly = check.read_gds(gds)
    spec = speclib.load(spec_path) if spec_path else speclib.load()
    ctx = check.Context(ly.dbu, spec=spec)
    rdb.write_findings(path, gds, ly, list(names), findings, ctx,
                       f"bin/stqa (stqa/__main__.py): {len(names)} cell(s) of {Path(gds).name}")
    print(f"stqa: marker database {path} ({len(findings)} item(s))")


def _md(text):
    """A value as a Markdown table cell (a '|' would end the cell)."""
    return str(text).replace("|", "\\|")


def _rule_value(row):
    val = row["value"]
    if isinstance(val, dict):
        val = " ".join(str(v) for v in val.values())
    elif isinstance(val, float):
        val = f"{val:.6f}".rstrip("0").rstrip(".") if val else "0"
    return f"{val} {row['unit']}"


def summary_lines(ctx, names, per_rule):
    """One row a rule of the rule table (whatever rules it holds), in its order."""
    out = ["## Summary: one row a rule", "",
           "| rule | value | kit cells pass | kit cells fail | findings |", "|---|---|---|---|---|"]
    for rid, row in ctx.rules.items():
        fs = per_rule.get(rid, [])
        cells = {f.cell for f in fs}
        out.append(f"| {rid} | {_md(_rule_value(row))} | {len(names) - len(cells)} | {len(cells)} | {len(fs)} |")
    out.append("")
    return out


def findings_lines(ctx, per_rule):
    """Every finding in full, grouped by rule in the rule table's order, cells in name order."""
    out = ["## Every finding, by rule", ""]
    total = sum(len(fs) for fs in per_rule.values())
    if not total:
        return out + ["No rule gives a finding on the kit's cells.", ""]
    for rid in ctx.rules:
        fs = per_rule.get(rid, [])
        if not fs:
            continue
        out += [f"### {rid} ({len(fs)} finding(s) in {len({f.cell for f in fs})} cell(s))", "",
                "| cell | item | measured | limit |", "|---|---|---|---|"]
        out += [f"| {f.cell} | {_md(f.item)} | {_md(f.measured)} | {_md(f.limit)} |" for f in fs]
        out.append("")
    return out


def pin_access_lines(ly, leflib, ctx, names):
    """PLACE FOR THE PER-PIN ACCESS TABLE: the per-pin access counts of the pins-on-tracks
    family (a function of stqa/families/access.py returns them) go here, as Markdown lines of
    their own section. Until that function exists this section is left out of the report."""
    return []


def kit_lib_report(kit=None, report=None, rdb_path=None):
    k, table = _kit(kit)
    lib = table["kit_stdcell"]
    gds = k / "libs.ref" / lib / "gds" / f"{lib}.gds"
    lef = k / "libs.ref" / lib / "lef" / f"{lib}.lef"
    ly = check.read_gds(gds)
    leflib = check.read_lef(lef)
    ctx = check.Context(ly.dbu)
    names = sorted(c.name for c in ly.top_cells())
    missing = [n for n in names if n not in leflib.macros]
    if missing:
        raise check.InputError(f"kit cells without a LEF MACRO: {missing}")
    per_rule = defaultdict(list)
    findings = []
    classes = {}
    # the kit's cells have no entry in our specification: the rule table's kit_cell_entry
    # stands for it (their tap policy)
    kit_entry = table.get("kit_cell_entry", {})
    for n in names:
        m = leflib.macros[n]
        classes[n] = " ".join(m.cls or [])
        for f in check.check_cell(ly, n, m, ctx, kit_entry):
            per_rule[f.rule].append(f)
            findings.append(f)
    # cells where LEF_ANTENNA has nothing to judge (no labelled signal pin): named in the report
    no_signal = []
    n_signal = 0
    for n in names:
        sig = {t for t, _ in check._texts(ly, ly.cell(n), ctx.l_text)} - {ctx.power, ctx.ground}
        n_signal += len(sig)
        if not sig:
            no_signal.append(n)
    site = leflib.sites.get(ctx.value("LEF_SITE"))
    site_ok = (site is not None and ctx.to_dbu(site[0]) == ctx.rule_dbu("SITE_WIDTH")
               and ctx.to_dbu(site[1]) == ctx.rule_dbu("ROW_HEIGHT"))
    fail_cells = sorted({f.cell for f in findings})

    out = []
    out.append(f"# stqa rules on the kit's own {lib}")
    out.append("")
    out.append(f"Written by `bin/stqa --kit-lib` (stqa/__main__.py) from the kit's {lib} GDS and LEF, read "
               f"in place under $PDK_ROOT/{table['kit']}; rule values from stqa/rules.yaml.")
    out.append("")
    out.append(f"- cells checked: {len(names)} (CLASS: " + ", ".join(
        f"{c or 'none'} {sum(1 for v in classes.values() if v == c)}" for c in sorted(set(classes.values()))) + ")")
    out.append(f"- rules: {len(ctx.rules)}, each applied to every cell; findings: {len(findings)}")
    out.append(f"- cells with no finding: {len(names) - len(fail_cells)}; cells with findings: {len(fail_cells)}")
    out.append(f"- kit LEF SITE {ctx.value('LEF_SITE')}: " + (f"SIZE {site[0]} BY {site[1]}" if site else "missing")
               + f"; table SITE_WIDTH {ctx.value('SITE_WIDTH')}, ROW_HEIGHT {ctx.value('ROW_HEIGHT')}: "
               + ("equal" if site_ok else "DIFFERENT"))
    out.append("")
    out.append("Every rule was applied to every kit cell, the SPACER (fill) and ANTENNACELL classes "
               "included; none is skipped. LEF_ANTENNA judges signal pins: it compared "
               f"{n_signal} labelled signal pins; {len(no_signal)} cells have none, so it has nothing to judge "
               f"there (counted as pass): {', '.join(no_signal) or '-'}.")
    out.append("")
    out += summary_lines(ctx, names, per_rule)
    out += findings_lines(ctx, per_rule)
    out += pin_access_lines(ly, leflib, ctx, names)
    from . import kitdocs
    out += kitdocs.lines(ly, names, ctx)
    text = "\n".join(out).rstrip("\n") + "\n"
    report = Path(report) if report else ROOT / "build" / "reports" / "stqa_kit.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text)
    print(text, end="")
    if rdb_path:
        from . import rdb
        rdb.write_findings(rdb_path, gds, ly, names, findings, ctx,
                           f"bin/stqa --kit-lib (stqa/__main__.py): {len(names)} cells of {gds.name}")
        print(f"stqa: marker database {rdb_path} ({len(findings)} item(s))")
    return 0 if site_ok else 1


def main(argv=None):
    ap = argparse.ArgumentParser(prog="stqa", description="stqa row-fit checks against the kit's standard-cell row")
    ap.add_argument("--gds")
    ap.add_argument("--lef")
    ap.add_argument("--cell", nargs="+", action="extend")
    ap.add_argument("--kit", help="process kit under $PDK_ROOT (default: spec kit.name)")
    ap.add_argument("--spec", help="specification giving net names and each cell's entry (default spec/spec.yaml)")
    ap.add_argument("--kit-lib", action="store_true", help="run over the kit's own standard cells, write the report")
    ap.add_argument("--rdb", help="also write the findings as a KLayout marker database (.lyrdb)")
    ap.add_argument("--report", help="report path for --kit-lib (default build/reports/stqa_kit.md; `make views` copies it to reports/)")
    a = ap.parse_args(argv)
    try:
        if a.kit_lib:
            return kit_lib_report(a.kit, a.report, a.rdb)
        if not a.gds or not a.lef:
            print("stqa: error: --gds and --lef are required (or --kit-lib)", file=sys.stderr)
            return 2
        return _run_cells(a)
    except check.InputError as e:
        print(f"stqa: error: {e}", file=sys.stderr)
        return 2
    except Exception:  # a crash is a failure of its own kind, never a pass
        traceback.print_exc()
        print("stqa: internal error: the checks did not complete", file=sys.stderr)
        return 3


if __name__ == "__main__":
    sys.exit(main())
