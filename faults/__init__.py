"""Planted faults: deliberate test bugs that damage a COPY of a view.

The fault scripts (one a fault of the fixed list, faults/list.yaml) and the damage functions
they and the gate tests use (damage_layout, damage_netlist, damage_liberty) live here. The
product never imports these modules, and they import nothing from tests/; tests apply them to
copies and expect a gate to catch each one.
"""
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent
LIST = ROOT / "faults" / "list.yaml"


class FaultListError(RuntimeError):
    pass


def load(path=LIST):
    """The fault list; an entry without applies_to, or naming a kind outside the closed set of
    stqa/spec.py KINDS, is an error."""
    from stqa import spec
    faults = yaml.safe_load(Path(path).read_text())
    if not isinstance(faults, list) or not faults:
        raise FaultListError(f"{path}: not a list of faults")
    for f in faults:
        kinds = f.get("applies_to") if isinstance(f, dict) else None
        if not isinstance(kinds, list) or not kinds:
            raise FaultListError(f"{path}: fault {f.get('id') if isinstance(f, dict) else f!r} "
                                 "has no applies_to list of cell kinds")
        bad = [k for k in kinds if k not in spec.KINDS]
        if bad or len(set(kinds)) != len(kinds):
            raise FaultListError(f"{path}: fault {f['id']} applies_to {kinds}: kinds must be "
                                 f"distinct and among {', '.join(spec.KINDS)}")
    return faults


def applicable(cell, faults=None, sp=None):
    """The faults that apply to a spec cell (by its kind), in the list's order."""
    from stqa import spec
    faults = load() if faults is None else faults
    kind = spec.cell_kind(cell, sp)
    return [f for f in faults if kind in f["applies_to"]]



def main():
    """Print each cell of spec/spec.yaml, its kind and the ids of the faults that apply to it
    (python -c "import faults; faults.main()"); a cell that none applies to is an error."""
    from stqa import spec
    sp = spec.load()
    faults = load()
    for c in spec.cells(sp):
        ids = [f["id"] for f in applicable(c, faults, sp)]
        if not ids:
            raise FaultListError(f"no fault of {LIST} applies to {c} (kind "
                                 f"{spec.cell_kind(c, sp)})")
        print(f"{c} ({spec.cell_kind(c, sp)}): {' '.join(ids)}")
    return 0
