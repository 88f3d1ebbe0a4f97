"""`python -m faults`: each cell of spec/spec.yaml, its kind and the ids of the planted faults
of faults/list.yaml that apply to it (a cell that none applies to is an error)."""
import sys

from faults import LIST, FaultListError, applicable, load
from stqa import spec


def main():
    sp = spec.load()
    faults = load()
    for c in spec.cells(sp):
        ids = [f["id"] for f in applicable(c, faults, sp)]
        if not ids:
            raise FaultListError(f"no fault of {LIST} applies to {c} (kind "
                                 f"{spec.cell_kind(c, sp)})")
        print(f"{c} ({spec.cell_kind(c, sp)}): {' '.join(ids)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
