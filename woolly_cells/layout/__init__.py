# ----------------------------------------------------------------------------
# layout: Magic layouts of the dac6 cells
# ----------------------------------------------------------------------------

import functools
from pathlib import Path

from woolly_cells import DesignError
from woolly_cells.floorplan import PITCH, Floorplan, UnitFloorplan
from woolly_cells.layout.bias_generator import bias_generator
from woolly_cells.layout.column_decoder import column_decoder
from woolly_cells.layout.current_core import current_core
from woolly_cells.layout.dac6 import dac6
from woolly_cells.layout.dummy_cell import dummy_cell
from woolly_cells.layout.loads import loads
from woolly_cells.layout.row_decoder import row_decoder
from woolly_cells.layout.shared import GDS, SCRIPTS, magic_command, run_magic
from woolly_cells.layout.unit_cell import unit_cell

__all__ = ["CELLS", "GDS", "PITCH", "SCRIPTS", "Floorplan", "UnitFloorplan", "scripts", "write"]

CELLS = {"current_core": current_core, "unit_cell": unit_cell,
         "unit_cell_off": functools.partial(unit_cell, cell="unit_cell_off", source_gate="VSSA"),
         "dummy_cell": dummy_cell, "bias_generator": bias_generator, "loads": loads, "row_decoder": row_decoder,
         "column_decoder": column_decoder, "dac6": dac6}


def chosen(cells):
    """The cell names asked for, all of them when none is named."""
    names = list(CELLS) if not cells else list(cells)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise DesignError(f"no layout writer for {', '.join(unknown)}; the cells are {', '.join(CELLS)}")
    return names


def scripts(record, gds=GDS, source="the design record", width=None, cells=None):
    """{cell: Magic Tcl}; width in nm, else the narrowest that fits."""
    plan = Floorplan(record, width)
    return {cell: CELLS[cell](plan).tcl(Path(gds) / f"{cell}.gds", source) for cell in chosen(cells)}


def write(record, folder=SCRIPTS, gds=GDS, source="the design record", width=None, cells=None):
    command = magic_command()
    folder, gds = Path(folder).resolve(), Path(gds).resolve()
    texts = scripts(record, gds, source, width, cells)
    folder.mkdir(parents=True, exist_ok=True)
    gds.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in texts.items():
        script = folder / f"{cell}.tcl"
        script.write_text(text)
        written.append(run_magic(command, script, gds / f"{cell}.gds"))
    return written
