# ----------------------------------------------------------------------------
# woolly_cells: current-steering DAC sizing and layout tool
# ----------------------------------------------------------------------------

from pathlib import Path

PACKAGE = Path(__file__).resolve().parent
ROOT    = PACKAGE.parent
BUILD   = ROOT / "build"


class DesignError(RuntimeError):
    """A design step could not give a trustworthy result."""
