"""The divider cells (kinds div2 and div2_reset) of a specification, shared by the divider tests.
The specification file itself is only read."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from stqa import spec as stqa_spec  # noqa: E402

DIVIDER_KINDS = ("div2", "div2_reset")


def dividers(sp=None):
    """{cell: kind} of the divider cells of a specification (default spec/spec.yaml), in its
    order."""
    sp = stqa_spec.load() if sp is None else sp
    kinds = {c: stqa_spec.cell_kind(c, sp) for c in stqa_spec.cells(sp)}
    return {c: k for c, k in kinds.items() if k in DIVIDER_KINDS}
