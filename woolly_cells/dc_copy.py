# ----------------------------------------------------------------------------
# dc_copy.py: capacitor-free DC copy of an extracted netlist
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg

from woolly_cells import DesignError

GROUND = "VSSA"     # the analog ground, which carries the unit currents
PIECE  = "__"       # signoff names a net's other pieces NET__*


@dataclass
class Device:
    line:      str
    terminals: list
    model:     str

    def conducting(self):
        """Terminals that carry current in DC: drain and source of a MOSFET, both ends of a resistor."""
        if "fet" in self.model:
            return [self.terminals[0], self.terminals[2]]
        return self.terminals[:2]

    def body(self):
        return self.terminals[3] if "fet" in self.model and len(self.terminals) == 4 else None


@dataclass
class Netlist:
    path:       Path
    name:       str = ""
    ports:      list = field(default_factory=list)
    devices:    list = field(default_factory=list)
    resistors:  list = field(default_factory=list)
    capacitors: int = 0


def net(node):
    return node.split(PIECE)[0]


# ---- reading ---------------------------------------------------------------

def number(word, path, index, line):
    try:
        value = float(word)
    except ValueError:
        value = float("nan")
    if not np.isfinite(value) or value <= 0:
        raise DesignError(f"{path} line {index}: no positive value in '{line.strip()[:80]}'")
    return value


def device(words, path, index, line):
    """An X line of Magic's extraction: terminals, then the model, then parameters."""
    parameters = [position for position, word in enumerate(words) if "=" in word]
    end = parameters[0] if parameters else len(words)
    if end < 4 or any("=" not in word for word in words[end:]):
        raise DesignError(f"{path} line {index}: a device line that can't be read: '{line.strip()[:80]}'")
    return Device(line, words[1:end - 1], words[end - 1])


