"""The source tree's commit, as the stamp lines of reports and the Liberty headers name it."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DIRTY = " with uncommitted changes"


def commit(root=ROOT):
    """'<12 hex digits>', with DIRTY appended when a tracked file differs from HEAD; 'unknown'
    when git cannot name HEAD (a tree without git)."""
    def git(*a):
        return subprocess.run(["git", *a], cwd=root, capture_output=True, text=True).stdout.strip()
    h = git("rev-parse", "--short=12", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no")
    return h + (DIRTY if dirty else "")
