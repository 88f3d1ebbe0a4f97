import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


import os
import subprocess

import pytest


@pytest.fixture(scope="session")
def fresh_liberty():
    """A fresh characterisation of every spec corner (`make char-fresh`, run once a session):
    {corner: Liberty text}. Shared by the Liberty tests and the planted-fault tests."""
    from stqa import spec
    corners = spec.load()["corners"]
    env = dict(os.environ)
    env.setdefault("PYTHON_EXE", sys.executable)
    p = subprocess.run(["make", "--no-print-directory", "-s", "char-fresh"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=3600)
    assert p.returncode == 0, f"make char-fresh failed:\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"
    d = ROOT / "build" / "char" / "fresh"
    return {c: (d / Path(v["liberty"]).name).read_text() for c, v in corners.items()}
