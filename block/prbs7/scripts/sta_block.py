#!/usr/bin/env python3
"""Sign-off STA of the routed PRBS block with OpenSTA (`sta`) at every corner of the spec.

For each corner c in spec/spec.yaml `corners`: the kit's Liberty (corners.c.kit_liberty, read
from the kit's libs.ref) and ours (corners.c.liberty), 6_final.v, the SDC generated from the
spec (constraint.sdc), propagated clocks, and the parasitics of the RC set that the spec names
for c (block.corner_rc.c). Reports worst setup and hold slack and the spec's limits.

Gate: at every corner worst setup slack >= 0, worst hold slack >= 0, no max slew / fanout /
capacitance violation, every driver annotated from the SPEF. Every report section must parse;
a missing input, an unknown line in the SDC, a constraint that differs from the spec, an
OpenSTA error or warning, a missing section or a time-out fails. The verdict is given per
corner and per kind (setup, hold): result.json `verdicts`, one printed line a corner.

The flip-flop CLK->Q arc that starts each reported worst path (setup and hold, every corner) is
recorded with the input slew, the load (effective capacitance) and the underated delay that
OpenSTA's delay calculation read from the Liberty (report_dcalc), cross-checked against the
path report; scripts/indep_block.py compares them with an independent bench.

  sta_block.py --results build/block/results/ihp-sg13g2/prbs7/base --out build/block/sta
               [--sdc FILE] [--spec FILE]     (the SDC and the specification to use)
               [--kit-flop]                   (comparison run with the kit's sg13g2_dfrbpq_1)
Writes OUT/<corner>.tcl, OUT/<corner>.log and OUT/result.json; exit 0 only on a pass. A
comparison run (--kit-flop) is not the block's sign-off: it exits 0 once its report parsed,
whatever its slack, and says so.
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
KIT_FLOP_CELL = "sg13g2_dfrbpq_1"
KINDS = (("setup", "setup_ws_ns"), ("hold", "hold_ws_ns"))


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
        # the table rounds the period to 2 decimals: the exact one from the clock's property
        'foreach c [all_clocks] { puts "CLOCK_PERIOD [get_full_name $c] [get_property $c period]" }',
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
        'puts "STQA_SECTION dcalc"',
        f"foreach i [get_cells -quiet -filter \"ref_name == {flop_cell}\" *] {{",
        "  set n [get_full_name $i]",
        "  foreach mm {max min} {",
        "    puts \"DCALC $n $mm\"",
        "    report_dcalc -from $n/CLK -to $n/Q -$mm -digits 5 } }",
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
            "violators", "dcalc", "check_setup", "end"]
    missing = [n for n in need if n not in secs]
    if missing:
        raise StaError(f"report sections missing: {missing}")
    return secs


def parse_report(text, spec_vals, n_flops, flop_cell=FLOP_CELL):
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
    per = [m.groups() for ln in secs["clock"] for m in [re.match(rf"^CLOCK_PERIOD (\S+) {_NUM}$", ln)] if m]
    if len(clk) != 1 or clk[0][0] != spec_vals["clock_port"] or len(per) != 1 or per[0][0] != clk[0][0]:
        raise StaError(f"clock section not parsed: {secs['clock']}")
    r["clock_period_ns"] = float(per[0][1])
    if abs(r["clock_period_ns"] - float(clk[0][1])) > 0.0051:
        raise StaError(f"clock period {per[0][1]} differs from the clock table's {clk[0][1]}")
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
    # the CLK->Q arc of the flip-flop that starts each worst path, as the delay calculation read it
    dc = parse_dcalc(secs["dcalc"])
    if set(inst for inst, _ in dc) != set(flops):
        raise StaError(f"dcalc section: instances {sorted(set(i for i, _ in dc))}, flops {sorted(flops)}")
    r["clkq_arcs"] = []
    for key, path, mm, derate in (("setup_path", "setup", "max", spec_vals["derate_late"]),
                                  ("hold_path", "hold", "min", spec_vals["derate_early"])):
        a = path_clkq(secs[key], flop_cell)
        if a is None:
            continue
        got = dc.get((a["instance"], mm))
        if got is None:
            raise StaError(f"{path} path starts at {a['instance']}, which has no dcalc report")
        arc = got["arcs"].get((a["clk_edge"], a["q_edge"]))
        if arc is None:
            raise StaError(f"{path} path: dcalc of {a['instance']} has no arc CLK {a['clk_edge']} "
                           f"-> Q {a['q_edge']}")
        # the path report rounds to 4 digits, the dcalc report to 5
        if abs(a["delay_ns"] - derate * arc["delay_ns"]) > 2e-4:
            raise StaError(f"{path} path: CLK->Q of {a['instance']} {a['delay_ns']} ns differs from "
                           f"derate {derate} x dcalc {arc['delay_ns']} ns")
        if abs(a["clk_slew_ns"] - arc["slew_ns"]) > 2e-4:
            raise StaError(f"{path} path: CLK slew of {a['instance']} {a['clk_slew_ns']} ns differs "
                           f"from dcalc {arc['slew_ns']} ns")
        r["clkq_arcs"].append({
            "path": path, "instance": a["instance"], "cell": got["cell"], "library": got["library"],
            "clk_edge": a["clk_edge"], "q_edge": a["q_edge"], "slew_ns": arc["slew_ns"],
            "load_pf": arc["load_pf"], "delay_ns": arc["delay_ns"], "derate": derate,
            "path_delay_ns": a["delay_ns"]})
    return r


_EDGE = {"^": "rise", "v": "fall"}


def path_clkq(lines, flop_cell):
    """The start flip-flop's CLK and Q lines of a path report (-fields {slew cap fanout}):
    {instance, clk_edge, q_edge, clk_slew_ns, delay_ns}, or None when the path does not start
    at a flip-flop of `flop_cell`."""
    sp = [ln.split(":", 1)[1].strip() for ln in lines if ln.startswith("Startpoint:")]
    if len(sp) != 1:
        raise StaError("path: start point not parsed")
    inst = sp[0].split()[0]
    clk = [m for ln in lines for m in [re.match(
        rf"^\s*{_NUM}\s+{_NUM}\s+{_NUM} ([v^]) {re.escape(inst)}/CLK \((\S+)\)$", ln)] if m]
    q = [m for ln in lines for m in [re.match(
        rf"^\s*(\d+)\s+{_NUM}\s+{_NUM}\s+{_NUM}\s+{_NUM} ([v^]) {re.escape(inst)}/Q \((\S+)\)$", ln)] if m]
    if not clk and not q:
        if "flip-flop" in sp[0]:
            cells = set(re.findall(rf"{re.escape(inst)}/\w+ \((\S+)\)", "\n".join(lines)))
            if flop_cell in cells:
                raise StaError(f"path: start flip-flop {inst} lines not parsed")
        return None
    if len(clk) != 1 or len(q) != 1:
        raise StaError(f"path: start flip-flop {inst}: {len(clk)} CLK and {len(q)} Q lines")
    if clk[0].group(5) != flop_cell or q[0].group(7) != flop_cell:
        return None
    return {"instance": inst, "clk_edge": _EDGE[clk[0].group(4)], "q_edge": _EDGE[q[0].group(6)],
            "clk_slew_ns": float(clk[0].group(1)), "delay_ns": float(q[0].group(4))}


_DC_LINES = [re.compile(p) for p in (
    r"^$", r"^\.+$", r"^Arc sense: \S+$", rf"^P = {_NUM} V = {_NUM} T = {_NUM}$",
    rf"^Pi model C2={_NUM} Rpi={_NUM} C1={_NUM}, Ceff={_NUM}$", r"^v\s+-+$",
    rf"^\|(\s+{_NUM})+$", rf"^{_NUM} \|(\s+{_NUM})+$", rf"^PVT scale factor = {_NUM}$",
    rf"^Driver waveform slew = {_NUM}$")]


def parse_dcalc(lines):
    """{(instance, max|min): {library, cell, arcs: {(clk_edge, q_edge): {slew_ns, load_pf,
    delay_ns}}}} from the dcalc section; every line must be one of report_dcalc's known lines and
    every arc must give one delay and one slew table at one input slew and one load."""
    out, cur, arc = {}, None, None
    for ln in lines:
        s = ln.rstrip()
        m = re.match(r"^DCALC (\S+) (max|min)$", s)
        if m:
            if (m.group(1), m.group(2)) in out:
                raise StaError(f"dcalc: {m.group(1)} {m.group(2)} twice")
            cur = out[(m.group(1), m.group(2))] = {"library": None, "cell": None, "arcs": {}}
            arc = None
            continue
        if cur is None:
            if s.strip():
                raise StaError(f"dcalc: line before the first report {s!r}")
            continue
        m = re.match(r"^(Library|Cell): (\S+)$", s)
        if m:
            k = m.group(1).lower()
            if cur[k] is not None:
                raise StaError(f"dcalc: {m.group(1)} twice")
            cur[k] = m.group(2)
            continue
        m = re.match(r"^Arc type: (.+)$", s)
        if m:
            if m.group(1) != "Reg Clk to Q":
                raise StaError(f"dcalc: arc type {m.group(1)!r}, not a register's CLK->Q")
            continue
        m = re.match(r"^CLK ([v^]) -> Q ([v^])$", s)
        if m:
            key = (_EDGE[m.group(1)], _EDGE[m.group(2)])
            if key in cur["arcs"]:
                raise StaError(f"dcalc: arc {key} twice")
            arc = cur["arcs"][key] = {"slew": [], "load": [], "delay": [], "table_slew": []}
            continue
        m = (re.match(rf"^------- input_net_transition = {_NUM}$", s)
             or re.match(rf"^\|\s+total_output_net_capacitance = {_NUM}$", s)
             or re.match(rf"^(Delay|Slew|Table value) = {_NUM}$", s))
        if m:
            if arc is None:
                raise StaError(f"dcalc: {s!r} outside an arc")
            if s.startswith("-------"):
                arc["slew"].append(float(m.group(1)))
            elif s.startswith("|"):
                arc["load"].append(float(m.group(1)))
            elif m.group(1) == "Delay":
                arc["delay"].append(float(m.group(2)))
            elif m.group(1) == "Slew":
                arc["table_slew"].append(float(m.group(2)))
            continue
        if any(rx.match(s) for rx in _DC_LINES):
            continue
        raise StaError(f"dcalc: unparsed line {s!r}")
    for (inst, mm), d in out.items():
        if d["library"] is None or d["cell"] is None:
            raise StaError(f"dcalc {inst} {mm}: library or cell not given")
        if not d["arcs"]:
            raise StaError(f"dcalc {inst} {mm}: no CLK->Q arc")
        for key, a in d["arcs"].items():
            if (len(a["delay"]), len(a["table_slew"]), len(a["slew"]), len(a["load"])) != (1, 1, 2, 2) \
                    or len(set(a["slew"])) != 1 or len(set(a["load"])) != 1:
                raise StaError(f"dcalc {inst} {mm} {key}: not one delay and one slew table at one point")
            d["arcs"][key] = {"slew_ns": a["slew"][0], "load_pf": a["load"][0],
                              "delay_ns": a["delay"][0]}
    return out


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


def verdicts(per_corner):
    """{corner: {setup: PASS|FAIL, hold: PASS|FAIL}}: worst slack >= 0 passes."""
    return {c: {kind: ("PASS" if r[key] >= 0 else "FAIL") for kind, key in KINDS}
            for c, r in per_corner.items()}


def verdict_lines(per_corner):
    """One line a corner naming each kind's verdict and worst slack."""
    v = verdicts(per_corner)
    return [f"{c}: " + ", ".join(f"{kind} {v[c][kind]} (WS {r[key]:.4f} ns)" for kind, key in KINDS)
            for c, r in per_corner.items()]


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


