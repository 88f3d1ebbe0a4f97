"""Sign-off gates run with the kit's own KLayout decks: DRC (signoff.drc), LVS (signoff.lvs) and a
row-abutment array DRC (signoff.abut).

Each gate decides from the kit's result files, not from the kit script's exit code alone, and a
check that cannot run (missing kit, file, report or report line, a crash, a time-out) is a FAIL.
Exit codes of every gate: 0 PASS, 1 FAIL (violations / mismatch), 2 FAIL (the check could not run).
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:  # allow `python -m signoff.x` from any working directory
    sys.path.insert(0, str(ROOT))

from stqa import spec as _spec  # noqa: E402

EXIT_PASS = 0
EXIT_FAIL = 1
EXIT_NORUN = 2


class GateError(RuntimeError):
    """The check could not run or its result could not be read: always a FAIL."""


def kit_root(kit=None):
    """Kit directory (named by spec.yaml kit.name unless `kit` is given); GateError if absent."""
    try:
        return _spec.kit_root(kit)
    except _spec.KitError as e:
        raise GateError(str(e)) from None


def kit_script(kit, rel):
    """Path of a script inside the kit; GateError if it is not there."""
    p = kit_root(kit) / rel
    if not p.is_file():
        raise GateError(f"kit script not found: {p}")
    return p


def python_exe():
    return os.environ.get("PYTHON_EXE") or sys.executable


def read_layout(gds, cell):
    """Read `gds` with klayout.db and return (layout, cell). GateError on any problem:
    missing or unreadable file, no such cell, or a cell without any shape."""
    import klayout.db as kdb

    gds = Path(gds)
    if not gds.is_file():
        raise GateError(f"layout file not found: {gds}")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:  # klayout raises RuntimeError on truncated/garbled streams
        raise GateError(f"cannot read layout {gds}: {e}") from None
    c = ly.cell(cell)
    if c is None:
        raise GateError(f"cell '{cell}' not in {gds} (cells: "
                        f"{', '.join(sorted(x.name for x in ly.each_cell()))[:300]})")
    if c.bbox().empty():
        raise GateError(f"cell '{cell}' in {gds} has no shapes")
    return ly, c
