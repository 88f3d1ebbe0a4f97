"""The library's cells next to the kit's, for every cell of the specification by its kind.

Flip-flops (kind dff): CLK->Q, setup and hold next to the kit's sg13g2_dfrbp_1 and
sg13g2_dfrbpq_1 at the same table points, read from the Liberty files (ours: the spec's
corners.<c>.liberty; the kit's: corners.<c>.kit_liberty in the kit's sg13g2_stdcell/lib).
CLK->Q at the spec's characterisation.report_delay_points (CLK slew ns, load pF), values in both
libraries' indices; setup/hold at D slew = CLK slew = 0.0186 ns (the only constraint index
value both share). A point missing from either index is an error.

Dividers (kinds div2, div2_reset): area, CLK->Q and energy per input cycle of each divider and
of the kit's divide-by-two built from kit cells (spec kit_compare.kit_dividers: sg13g2_dfrbp_1
with Q -> sg13g2_inv_1 -> D, the comparison the specification names, and sg13g2_dfrbp_1 with
Q_N -> D), simulated in ngspice with one stimulus for all (spec kit_compare): CLK from an ideal
source (the waveform convention, 50 % duty), the same capacitance on Q, RESET_B (where a
circuit has one) low until kit_compare.reset_release_ns and high after.
  area     our cell's prBoundary (build/cells/<cell>.gds; none without a layout), the kit
           cells' prBoundary in the kit's standard-cell GDS, summed over the circuit's cells
  CLK->Q   at each report_delay_point: Q's 50 % crossing after rising CLK edge
           kit_compare.delay.edge (and the next) from that edge's 50 % point, one rise and one
           fall; the clock period kit_compare.delay.period_ns
  energy   at kit_compare.energy (input frequency, slew, load): energy delivered by the VDD
           source and by the CLK source over kit_compare.energy.cycles input cycles after
           settle_cycles, divided by the cycles; Q must divide there (one 50 % crossing an
           input cycle, alternating, reaching within 10 % of each rail), or the run is an
           error
Netlists: our cells' from --netlist (a pattern with {cell}; `make char-report` gives the
characterisation's: the extracted netlist when the cell's layout exists); the kit cells'
extracted from the kit's GDS read in place by the project's extraction (signoff/pex.py, Magic),
or, when that fails, the kit's schematic SPICE, and the report says which each one is.
Usage: $PYTHON_EXE char/compare_kit.py [--netlist PATTERN] [--netlist-for CELL=FILE ...]
       [--out FILE.md] [--corners ...] [--jobs 2]
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from stqa import spec as stqa_spec  # noqa: E402
from char import liberty  # noqa: E402
from char import measure as M  # noqa: E402
from char import spice  # noqa: E402
from char.characterise import Pwl  # noqa: E402

KIT_CELLS = ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_1")
CONSTRAINT_POINT = (0.0186, 0.0186)
DIV_KINDS = ("div2", "div2_reset")
STEP = "kit comparison (char/compare_kit.py)"
NS = 1e-9
SWING = 0.10
STOP_NUDGES_NS = (0.0137, 0.0291, 0.0533)


class CompareError(RuntimeError):
    pass


def lookup(group, x1, x2):
    i1, i2, rows = liberty.table(group)
    try:
        i = [round(v, 6) for v in i1].index(round(x1, 6))
        j = [round(v, 6) for v in i2].index(round(x2, 6))
    except ValueError as e:
        raise liberty.LibertyError(f"point ({x1}, {x2}) not in the index of {group.name}") from e
    return rows[i][j]


def delay_points(sp=None):
    """The spec's characterisation.report_delay_points as ((slew_ns, load_pf), ...)."""
    sp = sp if sp is not None else stqa_spec.load()
    pts = sp["characterisation"]["report_delay_points"]
    if not pts or any(len(p) != 2 for p in pts):
        raise liberty.LibertyError(f"spec characterisation.report_delay_points {pts!r}: "
                                   f"expected a list of (slew, load) pairs")
    return tuple((float(s), float(ld)) for s, ld in pts)


