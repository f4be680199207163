# ----------------------------------------------------------------------------
# document.py: sizing datasheet rendered from the design record
# ----------------------------------------------------------------------------

import sys

from woolly_cells import ROOT, decoupling, record as design_record, spice

SIZING = ROOT / "doc" / "sizing.md"


def write(record, path=SIZING):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice.render("sizing.md.j2", record=record))
    return path


if __name__ == "__main__":
    print(write(design_record.load(sys.argv[1] if len(sys.argv) > 1 else decoupling.RECORD)))
