"""stqa command line.

  python -m stqa --gds X.gds --lef X.lef [--cell NAME ...] [--kit KIT] [--spec SPEC.yaml]
                 [--cdl F ...] [--lib F ...] [--verilog F ...] [--rdb OUT.lyrdb]
      one line a finding (rule id, cell, item, measured, limit), then one line
      `stqa: access <cell> <pin> <n>` a signal pin (its number of Via1 access points, rule
      ACCESS_POINTS), then a summary. With view files given, the views rules (stqa/views.py)
      also run over the checked cells and the files' cell lists (a missing or unreadable view
      file: exit 2). --rdb also writes the findings as a KLayout marker database (stqa/rdb.py;
      `klayout X.gds -m OUT.lyrdb`).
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
from . import views
from .families import access, taps

ROOT = Path(__file__).resolve().parent.parent


def _run_cells(a):
    check.kit_library(a.kit)
    names, findings = check.check_files(a.gds, a.lef, a.cell, spec_path=a.spec)
    if a.cdl or a.lib or a.verilog:
        vf, note = views.check_files(names, a.lef, a.cdl or (), a.lib or (), a.verilog or (), spec_path=a.spec)
        findings += vf
        print(f"stqa: {note}")
    for f in findings:
        print(f.line())
    ly = check.read_gds(a.gds)
    spec = speclib.load(a.spec) if a.spec else speclib.load()
    counts = access.pin_access(ly, names, check.Context(ly.dbu, spec=spec))
    for (c, p), n in sorted(counts.items()):
        print(f"stqa: access {c} {p} {n}")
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
    if isinstance(val, dict):   # named values: each with its key
        val = ", ".join(f"{k} {v}" for k, v in val.items())
    elif isinstance(val, float):
        val = f"{val:.6f}".rstrip("0").rstrip(".") if val else "0"
    return f"{val} {row['unit']}"


def summary_lines(ctx, names, per_rule, skipped=None):
    """One row a rule of the rule table (whatever rules it holds), in its order. skipped:
    {rule: reason} of the rules not applied (the other tap policy's)."""
    skipped = skipped or {}
    out = ["## Summary: one row a rule", "",
           "| rule | value | kit cells pass | kit cells fail | findings |", "|---|---|---|---|---|"]
    for rid, row in ctx.rules.items():
        if rid in skipped:
            out.append(f"| {rid} | {_md(_rule_value(row))} | - | - | not applied: {_md(skipped[rid])} |")
            continue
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


def pin_access_lines(ly, ctx, names):
    """The number of Via1 access points of every labelled signal pin (ACCESS_POINTS,
    stqa/families/access.py): how many pins have each count, and one row a pin."""
    points = access.pin_access(ly, names, ctx)
    need = ctx.value("ACCESS_POINTS")["min_points"]
    hist = defaultdict(int)
    for n in points.values():
        hist[n] += 1
    short = sorted(f"{c} {p}" for (c, p), n in points.items() if n < need)
    out = ["## Access points a signal pin (ACCESS_POINTS)", "",
           f"ACCESS_POINTS judges signal pins (the supply pins are not judged): {len(points)} labelled signal "
           "pins; access points a pin: " + ", ".join(f"{k}: {hist[k]} pin(s)" for k in sorted(hist))
           + f". Pins with fewer than {need}: {len(short)} ({', '.join(short) or '-'}).", "",
           "| cell | access points a pin |", "|---|---|"]
    by_cell = defaultdict(list)
    for (c, p), n in sorted(points.items()):
        by_cell[c].append(f"{p} {n}")
    out += [f"| {c} | {', '.join(v)} |" for c, v in sorted(by_cell.items())]
    out.append("")
    return out


def kit_lib_report(kit=None, report=None, rdb_path=None):
    kl = check.kit_library(kit)
    table, lib = kl.table, kl.name
    gds, lef = kl.file("gds"), kl.file("lef")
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
    # the views rules over the kit's LEF, CDL, Verilog and each of its Liberty files
    vf, vfiles = views.kit_views(kl, names, ctx)
    for f in vf:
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
    out.append(f"Written by `bin/stqa --kit-lib` (stqa/__main__.py) from the kit's {lib} GDS, LEF, CDL, Liberty and Verilog, read "
               f"in place under $PDK_ROOT/{table['kit']}; rule values from stqa/rules.yaml.")
    out.append("")
    out.append(f"- cells checked: {len(names)} (CLASS: " + ", ".join(
        f"{c or 'none'} {sum(1 for v in classes.values() if v == c)}" for c in sorted(set(classes.values()))) + ")")
    out.append(f"- rules: {len(ctx.rules)}, each applied to every cell but those marked not applied; "
               f"findings: {len(findings)}")
    out.append(f"- cells with no finding: {len(names) - len(fail_cells)}; cells with findings: {len(fail_cells)}")
    out.append(f"- kit LEF SITE {ctx.value('LEF_SITE')}: " + (f"SIZE {site[0]} BY {site[1]}" if site else "missing")
               + f"; table SITE_WIDTH {ctx.value('SITE_WIDTH')}, ROW_HEIGHT {ctx.value('ROW_HEIGHT')}: "
               + ("equal" if site_ok else "DIFFERENT"))
    out.append("- views rules (VIEWS_*) read: " + ", ".join(
        p.name for key in ("lef", "cdl", "lib", "verilog") for p in ([vfiles[key]] if key == "lef" else vfiles[key])))
    out.append(f"- tap policy of the kit's cells: taps: {kit_entry.get('taps', 'none')} (the rule table's "
               "kit_cell_entry; the kit has no entry in the specification)")
    out.append("")
    skipped = taps.not_applied(kit_entry)
    out.append("Every rule was applied to every kit cell, the SPACER (fill) and ANTENNACELL classes "
               "included; none is skipped but the rules marked not applied (the other tap policy's). "
               "LEF_ANTENNA judges signal pins: it compared "
               f"{n_signal} labelled signal pins; {len(no_signal)} cells have none, so it has nothing to judge "
               f"there (counted as pass): {', '.join(no_signal) or '-'}.")
    out.append("")
    out += summary_lines(ctx, names, per_rule, skipped)
    out += findings_lines(ctx, per_rule)
    out += pin_access_lines(ly, ctx, names)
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
    ap.add_argument("--cdl", nargs="+", action="extend", help="CDL view files (views rules)")
    ap.add_argument("--lib", nargs="+", action="extend", help="Liberty view files (views rules)")
    ap.add_argument("--verilog", nargs="+", action="extend", help="Verilog view files (views rules)")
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