def run(results, out, sdc=SDC, own_lib=True, flop_cell=FLOP_CELL, n_flops=8, timeout=120,
        spec=None):
    """STA at every corner of `spec` (default spec/spec.yaml); the result dict (also OUT/result.json)."""
    spec = spec if spec is not None else stqa_spec.load()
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
        r = parse_report(p.stdout + p.stderr, sv, n_flops, flop_cell)
        if abs(r["clock_period_ns"] - sv["period_ns"]) > 1e-6:
            raise StaError(f"corner {c}: clock period used {r['clock_period_ns']} != {sv['period_ns']}")
        r.update({"rc_set": rcname, "spef": str(spef), "liberty": [str(l) for l in libs],
                  "sdc": str(Path(sdc).resolve()), "derates": [sv["derate_early"], sv["derate_late"]]})
        per[c] = r
    fails = gate(per, n_flops if own_lib else None)
    res = {"corners": per,
           "worst_setup": worst_over_corners(per, "setup_ws_ns"),
           "worst_hold": worst_over_corners(per, "hold_ws_ns"),
           "verdicts": verdicts(per),
           "status": "FAIL" if fails else "PASS", "failures": fails}
    (out / "result.json").write_text(json.dumps(res, indent=1) + "\n")
    return res


COMPARISON_NOTE = (f"COMPARISON RUN, not our block: the same block with the kit's flip-flop "
                   f"{KIT_FLOP_CELL} in place of {FLOP_CELL}. Any negative slack here is the kit "
                   f"flip-flop's in this comparison run, not our block's; our block's sign-off STA "
                   f"is `make block-sta`.")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--results", type=Path, required=True)
    ap.add_argument("--out", type=Path, required=True)
    ap.add_argument("--sdc", type=Path, default=SDC)
    ap.add_argument("--spec", type=Path, default=stqa_spec.SPEC_FILE)
    ap.add_argument("--kit-flop", action="store_true",
                    help=f"comparison run without our cell (kit flip-flop {KIT_FLOP_CELL})")
    a = ap.parse_args(argv)
    rf = a.out / "result.json"
    if rf.exists():
        rf.unlink()
    if a.kit_flop:
        print(COMPARISON_NOTE)
    try:
        res = run(a.results, a.out, a.sdc, own_lib=not a.kit_flop,
                  flop_cell=KIT_FLOP_CELL if a.kit_flop else FLOP_CELL, spec=stqa_spec.load(a.spec))
    except (StaError, subprocess.TimeoutExpired, OSError) as e:
        print(f"FAIL: {e}", file=sys.stderr)
        return 1
    for c, r in res["corners"].items():
        print(f"{c}: setup WS {r['setup_ws_ns']:.4f} ns ({r['setup_path_from']} -> {r['setup_path_to']}), "
              f"hold WS {r['hold_ws_ns']:.4f} ns ({r['hold_path_from']} -> {r['hold_path_to']}), "
              f"limit violations {r['limit_violations']}, flops on {r['flops_on_clock_port']}/{r['flops']} clk")
    if a.kit_flop:
        print(f"comparison run with {KIT_FLOP_CELL}, not judged:")
        for c, r in res["corners"].items():
            print(f"  {c}: {KIT_FLOP_CELL} setup WS {r['setup_ws_ns']:.4f} ns, hold WS "
                  f"{r['hold_ws_ns']:.4f} ns")
        print(COMPARISON_NOTE)
        return 0
    print("verdict by corner and kind:")
    for ln in verdict_lines(res["corners"]):
        print("  " + ln)
    print(res["status"], *res["failures"])
    return 0 if res["status"] == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