def figures(lib, cell):
    c = liberty.cell(lib, cell)
    arc = liberty.timing(c.one("pin", "Q"), "CLK", "rising_edge")
    d = c.one("pin", "D")
    su = liberty.timing(d, "CLK", "setup_rising")
    ho = liberty.timing(d, "CLK", "hold_rising")
    out = {}
    for s, ld in delay_points():
        out[f"CLK->Q rise @({s} ns, {ld} pF)"] = lookup(arc.one("cell_rise"), s, ld)
        out[f"CLK->Q fall @({s} ns, {ld} pF)"] = lookup(arc.one("cell_fall"), s, ld)
    ds, cs = CONSTRAINT_POINT
    for name, g in (("setup", su), ("hold", ho)):
        r = lookup(g.one("rise_constraint"), ds, cs)
        f = lookup(g.one("fall_constraint"), ds, cs)
        out[f"{name} D rise @({ds}, {cs} ns)"] = r
        out[f"{name} D fall @({ds}, {cs} ns)"] = f
        out[f"{name} worst @({ds}, {cs} ns)"] = M.greatest([r, f])
    return out


def cells_by_kind(sp):
    """(flip-flops, dividers) of the specification; another kind stops the step, named."""
    ffs, divs = [], []
    for c in stqa_spec.cells(sp):
        k = stqa_spec.require_kind(STEP, c, ("dff",) + DIV_KINDS, sp)
        (ffs if k == "dff" else divs).append(c)
    return ffs, divs


def table(corners=None, cells=None):
    """The flip-flops' Liberty comparison (markdown lines joined)."""
    sp = stqa_spec.load()
    kitlib = stqa_spec.kit_root() / "libs.ref" / sp["kit"]["stdcell_lib"] / "lib"
    corners = corners or list(sp["corners"])
    cells = cells if cells is not None else cells_by_kind(sp)[0]
    lines = []
    for cn in corners:
        ours = liberty.parse_file(ROOT / sp["corners"][cn]["liberty"])
        kit = liberty.parse_file(kitlib / sp["corners"][cn]["kit_liberty"])
        cols = [(c, figures(ours, c)) for c in cells] + [(k, figures(kit, k)) for k in KIT_CELLS]
        lines += [f"### {cn}: {sp['corners'][cn]['liberty']} vs kit "
                  f"{sp['corners'][cn]['kit_liberty']} (ns)", "",
                  "| figure | " + " | ".join(n for n, _ in cols) + " |",
                  "|---|" + "---|" * len(cols)]
        for key in cols[0][1]:
            lines.append(f"| {key} | " + " | ".join(f"{f[key]:.4f}" for _, f in cols) + " |")
        lines.append("")
    return "\n".join(lines)


# ------------------------------------------------------------------------ dividers
def kit_compare_spec(sp):
    """The spec's kit_compare section, every key present (a missing one is an error)."""
    kc = sp.get("kit_compare")
    need = {"kit_dividers": None, "corners": None, "reset_release_ns": None,
            "delay": ("period_ns", "settle_edges"),
            "energy": ("input_mhz", "slew_ns", "load_pf", "settle_cycles", "cycles")}
    if not isinstance(kc, dict):
        raise CompareError("spec: no kit_compare section")
    for k, sub in need.items():
        if k not in kc:
            raise CompareError(f"spec kit_compare: no {k}")
        for s in sub or ():
            if s not in kc[k]:
                raise CompareError(f"spec kit_compare.{k}: no {s}")
    if kc["energy"]["cycles"] % 2:
        raise CompareError("spec kit_compare.energy.cycles must be even (as many Q highs as lows)")
    for name, d in kc["kit_dividers"].items():
        if d.get("feedback") not in ("Q_inv_D", "QN_D") or not d.get("cells"):
            raise CompareError(f"spec kit_compare.kit_dividers.{name}: cells and feedback "
                               f"(Q_inv_D or QN_D) needed")
    return kc


