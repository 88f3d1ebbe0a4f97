"""Make small test inputs for the sign-off gate tests, always as COPIES under a build directory.

The damages themselves (a Metal1 gap, a contact removed, labels or ports swapped, a MOS W or L
scaled, a Metal2 bar at the cell edge, a line put into a netlist) live in faults/damage_layout.py
and faults/damage_netlist.py, with the fault scripts that use them. Here:
  extract_kit_cell   copy one kit standard cell into its own GDS (run time only, never committed)
  truncate_file      keep only the first part of a file
  wrap_with_decoy    write a schematic with another subcircuit before and after the cell's
"""
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from faults.damage_netlist import cell_subckt_text  # noqa: E402
from stqa import spec  # noqa: E402


def _stdcell_lib():
    return spec.kit_root() / "libs.ref" / spec.load()["kit"]["stdcell_lib"]


def kit_stdcell_gds():
    lib = spec.load()["kit"]["stdcell_lib"]
    return _stdcell_lib() / "gds" / f"{lib}.gds"


def kit_stdcell_cdl():
    lib = spec.load()["kit"]["stdcell_lib"]
    return _stdcell_lib() / "cdl" / f"{lib}.cdl"


def extract_kit_cell(cell, out_gds):
    """One kit cell (with its hierarchy) in a GDS of its own, for development runs only."""
    src = kdb.Layout()
    src.read(str(kit_stdcell_gds()))
    c = src.cell(cell)
    if c is None:
        raise ValueError(f"no cell {cell} in {kit_stdcell_gds()}")
    out = kdb.Layout()
    out.dbu = src.dbu
    out.create_cell(cell).copy_tree(c)
    Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
    out.write(str(out_gds))
    return Path(out_gds)


def truncate_file(src, dst, fraction=0.5):
    data = Path(src).read_bytes()
    Path(dst).write_bytes(data[: int(len(data) * fraction)])
    return Path(dst)


def wrap_with_decoy(src_cdl, cell, dst_cdl, decoy_cdl, decoys):
    """The cell's subcircuit between kit subcircuits `decoys` (first before, rest after)."""
    parts = [cell_subckt_text(decoy_cdl, decoys[0]), cell_subckt_text(src_cdl, cell)]
    parts += [cell_subckt_text(decoy_cdl, d) for d in decoys[1:]]
    Path(dst_cdl).write_text("* schematic with several subcircuits\n\n" + "\n".join(parts)
                             + ".END\n")
