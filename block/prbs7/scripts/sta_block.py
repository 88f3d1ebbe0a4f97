#!/usr/bin/env python3
"""Sign-off STA of the routed PRBS block with OpenSTA (`sta`) at every corner of the spec.

For each corner c in spec/spec.yaml `corners`: the kit's Liberty (corners.c.kit_liberty, read
from the kit's libs.ref) and ours (corners.c.liberty), 6_final.v, the SDC generated from the
spec (constraint.sdc), propagated clocks, and the parasitics of the RC set that the spec names
for c (block.corner_rc.c). Reports worst setup and hold slack and the spec's limits.

Gate: at every corner worst setup slack >= 0, worst hold slack >= 0, no max slew / fanout /
capacitance violation, every driver annotated from the SPEF. Every report section must parse;
a missing input, an unknown line in the SDC, a constraint that differs from the spec, an
OpenSTA error or warning, a missing section or a time-out fails.

  sta_block.py --results build/block/results/ihp-sg13g2/prbs7/base --out build/block/sta
Writes OUT/<corner>.tcl, OUT/<corner>.log and OUT/result.json; exit 0 only on a pass.
"""
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
BLOCK = HERE.parent
ROOT = BLOCK.parent.parent
sys.path.insert(0, str(ROOT))
from stqa import spec as stqa_spec  # noqa: E402

SDC = BLOCK / "constraint.sdc"
# RC set names of spec block.corner_rc -> parasitics file in the flow's results folder.
# The platform has one extraction rule set (OpenRCX, the platform's rcx_patterns.rules) and
# one estimation set (setRC.tcl): the routed block's only parasitics are 6_final.spef.
RC_SETS = {"platform_rcx": "6_final.spef"}
FLOP_CELL = "stqa_tspc_dff_1"


class StaError(Exception):
    pass


# ---------------------------------------------------------------- SDC against the spec
_SDC_LINES = [
    ("design", re.compile(r"^current_design (\S+)$")),
    ("period", re.compile(r"^set clk_period (\S+)$")),
    ("clock", re.compile(r"^create_clock -name (\S+) -period \$clk_period \[get_ports (\S+)\]$")),
    ("uncertainty", re.compile(r"^set_clock_uncertainty (\S+) \[get_clocks (\S+)\]$")),
    ("input_delay", re.compile(r"^set_input_delay (\S+) -clock (\S+) \[get_ports load\]$")),
    ("output_delay", re.compile(r"^set_output_delay (\S+) -clock (\S+) \[get_ports \{q\[\*\]\}\]$")),
    ("max_transition", re.compile(r"^set_max_transition (\S+) \[current_design\]$")),
    ("max_fanout", re.compile(r"^set_max_fanout (\S+) \[current_design\]$")),
    ("max_capacitance", re.compile(r"^set_max_capacitance (\S+) \[current_design\]$")),
    ("driving_cell", re.compile(r"^set_driving_cell -lib_cell (\S+) -pin (\S+) \[all_inputs\]$")),
    ("port_load", re.compile(r"^set_load (\S+) \[all_outputs\]$")),
    ("derate_early", re.compile(r"^set_timing_derate -early (\S+)$")),
    ("derate_late", re.compile(r"^set_timing_derate -late (\S+)$")),
]


def parse_sdc(text):
    """Every non-comment line must be one of the known commands, each exactly once."""
    got = {}
    for ln in text.splitlines():
        ln = ln.strip()
        if not ln or ln.startswith("#"):
            continue
        for key, rx in _SDC_LINES:
            m = rx.match(ln)
            if m:
                if key in got:
                    raise StaError(f"SDC: '{key}' given twice")
                got[key] = m.groups()
                break
        else:
            raise StaError(f"SDC: unparsed line {ln!r}")
    missing = [k for k, _ in _SDC_LINES if k not in got]
    if missing:
        raise StaError(f"SDC: missing {missing}")
    return got


def _f(x, what):
    try:
        return float(x)
    except ValueError:
        raise StaError(f"SDC: {what} is not a number: {x!r}")


