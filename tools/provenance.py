# ---------------------------------------------------------------------------
# provenance.py    commit that a generated file names
# ---------------------------------------------------------------------------

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def commit_name(leave_out=()):
    """Short hash of HEAD, and whether tracked files other than leave_out
    differ from it."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True)
    name = result.stdout.strip() if result.returncode == 0 else "unknown"
    excluded = [f":!{path}" for path in leave_out]
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "."]
                           + excluded, cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return name + (" with uncommitted changes" if dirty else "")
