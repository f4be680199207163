# ----------------------------------------------------------------------------
# review.py: design review table and the tests it names
# ----------------------------------------------------------------------------

import ast
import io
import re
import sys
from pathlib import Path

import docutils.core
from docutils import nodes

from woolly_cells import ROOT, DesignError

TABLE   = ROOT / "doc" / "design_review.rst"
COLUMNS = ("id", "failing case", "severity", "fix or reason for none", "covered by and state")
PYTEST  = re.compile(r"(tests/[\w/]+\.py(?:::\w+)+)(?:\[[^\]\s]*\])?")

# Halting is off so that every complaint reaches the stream, and tracebacks are on
# because docutils otherwise ends the process on an internal error.
SETTINGS = {"report_level": 2, "halt_level": 5, "traceback": True,
            "file_insertion_enabled": False, "raw_enabled": False}


# ---- table -----------------------------------------------------------------

def text(node):
    return " ".join(node.astext().split())


def read(path=TABLE):
    """Rows of the review table, each a {column: text}."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design review table {path} is missing")
    try:
        source = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise DesignError(f"{path} is not UTF-8 text: {error}") from error

    complaints = io.StringIO()
    document = docutils.core.publish_doctree(source, source_path=str(path),
                                             settings_overrides=SETTINGS | {"warning_stream": complaints})
    if complaints.getvalue():
        raise DesignError(f"{path} does not parse cleanly:\n{complaints.getvalue().strip()}")

    tables = list(document.findall(nodes.table))
    if len(tables) != 1:
        raise DesignError(f"{path} holds {len(tables)} tables where one review table is expected")
    group = tables[0].next_node(nodes.tgroup)
    heads = [child for child in group.children if isinstance(child, nodes.thead)]
    bodies = [child for child in group.children if isinstance(child, nodes.tbody)]
    header = tuple(text(entry) for entry in heads[0].findall(nodes.entry)) if heads else ()
    if header != COLUMNS:
        raise DesignError(f"{path}: the table's columns are {header or 'not marked'}, not {COLUMNS}")

    rows = []
    for number, row in enumerate(bodies[0].children if bodies else [], start=1):
        cells = [text(entry) for entry in row.children]
        if len(cells) != len(COLUMNS):
            raise DesignError(f"{path}: row {number} has {len(cells)} cells, where {len(COLUMNS)} are expected")
        if not cells[0]:
            raise DesignError(f"{path}: row {number} has no id")
        rows.append(dict(zip(COLUMNS, cells)))
    return rows


# ---- named tests -----------------------------------------------------------

def defined(root=ROOT):
    """Every test function of tests/*.py as path::name, or path::Class::name inside a class."""
    found = set()
    for path in sorted(Path(root, "tests").glob("*.py")):
        try:
            tree = ast.parse(path.read_text(encoding="utf-8"), filename=str(path))
        except (SyntaxError, UnicodeDecodeError) as error:
            raise DesignError(f"test file {path} can't be parsed: {error}") from error
        module = path.relative_to(root).as_posix()

        for node in tree.body:
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)) and node.name.startswith("test"):
                found.add(f"{module}::{node.name}")
            elif isinstance(node, ast.ClassDef) and node.name.startswith("Test"):
                found.update(f"{module}::{node.name}::{member.name}" for member in node.body
                             if isinstance(member, (ast.FunctionDef, ast.AsyncFunctionDef))
                             and member.name.startswith("test"))
    return found


def tests(rows, root=ROOT):
    """[(name, exists)] for every pytest test that the rows name, without its [param] suffix."""
    names = dict.fromkeys(name for row in rows for cell in row.values() for name in PYTEST.findall(cell))
    if not names:
        raise DesignError("the review table names no pytest test")
    present = defined(root)
    return [(name, name in present) for name in names]


if __name__ == "__main__":
    named = tests(read(sys.argv[1] if len(sys.argv) > 1 else TABLE))
    for name, exists in named:
        print(f"{'found  ' if exists else 'missing'}  {name}")
    sys.exit(0 if all(exists for _, exists in named) else 1)