def sdc_values(text):
    """The SDC's figures in the spec's terms."""
    g = parse_sdc(text)
    period = _f(g["period"][0], "clock period")
    clk = g["clock"]
    if clk[0] != clk[1]:
        raise StaError(f"SDC: clock name {clk[0]} differs from its port {clk[1]}")
    for key in ("uncertainty", "input_delay", "output_delay"):
        if g[key][1] != clk[0]:
            raise StaError(f"SDC: {key} refers to clock {g[key][1]}, not {clk[0]}")
    return {
        "name": g["design"][0],
        "clock_port": clk[1],
        "period_ns": period,
        "uncertainty_ns": _f(g["uncertainty"][0], "uncertainty"),
        "input_delay_ns": _f(g["input_delay"][0], "input delay"),
        "output_delay_ns": _f(g["output_delay"][0], "output delay"),
        "max_transition_ns": _f(g["max_transition"][0], "max transition"),
        "max_fanout": _f(g["max_fanout"][0], "max fanout"),
        "max_capacitance_pf": _f(g["max_capacitance"][0], "max capacitance"),
        "driving_cell": g["driving_cell"][0],
        "driving_pin": g["driving_cell"][1],
        "port_load_pf": _f(g["port_load"][0], "output port load"),
        "derate_early": _f(g["derate_early"][0], "early derate"),
        "derate_late": _f(g["derate_late"][0], "late derate"),
    }


def expected_values(spec):
    b = spec["block"]
    p = float(b["clock"]["period_ns"])
    return {
        "name": b["name"],
        "clock_port": b["clock"]["port"],
        "period_ns": p,
        "uncertainty_ns": float(b["clock"]["uncertainty_ns"]),
        "input_delay_ns": float(b["io_delay_fraction"]) * p,
        "output_delay_ns": float(b["io_delay_fraction"]) * p,
        "max_transition_ns": float(b["limits"]["max_transition_ns"]),
        "max_fanout": float(b["limits"]["max_fanout"]),
        "max_capacitance_pf": float(b["limits"]["max_capacitance_pf"]),
        "driving_cell": b["ports"]["driving_cell"],
        "driving_pin": b["ports"]["driving_pin"],
        "port_load_pf": float(b["ports"]["load_pf"]),
        "derate_early": float(b["derates"]["early"]),
        "derate_late": float(b["derates"]["late"]),
    }


def compare_sdc(text, spec):
    """List of differences between the SDC and the spec (empty: they agree)."""
    got, want = sdc_values(text), expected_values(spec)
    diffs = []
    for k, w in want.items():
        g = got[k]
        if isinstance(w, float):
            if abs(g - w) > 1e-9 * max(1.0, abs(w)):
                diffs.append(f"{k}: SDC {g} != spec {w}")
        elif g != w:
            diffs.append(f"{k}: SDC {g} != spec {w}")
    return diffs


# ---------------------------------------------------------------- run plan per corner
def corner_plan(spec, results, own_lib=True):
    """[(corner, [liberty files], spef)] from the spec; every file must exist."""
    k = stqa_spec.kit_root()
    libdir = k / "libs.ref" / spec["kit"]["stdcell_lib"] / "lib"
    rc = spec["block"].get("corner_rc")
    if not isinstance(rc, dict):
        raise StaError("spec/spec.yaml: block.corner_rc missing")
    plan = []
    for c, cv in spec["corners"].items():
        if c not in rc:
            raise StaError(f"spec/spec.yaml: block.corner_rc has no entry for corner '{c}'")
        if rc[c] not in RC_SETS:
            raise StaError(f"corner '{c}': RC set '{rc[c]}' unknown (known: {sorted(RC_SETS)})")
        libs = [libdir / cv["kit_liberty"]] + ([ROOT / cv["liberty"]] if own_lib else [])
        spef = Path(results) / RC_SETS[rc[c]]
        for f in libs + [spef, Path(results) / "6_final.v"]:
            if not f.is_file():
                raise StaError(f"corner '{c}': missing input {f}")
        plan.append((c, rc[c], libs, spef))
    if not plan:
        raise StaError("spec/spec.yaml: no corners")
    return plan


