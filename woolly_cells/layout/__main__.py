# ----------------------------------------------------------------------------
# __main__.py: draw the cells of a design record in Magic
# ----------------------------------------------------------------------------

import sys

from woolly_cells import record as design_record
from woolly_cells.layout import CELLS, Floorplan, UnitFloorplan, write

path  = sys.argv[1] if len(sys.argv) > 1 else design_record.RECORD
cells = sys.argv[2:]

record = design_record.load(path)
for written in write(record, source=path, cells=cells):
    print(written)
if not cells or "current_core" in cells:
    plan = Floorplan(record)
    print(f"current core {plan.width / 1000:g} x {plan.height / 1000:g} um")
if not cells or "unit_cell" in cells:
    unit = UnitFloorplan(record)
    print(f"unit cell {unit.width / 1000:g} x {unit.top / 1000:g} um")
for cell in ("row_decoder", "column_decoder"):
    if not cells or cell in cells:
        outline = CELLS[cell](Floorplan(record)).outline
        print(f"{cell.replace('_', ' ')} strip {outline.x1 / 1000:g} x {outline.y1 / 1000:g} um")
