"""Write tests/cases/char/toggle_three.md: a toggle table (char/toggle.py's report format) with
rows for the three cells of the specification, for the Liberty writer's tests of the clock
limits (tests/test_liberty_dividers.py). The flip-flop's rows are those of the committed
reports/toggle.md; the dividers' figures are planted values (the flip-flop's times 1.1 for
stqa_tspc_div2_1 and 0.35 for stqa_div2_1, the static one dividing down to the floor), not
measurements. Every row differs from every other, so a limit read from the wrong process,
temperature or cell is caught. Run: $PYTHON_EXE tests/cases/char/make_toggle_three.py
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from stqa import spec as stqa_spec  # noqa: E402
from char import toggle  # noqa: E402

OUT = Path(__file__).with_name("toggle_three.md")
PLANTED = {"stqa_tspc_div2_1": (1.1, False), "stqa_div2_1": (0.35, True)}


def text():
    tg = toggle.settings(stqa_spec.load())
    base = toggle.read_report((ROOT / "reports" / "toggle.md").read_text(), tg)
    flop = "stqa_tspc_dff_1"
    results = {flop: {"wiring": base[flop]["wiring"], "rows": base[flop]["rows"]}}
    for cell, (k, static) in PLANTED.items():
        rows = {}
        for key, r in base[flop]["rows"].items():
            rows[key] = {"high": r["high"] * k, "high_fail": r["high_fail"] * k,
                         "low": None if static else r["low"] * k,
                         "low_fail": None if static else r["low_fail"] * k,
                         "high_stopped": 0, "low_stopped": 0}
        wiring = next(e["wiring"] for e in tg["entries"] if e["cell"] == cell)
        results[cell] = {"wiring": wiring, "rows": rows}
    body = toggle.report(results, tg, {c: f"build/pex/{c}.spice" for c in results},
                         command="tests/cases/char/make_toggle_three.py")
    return ("<!-- A test input of the Liberty writer: the dividers' figures are planted (the "
            "flip-flop's x 1.1 and x 0.35), not measured. -->\n" + body)


if __name__ == "__main__":
    OUT.write_text(text())
    print(f"wrote {OUT}")
