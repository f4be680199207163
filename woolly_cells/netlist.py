# ----------------------------------------------------------------------------
# netlist.py: schematic netlists rendered from the design record
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import jinja2

from woolly_cells import BUILD, PACKAGE, DesignError, matrix, record as design_record

CELLS    = ("current_core", "unit_cell", "unit_cell_off", "dummy_cell", "bias_generator", "loads", "row_decoder",
            "column_decoder", "dac6")
FOLDER   = BUILD / "netlist"
CHECKS   = {"unit_cell": design_record.check_control, "unit_cell_off": design_record.check_control,
            "bias_generator": design_record.check_bias, "loads": design_record.check_load,
            "row_decoder": design_record.check_decoders, "column_decoder": design_record.check_decoders}
VARIANTS = {"unit_cell_off": ("unit_cell", {"cell": "unit_cell_off", "source_gate": "VSSA"})}
SUBCELLS = ("unit_cell", "unit_cell_off", "dummy_cell", "bias_generator", "loads", "row_decoder", "column_decoder")


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(PACKAGE / "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render(cell, record):
    if cell in CHECKS:
        CHECKS[cell](record)
    if cell == "dac6":
        return top(record)
    template, values = VARIANTS.get(cell, (cell, {}))
    return environment().get_template(f"{template}.spice.j2").render(record=record, **values)


def ports(text, cell):
    """Port names of cell from the .subckt line of a rendered netlist."""
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise DesignError(f"the rendered netlist of {cell} has no .subckt line for it")


def top(record):
    """The block: strips, bias generator, loads and every cell of the matrix with its ring."""
    for check in (design_record.check_control, design_record.check_bias, design_record.check_load,
                  design_record.check_decoders):
        check(record)
    pins = {cell: ports(render(cell, record), cell) for cell in SUBCELLS}
    rows, columns, _ = matrix.shape(record)
    for side, count in (("row", rows), ("column", columns)):
        lines = [f"{side[0].upper()}{index}" for index in range(1, count)]
        if list(record["decoders"][side]["lines"]) != lines:
            raise DesignError(f"the {side} decoder drives {', '.join(record['decoders'][side]['lines'])}, "
                              f"but a matrix of {count} {side}s takes {', '.join(lines)}")
    cells = matrix.placements(record)
    for cell in cells:
        missing = [port for port in pins[cell["cell"]] if port not in cell["nets"]]
        if missing:
            raise DesignError(f"{cell['name']} leaves {', '.join(missing)} of {cell['cell']} unconnected")
        cell["line"] = " ".join(cell["nets"][port] for port in pins[cell["cell"]])
    return environment().get_template("dac6.spice.j2").render(record=record, pins=pins, cells=cells)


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
    # Records come first and are merged: the top needs the decoupling and the
    # strips, which grow into records of their own.
    records = [argument for argument in sys.argv[1:] if argument.endswith(".json")] or [design_record.RECORD]
    cells = [argument for argument in sys.argv[1:] if not argument.endswith(".json")]
    for path in write(design_record.merged(records), cells=cells):
        print(path)