def tcl_script(name, libs, netlist, sdc, spef, flop_cell):
    s = [f"read_liberty {{{l}}}" for l in libs]
    s += [
        f"read_verilog {{{netlist}}}",
        f"link_design {name}",
        f"read_sdc {{{sdc}}}",
        "set_propagated_clock [all_clocks]",
        f"read_spef {{{spef}}}",
        'puts "STQA_SECTION annotation"', "report_parasitic_annotation",
        'puts "STQA_SECTION clock"', "report_clock_properties",
        'puts "STQA_SECTION clocknet"',
        f"foreach i [get_cells -quiet -filter \"ref_name == {flop_cell}\" *] {{",
        "  puts \"FLOP [get_full_name $i] [get_full_name [get_nets -of_objects [get_pins [get_full_name $i]/CLK]]]\" }",
        'puts "STQA_SECTION setup_path"',
        "report_checks -path_delay max -digits 4 -fields {slew cap fanout}",
        'puts "STQA_SECTION hold_path"',
        "report_checks -path_delay min -digits 4 -fields {slew cap fanout}",
        'puts "STQA_SECTION worst"',
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        'puts "STQA_SECTION limits"',
        "report_check_types -max_slew -max_capacitance -max_fanout",
        'puts "STQA_SECTION violators"',
        "report_check_types -max_slew -max_capacitance -max_fanout -violators",
        'puts "STQA_SECTION check_setup"',
        "check_setup -verbose",
        'puts "STQA_SECTION end"',
    ]
    return "\n".join(s) + "\n"


# ---------------------------------------------------------------- report parsing
_NUM = r"(-?\d+(?:\.\d+)?)"


def split_sections(text):
    secs, cur = {}, None
    for ln in text.splitlines():
        m = re.match(r"^STQA_SECTION (\w+)$", ln)
        if m:
            cur = m.group(1)
            if cur in secs:
                raise StaError(f"section {cur} twice")
            secs[cur] = []
        elif cur is not None:
            secs[cur].append(ln)
        elif ln.strip():
            secs.setdefault("_pre", []).append(ln)
    need = ["annotation", "clock", "clocknet", "setup_path", "hold_path", "worst", "limits",
            "violators", "check_setup", "end"]
    missing = [n for n in need if n not in secs]
    if missing:
        raise StaError(f"report sections missing: {missing}")
    return secs


