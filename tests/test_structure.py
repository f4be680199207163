# ----------------------------------------------------------------------------
# test_structure.py: the sizing stands below the layout writer
# ----------------------------------------------------------------------------

import ast
import os
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).parent.parent
PACKAGE  = ROOT / "woolly_cells"
CASES    = Path(__file__).parent / "cases"
DRAWERS  = ["document.py"]    # draws the block for the datasheet's pin table

# Sizes the decoders' wires in a fresh interpreter, since this one has the
# layout loaded by the other tests, and lists the layout modules it loaded.
PROBE = """\
import json, sys
from woolly_cells import decoders, sizing
decoders.wiring(json.load(open(sys.argv[1])))
print(" ".join(sorted(name for name in sys.modules if name.startswith("woolly_cells.layout"))))
"""


def layout_imports(path):
    """Lines of a module that import woolly_cells.layout, function bodies included."""
    lines = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module:
            names = [node.module] + [f"{node.module}.{alias.name}" for alias in node.names]
        elif isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        else:
            continue
        if any(name == "woolly_cells.layout" or name.startswith("woolly_cells.layout.") for name in names):
            lines.append(node.lineno)
    return lines


def test_only_the_datasheet_imports_the_layout_writer():
    strays = {}
    for path in sorted(PACKAGE.rglob("*.py")):
        name = path.relative_to(PACKAGE).as_posix()
        if name.startswith("layout/") or name in DRAWERS:
            continue
        lines = layout_imports(path)
        if lines:
            strays[name] = lines
    assert strays == {}


def test_sizing_the_decoder_wires_loads_no_layout_module():
    done = subprocess.run([sys.executable, "-c", PROBE, str(CASES / "record_provisional.json")], cwd=ROOT,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == []
