"""Load the project specification (spec/spec.yaml) and locate the kit."""
import os
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
SPEC_FILE = ROOT / "spec" / "spec.yaml"


def load(path=SPEC_FILE):
    with open(path) as f:
        return yaml.safe_load(f)


class KitError(RuntimeError):
    pass


def kit_root(name=None):
    """Path of the process kit under $PDK_ROOT; a missing $PDK_ROOT or kit is an error."""
    spec = load()
    name = name or spec["kit"]["name"]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    k = Path(pdk_root) / name
    if not k.is_dir():
        raise KitError(f"no process kit '{name}' under PDK_ROOT={pdk_root}")
    return k


def build_dir():
    d = ROOT / "build"
    d.mkdir(exist_ok=True)
    return d


# ------------------------------------------------------------------ the cells and their kinds
# A cell's kind (spec/spec.yaml cells.<cell>.kind) names its function from this closed set;
# each step that depends on the function (characterisation arcs, Verilog model, simulation
# check, planted faults, lowest-frequency search) is keyed by it. `pins` are the pin names a
# kind's benches drive and read by name (outputs, inputs); the cell's spec pins must hold them.
KINDS = {
    "dff": {"what": "positive-edge D flip-flop", "outputs": ["Q"], "inputs": ["CLK", "D"]},
    "div2": {"what": "divide-by-2 on the rising clock edge, no data input",
             "outputs": ["Q"], "inputs": ["CLK"]},
    "div2_reset": {"what": "divide-by-2 with an active-low asynchronous reset",
                   "outputs": ["Q"], "inputs": ["CLK", "RESET_B"]},
    "div23": {"what": "divide-by-2 or -3 chosen by a mode input",
              "outputs": ["Q"], "inputs": ["CLK", "MODE"]},
}


class SpecError(RuntimeError):
    pass


class KindNotImplemented(NotImplementedError):
    """A step met a cell whose kind it does not implement (never skipped)."""

    def __init__(self, step, cell, kind, implemented):
        self.step, self.cell, self.kind = step, cell, kind
        super().__init__(f"{step}: cell {cell} is of kind '{kind}', which {step} does not "
                         f"implement (implemented: {', '.join(sorted(implemented)) or 'none'})")


def cells(sp=None):
    """The cell names of the specification, in its order; none (or no cells: section) is an
    error."""
    sp = load() if sp is None else sp
    c = sp.get("cells") if isinstance(sp, dict) else None
    if not isinstance(c, dict) or not c:
        raise SpecError("spec: no cells: section with at least one cell")
    return list(c)


def cell_kind(cell, sp=None):
    """The kind of a spec cell; a missing or unknown kind, or a kind whose pins the cell lacks,
    is an error."""
    sp = load() if sp is None else sp
    if cell not in cells(sp):
        raise SpecError(f"spec: no cell {cell} (cells: {', '.join(cells(sp))})")
    entry = sp["cells"][cell]
    kind = entry.get("kind")
    if kind is None:
        raise SpecError(f"spec: cells.{cell} has no kind (one of {', '.join(KINDS)})")
    if kind not in KINDS:
        raise SpecError(f"spec: cells.{cell}.kind '{kind}' is not one of {', '.join(KINDS)}")
    pins = list(entry.get("pins") or [])
    dirs = entry.get("directions") or {}
    for role in ("outputs", "inputs"):
        for p in KINDS[kind][role]:
            want = role[:-1]
            if p not in pins or dirs.get(p) != want:
                raise SpecError(f"spec: cells.{cell} of kind '{kind}' needs {want} pin {p} "
                                f"(pins {pins}, directions {dirs})")
    return kind


def require_kind(step, cell, implemented, sp=None):
    """The cell's kind if `step` implements it (a collection of kinds), else KindNotImplemented."""
    kind = cell_kind(cell, sp)
    if kind not in implemented:
        raise KindNotImplemented(step, cell, kind, implemented)
    return kind



def main(argv=None):
    """`python -m stqa.spec cells`: the spec's cell names, one line, space-separated;
    `python -m stqa.spec kind CELL`: its kind. Exit 2 with a message when the spec cannot be
    read or has no cell (a Makefile reading an empty list must fail, not loop over nothing)."""
    import sys
    argv = sys.argv[1:] if argv is None else argv
    try:
        sp = load(os.environ.get("STQA_SPEC") or SPEC_FILE)
        if argv == ["cells"]:
            names = cells(sp)
            for n in names:
                cell_kind(n, sp)
            print(" ".join(names))
        elif len(argv) == 2 and argv[0] == "kind":
            print(cell_kind(argv[1], sp))
        else:
            print("usage: python -m stqa.spec cells | kind CELL", file=sys.stderr)
            return 2
    except (OSError, yaml.YAMLError, SpecError) as e:
        print(f"stqa.spec: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
