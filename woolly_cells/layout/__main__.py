# ----------------------------------------------------------------------------
# __main__.py: draw the cells of a design record in Magic
# ----------------------------------------------------------------------------

import sys

from woolly_cells import record as design_record
from woolly_cells.layout import CELLS, Floorplan, UnitFloorplan, write

# Records come first and are merged: the top needs the decoupling and the
# strips, which grow into records of their own.
paths = [argument for argument in sys.argv[1:] if argument.endswith(".json")] or [str(design_record.RECORD)]
cells = [argument for argument in sys.argv[1:] if not argument.endswith(".json")]

record = design_record.merged(paths)
for written in write(record, source=" and ".join(paths), cells=cells):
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
if "dac6" in cells:
    outline = CELLS["dac6"](Floorplan(record)).outline
    print(f"dac6 {outline.x1 / 1000:g} x {outline.y1 / 1000:g} um, {outline.x1 * outline.y1 / 1e6:.0f} um2")
