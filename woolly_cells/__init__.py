# ----------------------------------------------------------------------------
# woolly_cells: current-steering DAC sizing and layout tool
# ----------------------------------------------------------------------------

import subprocess
from datetime import date
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent
ROOT    = PACKAGE.parent
BUILD   = ROOT / "build"


class DesignError(RuntimeError):
    """A design step could not give a trustworthy result."""


def run_stamp(command):
    """The command, day and tree that made a figure."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    tree = done.stdout.strip() if done.returncode == 0 else "an uncommitted tree"
    # The reports under doc/ are what the runs write, so they don't make a tree dirty.
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"`{command}` on {date.today().isoformat()} at commit {tree}" + (" with local changes" if dirty else "")