def read(path):
    """The one subcircuit of an extracted netlist, by kind of line; any line it can't place fails."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no extracted netlist at {path}")
    found = Netlist(path)
    inside = ended = False
    for index, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword, letter = words[0].lower(), words[0][0].upper()
        if keyword == ".subckt" and not inside and not ended and len(words) >= 3:
            inside, found.name, found.ports = True, words[1], words[2:]
        elif keyword == ".ends" and inside:
            inside, ended = False, True
        elif not inside:
            raise DesignError(f"{path} line {index}: '{line.strip()[:80]}' lies outside the subcircuit")
        elif letter == "X":
            found.devices.append(device(words, path, index, line))
        elif letter == "R" and len(words) == 4:
            found.resistors.append((words[0], words[1], words[2], number(words[3], path, index, line)))
        elif letter == "C" and len(words) == 4:
            number(words[3], path, index, line)
            found.capacitors += 1
        else:
            raise DesignError(f"{path} line {index}: a line that can't be read: '{line.strip()[:80]}'")
    if not ended:
        raise DesignError(f"{path} holds no whole subcircuit")
    if not found.capacitors:
        raise DesignError(f"{path} holds no capacitor, so it is not an extraction with parasitics")
    if not found.devices:
        raise DesignError(f"{path} holds no device")
    return found


# ---- ground reduction ------------------------------------------------------

def kept_nodes(netlist, ground=GROUND):
    """Ground nodes where current enters the wiring, with the bodies of the devices that put it there.

    A device whose conducting terminals all lie on the ground carries no
    current, so a shorted dummy keeps none of its nodes.
    """
    kept = {ground}
    for each in netlist.devices:
        ends = each.conducting()
        if all(net(node) == ground for node in ends):
            continue
        on_ground = [node for node in ends if net(node) == ground]
        kept.update(on_ground)
        body = each.body()
        if on_ground and body is not None and net(body) == ground:
            kept.add(body)
    return kept


def laplacian(nodes, resistors):
    index = {node: position for position, node in enumerate(nodes)}
    rows, columns, values = [], [], []
    for _, first, second, ohms in resistors:
        conductance, a, b = 1.0 / ohms, index[first], index[second]
        rows += [a, b, a, b]
        columns += [a, b, b, a]
        values += [conductance, conductance, -conductance, -conductance]
    return sparse.csc_matrix((values, (rows, columns)), shape=(len(nodes), len(nodes)))


def islands(nodes, resistors):
    """Groups of nodes joined by resistors, each a set."""
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for _, first, second, _ in resistors:
        parent[root(first)] = root(second)
    groups = {}
    for node in nodes:
        groups.setdefault(root(node), set()).add(node)
    return list(groups.values())


def reduce_ground(netlist, ground=GROUND):
    """Resistors that stand in for the ground wiring in DC, and the count of nodes removed.

    The wiring between the kept nodes is replaced by its exact Schur
    complement. Every other ground terminal (logic and dummy bodies, which
    carry only leakage) hangs from the kept node that weighs most in its
    voltage, through its own driving-point resistance.
    """
    if ground not in netlist.ports:
        raise DesignError(f"{netlist.path}: the ground {ground} is not a port of {netlist.name}")
    wires = [each for each in netlist.resistors if net(each[1]) == ground and net(each[2]) == ground]
    terminals = {node for each in netlist.devices for node in each.terminals if net(node) == ground}
    nodes = sorted({node for each in wires for node in each[1:3]} | terminals | {ground})
    kept = kept_nodes(netlist, ground) & set(nodes)

    # Reduce only the island that holds the ground pin; any other is copied as it is.
    main = next(group for group in islands(nodes, wires) if ground in group)
    others = [each for each in wires if each[1] not in main]
    nodes = sorted(main)
    index = {node: position for position, node in enumerate(nodes)}
    kept_list = sorted(kept & main)
    kept_index = [index[node] for node in kept_list]
    free = [index[node] for node in nodes if node not in kept]
    if not free:
        return wires, 0

    matrix = laplacian(nodes, [each for each in wires if each[1] in main])
    free_free = matrix[free][:, free].tocsc()
    free_kept = matrix[free][:, kept_index].toarray()
    kept_kept = matrix[kept_index][:, kept_index].toarray()
    factor = sparse_linalg.splu(free_free)
    weights = -factor.solve(free_kept)
    reduced = kept_kept + free_kept.T @ weights

    found = list(others)
    for a in range(len(kept_list)):
        for b in range(a + 1, len(kept_list)):
            if reduced[a, b] < 0:
                found.append((f"Rk{len(found)}", kept_list[a], kept_list[b], float(-1.0 / reduced[a, b])))
    position = {node_index: row for row, node_index in enumerate(free)}
    for node in sorted(terminals & main - kept):
        row = position[index[node]]
        unit = np.zeros(len(free))
        unit[row] = 1.0
        driving = float(factor.solve(unit)[row])
        if not np.isfinite(driving) or driving <= 0:
            raise DesignError(f"{netlist.path}: no finite path from {node} to the kept ground nodes")
        anchor = kept_list[int(np.argmax(weights[row]))]
        found.append((f"Rk{len(found)}", node, anchor, driving))
    removed = len(nodes) - len(kept_list) - len(terminals & main - kept)
    return found, removed


# ---- writing ---------------------------------------------------------------

def write(netlist, target, ground=GROUND):
    """The DC copy: no capacitor, the ground wiring reduced, every other line as extracted."""
    ground_wires, removed = reduce_ground(netlist, ground)
    other = [each for each in netlist.resistors if not (net(each[1]) == ground and net(each[2]) == ground)]
    lines = [f"* DC copy of {netlist.path.name}, written by woolly_cells.dc_copy. Do not edit it.",
             f"* {netlist.capacitors} capacitors left out, {removed} ground nodes removed.",
             f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    lines += [each.line for each in netlist.devices]
    lines += [f"{name} {first} {second} {ohms!r}" for name, first, second, ohms in other]
    lines += [f"{name} {first} {second} {ohms!r}" for name, first, second, ohms in ground_wires]
    lines.append(f".ends {netlist.name}")
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    return {"capacitors_removed": netlist.capacitors, "ground_nodes_removed": removed,
            "resistors": len(other) + len(ground_wires), "resistors_extracted": len(netlist.resistors)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m woolly_cells.dc_copy",
                                     description="Write the capacitor-free DC copy of an extracted netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("copy", type=Path)
    options = parser.parse_args(argv)
    try:
        found = write(read(options.netlist), options.copy)
    except DesignError as error:
        print(f"failed: {error}")
        return 1
    print(" ".join(f"{key}={value}" for key, value in found.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
