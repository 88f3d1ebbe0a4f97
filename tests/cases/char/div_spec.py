"""The specification with the static divide-by-two stqa_div2_1 (kind div2_reset) entered, for
the tests of steps that implement kind div2_reset while the cell is not in the library's cell
list (its layout is not routed): its entry as it stood in spec/spec.yaml, its netlist the hand
schematic cells/netlist/stqa_div2_1.cdl. The specification file itself is only read."""
import copy
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from stqa import spec as stqa_spec  # noqa: E402

RESET_CELL = "stqa_div2_1"
RESET_ENTRY = {
    "function": "static master-slave divide-by-2 with active-low asynchronous reset (Q = 0), "
                "no lowest frequency",
    "kind": "div2_reset",
    "pins": ["Q", "CLK", "RESET_B", "VDD", "VSS"],
    "directions": {"Q": "output", "CLK": "input", "RESET_B": "input", "VDD": "inout",
                   "VSS": "inout"},
    "clock_pin": "CLK",
    "taps": "own",
}


def with_reset_divider(sp=None):
    """A copy of the specification holding stqa_div2_1 (added at the end when absent)."""
    sp = copy.deepcopy(stqa_spec.load() if sp is None else sp)
    sp["cells"].setdefault(RESET_CELL, copy.deepcopy(RESET_ENTRY))
    return sp


def dividers(sp):
    """The divider cells (kinds div2, div2_reset) of a specification, in its order."""
    return [c for c in stqa_spec.cells(sp) if stqa_spec.cell_kind(c, sp) in ("div2", "div2_reset")]