def parse_report(text, spec_vals, n_flops):
    bad = [ln for ln in text.splitlines() if re.search(r"\b(error|warning)\b", ln, re.I)]
    if bad:
        raise StaError(f"OpenSTA errors/warnings: {bad[:5]}")
    secs = split_sections(text)
    extra = [ln for ln in secs.get("_pre", [])]
    if extra:
        raise StaError(f"unexpected output before the first section: {extra[:3]}")
    if any(ln.strip() for ln in secs["end"]):
        raise StaError(f"unexpected output after the last section: {secs['end'][:3]}")
    r = {}
    # check_setup -verbose: unconstrained endpoints, unclocked registers, loops ... (none allowed)
    cs = [ln for ln in secs["check_setup"] if ln.strip()]
    if cs:
        raise StaError(f"check_setup reports: {cs[:5]}")
    # annotation
    ann = "\n".join(secs["annotation"])
    m1 = re.search(r"^Found (\d+) unannotated drivers\.$", ann, re.M)
    m2 = re.search(r"^Found (\d+) partially unannotated drivers\.$", ann, re.M)
    if not (m1 and m2):
        raise StaError("annotation section not parsed")
    r["unannotated_drivers"] = int(m1.group(1)) + int(m2.group(1))
    # clock
    clk = [ln.split() for ln in secs["clock"] if re.match(rf"^\S+\s+{_NUM}\s+{_NUM}\s+{_NUM}$", ln.strip())]
    if len(clk) != 1 or clk[0][0] != spec_vals["clock_port"]:
        raise StaError(f"clock section not parsed: {secs['clock']}")
    r["clock_period_ns"] = float(clk[0][1])
    # clock net of every flop
    flops = {}
    for ln in secs["clocknet"]:
        m = re.match(r"^FLOP (\S+) (\S+)$", ln)
        if not m:
            raise StaError(f"clocknet line not parsed: {ln!r}")
        flops[m.group(1)] = m.group(2)
    r["flops"] = len(flops)
    r["flops_on_clock_port"] = sum(1 for n in flops.values() if n == spec_vals["clock_port"])
    # paths
    for key in ("setup_path", "hold_path"):
        sl = [float(m.group(1)) for ln in secs[key]
              for m in [re.match(rf"^\s*{_NUM}\s+slack \((MET|VIOLATED)\)$", ln)] if m]
        if len(sl) != 1:
            raise StaError(f"{key}: no single slack line")
        r[key + "_slack"] = sl[0]
        sp = [ln.split(":", 1)[1].strip() for ln in secs[key] if ln.startswith("Startpoint:")]
        ep = [ln.split(":", 1)[1].strip() for ln in secs[key] if ln.startswith("Endpoint:")]
        if len(sp) != 1 or len(ep) != 1:
            raise StaError(f"{key}: start/end point not parsed")
        r[key + "_from"], r[key + "_to"] = sp[0], ep[0]
    # worst slacks
    w = {}
    for ln in secs["worst"]:
        if not ln.strip():
            continue
        m = re.match(rf"^worst slack (max|min) {_NUM}$", ln.strip())
        if not m:
            raise StaError(f"worst section: unparsed line {ln!r}")
        w[m.group(1)] = float(m.group(2))
    if set(w) != {"max", "min"}:
        raise StaError(f"worst section: got {sorted(w)}")
    r["setup_ws_ns"], r["hold_ws_ns"] = w["max"], w["min"]
    if abs(r["setup_ws_ns"] - r["setup_path_slack"]) > 1e-4 or abs(r["hold_ws_ns"] - r["hold_path_slack"]) > 1e-4:
        raise StaError("worst slack differs from the reported path's slack")
    # limits: one table per check, its Limit column must be the spec's
    lim = parse_limits(secs["limits"])
    want = {"max slew": spec_vals["max_transition_ns"], "max fanout": spec_vals["max_fanout"],
            "max capacitance": spec_vals["max_capacitance_pf"]}
    if set(lim) != set(want):
        raise StaError(f"limits section: tables {sorted(lim)}, want {sorted(want)}")
    for k, v in want.items():
        if abs(lim[k]["limit"] - v) > 0.005 * max(1.0, v):
            raise StaError(f"{k}: limit used {lim[k]['limit']} != spec {v}")
    r["limits_used"] = {k: lim[k]["limit"] for k in lim}
    r["limits_worst_slack"] = {k: lim[k]["slack"] for k in lim}
    vio = [ln for ln in secs["violators"] if ln.strip()]
    r["limit_violations"] = len([ln for ln in vio if "VIOLATED" in ln])
    if vio and not r["limit_violations"]:
        raise StaError(f"violators section: unparsed lines {vio[:3]}")
    return r


def parse_limits(lines):
    tabs, cur, header = {}, None, False
    for ln in lines:
        s = ln.strip()
        if not s:
            continue
        if s in ("max slew", "max fanout", "max capacitance"):
            cur, header = s, False
            continue
        if cur is None:
            raise StaError(f"limits: line outside a table {s!r}")
        if s.startswith("Pin") or set(s) == {"-"}:
            header = True
            continue
        m = re.match(rf"^(\S+)\s+{_NUM}\s+{_NUM}\s+{_NUM} \((MET|VIOLATED)\)$", s)
        if not (m and header):
            raise StaError(f"limits: unparsed line {s!r}")
        tabs[cur] = {"pin": m.group(1), "limit": float(m.group(2)), "value": float(m.group(3)),
                     "slack": float(m.group(4))}
        cur = None
    return tabs


def worst_over_corners(per_corner, key):
    """(corner, value) of the least `key` over the corners (the worst slack)."""
    if not per_corner:
        raise StaError("no corner results")
    c = min(per_corner, key=lambda k: per_corner[k][key])
    return c, per_corner[c][key]


