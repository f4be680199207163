# ----------------------------------------------------------------------------
# magic_script.py: readers of the layout writer's Magic scripts for the tests
# ----------------------------------------------------------------------------

import copy
import re

from woolly_cells import netlist

REMOVE = object()


def ports(cell, record):
    """Ports of a cell's schematic, in order."""
    line = next(line for line in netlist.render(cell, record).splitlines() if line.startswith(".subckt"))
    return line.split()[2:]


def painted(script):
    """{layer: [box]} painted in the top cell, and [(text, layer, box)] of its labels, in um."""
    shapes, labels = {}, []
    for line in script.splitlines():
        words = line.split()
        if words[:1] == ["shape"]:
            shapes.setdefault(words[1], []).append(tuple(float(value) for value in words[2:]))
        elif words[:1] == ["pin"]:
            labels.append((words[1], words[2], tuple(float(value) for value in words[3:])))
    return shapes, labels


def inside(box, shape):
    return shape[0] <= box[0] and shape[1] <= box[1] and box[2] <= shape[2] and box[3] <= shape[3]


def devices(text):
    """{name: (model, parameters, outline)} of the generated devices."""
    found = {}
    for match in re.finditer(r"^    device (\S+) (\S+) \{([^}]*)\} (.*)$", text, re.M):
        model, name, parameters, outline = match.groups()
        found[name] = (model, parameters, tuple(float(value) for value in outline.split()))
    return found


def boundary(text):
    return tuple(float(value) for value in re.search(r"^    boundary (.*)$", text, re.M).group(1).split())


def edited(record, path, value=REMOVE):
    """A copy of a record with the entry at path set to value, or removed."""
    record = copy.deepcopy(record)
    entry = record
    for key in path[:-1]:
        entry = entry[key]
    if value is REMOVE:
        del entry[path[-1]]
    else:
        entry[path[-1]] = value
    return record
