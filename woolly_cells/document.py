# ----------------------------------------------------------------------------
# document.py: sizing datasheet rendered from the design record
# ----------------------------------------------------------------------------

import sys

from woolly_cells import ROOT, DesignError, decoders, decoupling, matrix, record as design_record, spice
from woolly_cells.floorplan import Floorplan
from woolly_cells.layout.dac6 import MESH, RING_GAP, TAP_RING, WELL_RING, TopFloorplan, dac6 as draw_block

SIZING   = ROOT / "doc" / "sizing.md"
GRADIENT = 0.01    # linear gradient of the unit current across the active matrix
EDGES    = ("left", "bottom", "top", "right")


def gradient_errors(record):
    """Largest INL in LSB that GRADIENT leaves in each direction, with the switching sequence and in logical order."""
    lines = matrix.sequence(record)
    errors = {}
    for direction, across in matrix.ACROSS.items():
        logical = range(len(lines[across]))
        errors[direction] = {"sequence": matrix.gradient_inl(record, direction, GRADIENT),
                             "logical":  matrix.gradient_inl(record, direction, GRADIENT, logical)}
    return errors


def block(record):
    """Floorplan figures of the block in um, and the edge and layer of each pin, from the layout writer."""
    plan = TopFloorplan(record)
    drawing = draw_block(Floorplan(record))
    pins = []
    for text, layer, label in drawing.labels:
        x, y = (label.x0 + label.x1) / 2, (label.y0 + label.y1) / 2
        edges = {"left": x, "bottom": y, "right": plan.width - x, "top": plan.height - y}
        pins.append({"name": text, "layer": layer, "edge": min(edges, key=edges.get)})
    return {"width": plan.width / 1000, "height": plan.height / 1000, "area": plan.width * plan.height / 1e6,
            "matrix_width": plan.matrix_width / 1000, "matrix_height": plan.matrix_height / 1000,
            "row_strip": plan.row_strip.outline.x1 / 1000, "column_strip": plan.column_strip.outline.y1 / 1000,
            "tap_ring": TAP_RING / 1000, "well_ring": WELL_RING / 1000, "ring_gap": RING_GAP / 1000,
            "mesh": MESH / 1000, "buses": [(net, (high - low) / 1000) for net, (low, high) in plan.buses.items()],
            "pins": sorted(pins, key=lambda pin: (EDGES.index(pin["edge"]), pin["name"]))}


def write(record, path=SIZING):
    path.parent.mkdir(parents=True, exist_ok=True)
    if "decoders" not in record:
        raise DesignError("the record holds no decoders; the datasheet is written from both records")
    path.write_text(spice.render("sizing.md.j2", record=record, sequence=matrix.sequence(record),
                                 gradient=GRADIENT, gradient_inl=gradient_errors(record), block=block(record)))
    return path


if __name__ == "__main__":
    # The bias generator's record holds the decoupling and the decoders' record
    # the strips; both grow from the same design record.
    record = design_record.load(sys.argv[1] if len(sys.argv) > 1 else decoupling.RECORD)
    strips = design_record.load(sys.argv[2] if len(sys.argv) > 2 else decoders.RECORD)
    print(write(dict(record, decoders=strips["decoders"])))