def prboundary_area(gds, cell):
    """Area (um2) of a cell's prBoundary (189/4) in a GDS read in place."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    li = ly.find_layer(189, 4)
    if c is None or li is None:
        raise CompareError(f"no cell {cell} or no prBoundary in {gds}")
    b = kdb.Region(c.begin_shapes_rec(li)).bbox().to_dtype(ly.dbu)
    return b.width() * b.height()


def kit_subckt_pins(path, cell):
    for line in Path(path).read_text().splitlines():
        w = line.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == cell:
            return [x for x in w[2:] if "=" not in x]
    raise CompareError(f"no .subckt {cell} in {path}")


def kit_netlists(cells, work, sp):
    """{kit cell: (ngspice text, how it was made)}: extracted from the kit's GDS read in place
    (signoff/pex.py) with the kit CDL's port order, else the kit's schematic SPICE."""
    from signoff import pex
    kit = stqa_spec.kit_root()
    lib = sp["kit"]["stdcell_lib"]
    gds = kit / "libs.ref" / lib / "gds" / f"{lib}.gds"
    cdl = kit / "libs.ref" / lib / "cdl" / f"{lib}.cdl"
    sch = kit / "libs.ref" / lib / "spice" / f"{lib}.spice"
    out = {}
    for c in cells:
        pins = kit_subckt_pins(cdl, c)
        dst = Path(work) / "kit_pex" / f"{c}.spice"
        try:
            pex.extract(gds, c, pins, dst, Path(work) / "kit_pex" / f"{c}.work")
            out[c] = (dst.read_text(), f"extracted from the kit GDS by signoff/pex.py (Magic)")
        except pex.PexError as e:
            text = sch.read_text()
            if kit_subckt_pins(sch, c) != pins:
                raise CompareError(f"{c}: the kit SPICE's ports differ from its CDL's") from e
            out[c] = (text, f"SCHEMATIC: the kit's SPICE netlist (extraction failed: {e})")
    return out


class Circuit:
    """One divider on the bench: its subcircuit text(s), its instance lines (nodes CLK, Q,
    RESET_B, VDD, VSS), its cells (for the area) and how its netlist was made."""

    def __init__(self, name, text, inst, cells, made, reset):
        self.name, self.text, self.inst, self.cells = name, text, inst, cells
        self.made, self.reset = made, reset


def our_circuit(cell, netlist, sp):
    pins = sp["cells"][cell]["pins"]
    text = spice.load_cell_netlist(netlist, cell, pins, [sp["kit"]["nmos"], sp["kit"]["pmos"]])
    first = Path(netlist).read_text().splitlines()[:1]
    try:
        shown = Path(netlist).resolve().relative_to(ROOT)
    except ValueError:
        shown = netlist
    if first and "Magic extraction" in first[0]:
        made = f"extracted by signoff/pex.py ({shown})"
    else:
        made = f"SCHEMATIC ({shown}): no extracted netlist of this cell"
    return Circuit(cell, text, [f"XDUT {' '.join(pins)} {cell}"], [cell], made,
                   "RESET_B" in pins)


def kit_circuit(name, d, kitnets, sp):
    kit = stqa_spec.kit_root()
    lib = sp["kit"]["stdcell_lib"]
    cdl = kit / "libs.ref" / lib / "cdl" / f"{lib}.cdl"
    ff, inv = d["cells"][0], (d["cells"][1] if len(d["cells"]) > 1 else None)
    fpins = kit_subckt_pins(cdl, ff)
    nodes = {"Q": "Q", "Q_N": "QN", "CLK": "CLK", "RESET_B": "RESET_B", "VDD": "VDD",
             "VSS": "VSS", "D": "D" if d["feedback"] == "Q_inv_D" else "QN"}
    odd = [p for p in fpins if p not in nodes]
    if odd:
        raise CompareError(f"{ff}: pins {odd} not wired by the bench")
    inst = [f"XFF {' '.join(nodes[p] for p in fpins)} {ff}"]
    if d["feedback"] == "Q_inv_D":
        if inv is None:
            raise CompareError(f"{name}: feedback Q_inv_D needs an inverter cell")
        ipins = kit_subckt_pins(cdl, inv)
        inodes = {"A": "Q", "Y": "D", "VDD": "VDD", "VSS": "VSS"}
        inst.append(f"XINV {' '.join(inodes[p] for p in ipins)} {inv}")
    texts = [kitnets[c][0] for c in d["cells"]]
    # the kit SPICE holds every cell: include it once
    text = "\n".join(dict.fromkeys(texts))
    made = "; ".join(f"{c}: {kitnets[c][1]}" for c in d["cells"])
    return Circuit(name, text, inst, list(d["cells"]), made, True)


class Bench:
    def __init__(self, corner, work, sp):
        cfg = sp["corners"][corner]
        kit = stqa_spec.kit_root()
        self.corner = corner
        self.models = kit / sp["kit"]["models_dir"] / cfg["models"]
        self.section, self.temp, self.vdd = cfg["section"], cfg["temp_c"], float(cfg["vdd_v"])
        self.kfull = float(sp["waveform"]["full_ramp_per_slew"])
        self.step_ps = float(sp["characterisation"]["tran_step_ps"])
        self.work = spice.prepare_run_dir(Path(work).resolve() / corner)
        self.release = float(kit_compare_spec(sp)["reset_release_ns"])

    def run(self, circ, slew, load, per, nedges, tag):
        """Clock `nedges` rising edges (the first at per + release) with 50 % duty; returns
        (waveforms, rising edges' 50 % times in ns)."""
        full = slew * self.kfull
        if full >= per / 2:
            raise CompareError(f"CLK ramp {full} ns does not fit half of {per} ns")
        first = self.release + per
        edges = [first + k * per for k in range(nedges)]
        clk = Pwl(False, self.vdd)
        for e in edges:
            clk.toggle(e, full)
            clk.toggle(e + per / 2, full)
        rb = Pwl(False, self.vdd)
        rb.toggle(self.release, 0.0186 * self.kfull)
        inc = circ.name + ".inc"          # written by divider_rows before the runs
        if not (self.work / inc).is_file():
            raise CompareError(f"{self.work / inc} not written")
        vecs = ["time", "v(q)", "v(clk)", "i(vvdd)", "i(vclk)"]
        for nudge in STOP_NUDGES_NS:
            stop = edges[-1] + per + nudge
            deck = f"""* {circ.name} on the kit comparison bench ({self.corner})
.lib '{self.models}' {self.section}
.include '{inc}'
.temp {self.temp}
VVDD VDD 0 {self.vdd}
VVSS VSS 0 0
VCLK CLK 0 {clk.text()}
VRB RESET_B 0 {rb.text()}
{chr(10).join(circ.inst)}
CLOAD Q 0 {load}p
.control
tran {self.step_ps}p {stop:.6f}n
write {tag}.raw v(q) v(clk) i(vvdd) i(vclk)
quit
.endc
.end
"""
            try:
                return spice.run_deck(deck, self.work, vecs, tag), edges
            except spice.TimestepTooSmall as e:
                last = e
        raise CompareError(f"{circ.name} {tag}: every run aborted: {last}")

    def clkq(self, circ, slew, load, kc):
        per = float(kc["delay"]["period_ns"])
        k0 = int(kc["delay"]["settle_edges"])
        w, edges = self.run(circ, slew, load, per, k0 + 3, f"{circ.name}_d_{slew}_{load}")
        t, q = w["time"], w["v(q)"]
        out = {}
        for e in edges[k0:k0 + 2]:
            before = M.value_at(t, q, (e - per / 4) * NS)
            d = -1 if before > self.vdd / 2 else 1
            tq = M.cross_after(t, q, self.vdd / 2, d, (e - per / 4) * NS, (e + per / 2) * NS,
                               f"{circ.name} Q")
            out["rise" if d > 0 else "fall"] = (tq / NS - e)
        if set(out) != {"rise", "fall"}:
            raise CompareError(f"{circ.name}: Q did not toggle at two successive edges")
        return out

    def energy(self, circ, kc):
        e = kc["energy"]
        per = 1e3 / float(e["input_mhz"])
        s0, n = int(e["settle_cycles"]), int(e["cycles"])
        w, edges = self.run(circ, float(e["slew_ns"]), float(e["load_pf"]), per, s0 + n + 1,
                            f"{circ.name}_energy")
        t, q = w["time"], w["v(q)"]
        t0, t1 = edges[s0] * NS, edges[s0 + n] * NS
        cr = [c for c in M.crossings(t, q, self.vdd / 2) if t0 <= c[0] < t1]
        ok = len(cr) == n and all(a[1] != b[1] for a, b in zip(cr, cr[1:]))
        lo = min(q[(t >= t0) & (t < t1)])
        hi = max(q[(t >= t0) & (t < t1)])
        if not ok or lo > SWING * self.vdd or hi < (1 - SWING) * self.vdd:
            raise CompareError(f"{circ.name} at {e['input_mhz']} MHz ({self.corner}): does not "
                               f"divide ({len(cr)} Q crossings over {n} input cycles, Q "
                               f"{lo:.3f} to {hi:.3f} V)")
        e_vdd = -self.vdd * M.integral(t, w["i(vvdd)"], t0, t1) / n
        e_clk = -M.integral(t, w["v(clk)"] * w["i(vclk)"], t0, t1) / n
        return {"vdd_fj": e_vdd * 1e15, "clk_fj": e_clk * 1e15}


def divider_rows(corners, netlist, work, sp, log=print, jobs=2, netlist_for=None):
    """{corner: {circuit: figures}}, circuits (ours then the kit's) and how each netlist was
    made. `netlist` is a pattern with {cell}; netlist_for {cell: file} overrides it for a
    cell."""
    netlist_for = netlist_for or {}
    kc = kit_compare_spec(sp)
    _, divs = cells_by_kind(sp)
    if not divs:
        return {}, [], {}
    kitcells = sorted({c for d in kc["kit_dividers"].values() for c in d["cells"]})
    kitnets = kit_netlists(kitcells, work, sp)
    odd = set(netlist_for) - set(divs)
    if odd:
        raise CompareError(f"--netlist-for names cells that are not dividers of the "
                           f"specification: {sorted(odd)}")
    circs = [our_circuit(c, netlist_for.get(c, netlist.replace("{cell}", c)), sp) for c in divs]
    circs += [kit_circuit(n, d, kitnets, sp) for n, d in kc["kit_dividers"].items()]
    kit = stqa_spec.kit_root()
    lib = sp["kit"]["stdcell_lib"]
    kgds = kit / "libs.ref" / lib / "gds" / f"{lib}.gds"
    area = {}
    for c in circs:
        if c.name in divs:
            g = ROOT / "build" / "cells" / f"{c.name}.gds"
            area[c.name] = prboundary_area(g, c.name) if g.is_file() else None
        else:
            area[c.name] = sum(prboundary_area(kgds, k) for k in c.cells)
    res = {}
    for cn in corners:
        b = Bench(cn, work, sp)
        for c in circs:
            (b.work / f"{c.name}.inc").write_text(c.text)
        jobs_ = [(c, "energy", None) for c in circs]
        jobs_ += [(c, "clkq", p) for c in circs for p in delay_points(sp)]

        def one(j):
            c, what, p = j
            return j, (b.energy(c, kc) if what == "energy" else b.clkq(c, *p, kc))
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
            got = dict(ex.map(one, jobs_))
        res[cn] = {}
        for c in circs:
            f = {"area": area[c.name]}
            f.update(got[(c, "energy", None)])
            for p in delay_points(sp):
                f[p] = got[(c, "clkq", p)]
            res[cn][c.name] = f
        log(f"kit comparison: {cn} done")
    return res, circs, kc


def divider_table(res, circs, kc, sp):
    e = kc["energy"]
    lines = ["## Dividers against the kit's divide-by-two from kit cells (simulated, one stimulus)",
             "",
             "Circuits and netlists:"]
    for c in circs:
        what = (f"{c.name}: the cell" if c.name in sp["cells"] else
                f"{c.name}: " + kc["kit_dividers"][c.name]["what"])
        lines.append(f"- {what}; {c.made}")
    lines += ["",
              f"Stimulus: CLK an ideal linear ramp source, 50 % duty; RESET_B (where present) "
              f"released at {kc['reset_release_ns']} ns, high after. CLK->Q at each point "
              f"(CLK slew ns, load pF on Q) with a {kc['delay']['period_ns']} ns clock, after "
              f"{kc['delay']['settle_edges']} edges. Energy per input cycle while dividing at "
              f"{e['input_mhz']} MHz, slew {e['slew_ns']} ns, {e['load_pf']} pF on Q, "
              f"{e['cycles']} input cycles after {e['settle_cycles']}: from the VDD source and "
              f"from the CLK source (the charge the clock driver puts into the CLK pin). Area: "
              f"prBoundary (our cell's from its layout; none drawn: -).", ""]
    names = [c.name for c in circs]
    for cn, per in res.items():
        cfg = sp["corners"][cn]
        lines += [f"### {cn} ({cfg['section']}, {cfg['vdd_v']} V, {cfg['temp_c']} C)", "",
                  "| figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
        a = [per[n]["area"] for n in names]
        lines.append("| area um2 | " + " | ".join("-" if v is None else f"{v:.3f}" for v in a)
                     + " |")
        for p in delay_points(sp):
            for edge in ("rise", "fall"):
                lines.append(f"| CLK->Q {edge} ns @({p[0]} ns, {p[1]} pF) | "
                             + " | ".join(f"{per[n][p][edge]:.4f}" for n in names) + " |")
        for k, label in (("vdd_fj", "energy/input cycle from VDD fJ"),
                         ("clk_fj", "energy/input cycle from CLK fJ")):
            lines.append(f"| {label} | " + " | ".join(f"{per[n][k]:.3f}" for n in names) + " |")
        lines.append("| energy/input cycle total fJ | "
                     + " | ".join(f"{per[n]['vdd_fj'] + per[n]['clk_fj']:.3f}" for n in names)
                     + " |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--out", default=None)
    ap.add_argument("--netlist", default=str(ROOT / "cells" / "netlist" / "{cell}.cdl"),
                    help="our cells' netlists, a pattern with {cell}")
    ap.add_argument("--netlist-for", action="append", default=[], metavar="CELL=FILE",
                    help="one cell's netlist in place of the pattern's (repeat for each)")
    ap.add_argument("--corners", nargs="*", default=None,
                    help="corners of the divider comparison (default: spec kit_compare.corners)")
    ap.add_argument("--work", default=str(ROOT / "build" / "char" / "kit_compare"))
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args(argv)
    sp = stqa_spec.load()
    ffs, divs = cells_by_kind(sp)
    out = []
    if ffs:
        out += ["## Flip-flops against the kit's (from the Liberty files)", "", table(cells=ffs)]
    if divs:
        kc = kit_compare_spec(sp)
        corners = a.corners or list(kc["corners"])
        over = {}
        for x in a.netlist_for:
            c, sep, f = x.partition("=")
            if not sep or not c or not f:
                ap.error(f"--netlist-for {x!r}: want CELL=FILE")
            over[c] = f
        res, circs, kc = divider_rows(corners, a.netlist, a.work, sp, jobs=a.jobs,
                                      netlist_for=over)
        out.append(divider_table(res, circs, kc, sp))
    t = "\n".join(out)
    print(t)
    if a.out:
        Path(a.out).write_text(t + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
