# ----------------------------------------------------------------------------
# document.py: sizing datasheet rendered from the design record
# ----------------------------------------------------------------------------

import sys

from woolly_cells import ROOT, DesignError, decoders, decoupling, matrix, record as design_record, spice

SIZING = ROOT / "doc" / "sizing.md"


def write(record, path=SIZING):
    path.parent.mkdir(parents=True, exist_ok=True)
    if "decoders" not in record:
        raise DesignError("the record holds no decoders; the datasheet is written from both records")
    path.write_text(spice.render("sizing.md.j2", record=record, sequence=matrix.sequence(record)))
    return path


if __name__ == "__main__":
    # The bias generator's record holds the decoupling and the decoders' record
    # the strips; both grow from the same design record.
    record = design_record.load(sys.argv[1] if len(sys.argv) > 1 else decoupling.RECORD)
    strips = design_record.load(sys.argv[2] if len(sys.argv) > 2 else decoders.RECORD)
    print(write(dict(record, decoders=strips["decoders"])))
