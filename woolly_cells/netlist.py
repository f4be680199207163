# ----------------------------------------------------------------------------
# netlist.py: schematic netlists rendered from the design record
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import jinja2

from woolly_cells import BUILD, PACKAGE, DesignError, record as design_record

CELLS  = ("current_core", "unit_cell", "dummy_cell", "bias_generator", "loads", "row_decoder", "column_decoder")
FOLDER = BUILD / "netlist"
CHECKS = {"unit_cell": design_record.check_control, "bias_generator": design_record.check_bias,
          "loads": design_record.check_load, "row_decoder": design_record.check_decoders,
          "column_decoder": design_record.check_decoders}


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(PACKAGE / "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render(cell, record):
    if cell in CHECKS:
        CHECKS[cell](record)
    return environment().get_template(f"{cell}.spice.j2").render(record=record)


def write(record, folder=FOLDER, cells=None):
    names = list(cells or CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        raise DesignError(f"no schematic template for {', '.join(unknown)}; the cells are {', '.join(CELLS)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in names:
        path = folder / f"{cell}.spice"
        path.write_text(render(cell, record))
        written.append(path)
    return written


if __name__ == "__main__":
    source = sys.argv[1] if len(sys.argv) > 1 else design_record.RECORD
    for path in write(design_record.load(source), cells=sys.argv[2:]):
        print(path)
