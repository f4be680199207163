# ----------------------------------------------------------------------------
# document.py: sizing datasheet rendered from the design record
# ----------------------------------------------------------------------------

import sys

from woolly_cells import ROOT, DesignError, decoders, decoupling, matrix, record as design_record, spice

SIZING   = ROOT / "doc" / "sizing.md"
GRADIENT = 0.01    # linear gradient of the unit current across the active matrix


def gradient_errors(record):
    """Largest INL in LSB that GRADIENT leaves in each direction, with the switching sequence and in logical order."""
    lines = matrix.sequence(record)
    errors = {}
    for direction, across in matrix.ACROSS.items():
        logical = range(len(lines[across]))
        errors[direction] = {"sequence": matrix.gradient_inl(record, direction, GRADIENT),
                             "logical":  matrix.gradient_inl(record, direction, GRADIENT, logical)}
    return errors


def write(record, path=SIZING):
    path.parent.mkdir(parents=True, exist_ok=True)
    if "decoders" not in record:
        raise DesignError("the record holds no decoders; the datasheet is written from both records")
    path.write_text(spice.render("sizing.md.j2", record=record, sequence=matrix.sequence(record),
                                 gradient=GRADIENT, gradient_inl=gradient_errors(record)))
    return path


if __name__ == "__main__":
    # The bias generator's record holds the decoupling and the decoders' record
    # the strips; both grow from the same design record.
    record = design_record.load(sys.argv[1] if len(sys.argv) > 1 else decoupling.RECORD)
    strips = design_record.load(sys.argv[2] if len(sys.argv) > 2 else decoders.RECORD)
    print(write(dict(record, decoders=strips["decoders"])))
