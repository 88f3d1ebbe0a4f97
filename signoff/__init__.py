"""Sign-off gates run with the kit's own KLayout decks: DRC (signoff.drc), LVS (signoff.lvs) and a
row-abutment array DRC (signoff.abut).

Each gate decides from the kit's result files, not from the kit script's exit code alone, and a
check that cannot run (missing kit, file, report or report line, a crash, a time-out) is a FAIL.
Exit codes of every gate: 0 PASS, 1 FAIL (violations / mismatch), 2 FAIL (the check could not run).
"""
import os
import subprocess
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


def run_kit(cmd, run_dir, timeout, console_name, what):
    """Run a kit script in `run_dir`, its console output (stdout and stderr) saved as
    run_dir/console_name. Returns (exit code, console text); GateError on a time-out."""
    try:
        p = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, timeout=timeout, cwd=run_dir)
    except subprocess.TimeoutExpired:
        raise GateError(f"{what} timed out after {timeout} s") from None
    out = p.stdout or ""
    (Path(run_dir) / console_name).write_text(out)
    return p.returncode, out


def exit_code(summary):
    """A gate's exit code from its summary: 0 PASS, 2 could not run, 1 any other FAIL."""
    if summary["verdict"] == "PASS":
        return EXIT_PASS
    return EXIT_NORUN if summary.get("norun") else EXIT_FAIL


def _read(gds):
    import klayout.db as kdb

    gds = Path(gds)
    if not gds.is_file():
        raise GateError(f"layout file not found: {gds}")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:  # klayout raises RuntimeError on truncated/garbled streams
        raise GateError(f"cannot read layout {gds}: {e}") from None
    return ly


def top_cell(gds):
    """Name of the only top cell of `gds`. GateError if the file is missing or unreadable, or
    it has no top cell or several."""
    ly = _read(gds)  # keep the layout alive while its cells are read
    tops = [c.name for c in ly.top_cells()]
    if len(tops) != 1:
        raise GateError(f"{gds}: {len(tops)} top cells {tops[:10]}, want exactly one")
    return tops[0]


def read_layout(gds, cell):
    """Read `gds` with klayout.db and return (layout, cell). GateError on any problem:
    missing or unreadable file, no such cell, or a cell without any shape."""
    ly = _read(gds)
    c = ly.cell(cell)
    if c is None:
        raise GateError(f"cell '{cell}' not in {gds} (cells: "
                        f"{', '.join(sorted(x.name for x in ly.each_cell()))[:300]})")
    if c.bbox().empty():
        raise GateError(f"cell '{cell}' in {gds} has no shapes")
    return ly, c
