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
    """A fresh characterisation of every spec corner (`make char-fresh`, the same as `make char`,
    run once a session, written to build/views/lib/<base name of corners.*.liberty>):
    {corner: Liberty text}. Shared by the Liberty tests and the planted-fault tests."""
    from stqa import spec
    corners = spec.load()["corners"]
    d = ROOT / "build" / "views" / "lib"
    files = {c: d / Path(v["liberty"]).name for c, v in corners.items()}
    for f in files.values():  # a file left by an earlier run is never read as this run's
        f.unlink(missing_ok=True)
    env = dict(os.environ)
    env.setdefault("PYTHON_EXE", sys.executable)
    p = subprocess.run(["make", "--no-print-directory", "-s", "char-fresh"], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=3600)
    assert p.returncode == 0, f"make char-fresh failed:\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"
    out = {}
    for c, f in files.items():
        assert f.is_file(), f"{f} not written by `make char-fresh`"
        out[c] = f.read_text()
    return out