def gate(per_corner, n_flops_expected):
    fails = []
    for c, r in per_corner.items():
        if r["setup_ws_ns"] < 0:
            fails.append(f"{c}: setup worst slack {r['setup_ws_ns']} < 0")
        if r["hold_ws_ns"] < 0:
            fails.append(f"{c}: hold worst slack {r['hold_ws_ns']} < 0")
        if r["limit_violations"]:
            fails.append(f"{c}: {r['limit_violations']} limit violation(s)")
        if r["unannotated_drivers"]:
            fails.append(f"{c}: {r['unannotated_drivers']} driver(s) not annotated from SPEF")
        if r["flops_on_clock_port"] != r["flops"] or not r["flops"]:
            fails.append(f"{c}: {r['flops'] - r['flops_on_clock_port']} of {r['flops']} flip-flops "
                         "not clocked directly by the clock port")
        if n_flops_expected is not None and r["flops"] != n_flops_expected:
            fails.append(f"{c}: {r['flops']} flip-flops of {FLOP_CELL}, want {n_flops_expected}")
    return fails


def run(results, out, sdc=SDC, own_lib=True, flop_cell=FLOP_CELL, n_flops=8, timeout=120):
    spec = stqa_spec.load()
    out.mkdir(parents=True, exist_ok=True)
    if not Path(sdc).is_file():
        raise StaError(f"missing SDC {sdc}")
    text = Path(sdc).read_text()
    diffs = compare_sdc(text, spec)
    if diffs:
        raise StaError("SDC differs from spec/spec.yaml: " + "; ".join(diffs))
    sv = sdc_values(text)
    per = {}
    for c, rcname, libs, spef in corner_plan(spec, results, own_lib):
        tcl = out / f"{c}.tcl"
        tcl.write_text(tcl_script(spec["block"]["name"], libs, Path(results) / "6_final.v",
                                  Path(sdc).resolve(), spef, flop_cell))
        p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)],
                           capture_output=True, text=True, timeout=timeout)
        log = out / f"{c}.log"
        log.write_text(p.stdout + p.stderr)
        if p.returncode != 0:
            raise StaError(f"corner {c}: sta exit {p.returncode}, see {log}")
        r = parse_report(p.stdout + p.stderr, sv, n_flops)
        if abs(r["clock_period_ns"] - sv["period_ns"]) > 1e-6:
            raise StaError(f"corner {c}: clock period used {r['clock_period_ns']} != {sv['period_ns']}")
        r.update({"rc_set": rcname, "spef": str(spef), "liberty": [str(l) for l in libs],
                  "sdc": str(Path(sdc).resolve()), "derates": [sv["derate_early"], sv["derate_late"]]})
        per[c] = r
    fails = gate(per, n_flops if own_lib else None)
    res = {"corners": per,
           "worst_setup": worst_over_corners(per, "setup_ws_ns"),
           "worst_hold": worst_over_corners(per, "hold_ws_ns"),
           "status": "FAIL" if fails else "PASS", "failures": fails}
    (out / "result.json").write_text(json.dumps(res, indent=1) + "\n")
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--results", type=Path, required=True)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--sdc", type=Path, default=SDC)
    ap.add_argument("--kit-flop", action="store_true",
                    help="comparison run without our cell (kit flip-flop sg13g2_dfrbpq_1)")
    a = ap.parse_args(argv)
    rf = a.out / "result.json"
    if rf.exists():
        rf.unlink()
    try:
        res = run(a.results, a.out, a.sdc, own_lib=not a.kit_flop,
                  flop_cell="sg13g2_dfrbpq_1" if a.kit_flop else FLOP_CELL)
    except (StaError, subprocess.TimeoutExpired) as e:
        print(f"FAIL: {e}", file=sys.stderr)
        return 1
    for c, r in res["corners"].items():
        print(f"{c}: setup WS {r['setup_ws_ns']:.4f} ns ({r['setup_path_from']} -> {r['setup_path_to']}), "
              f"hold WS {r['hold_ws_ns']:.4f} ns ({r['hold_path_from']} -> {r['hold_path_to']}), "
              f"limit violations {r['limit_violations']}, flops on {r['flops_on_clock_port']}/{r['flops']} clk")
    print(res["status"], *res["failures"])
    return 0 if res["status"] == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
