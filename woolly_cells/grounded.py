# ----------------------------------------------------------------------------
# grounded.py: extraction copy with small coupling capacitors grounded
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from woolly_cells import BUILD, DesignError

SOURCE    = BUILD / "extracted" / "dac6.spice"
FOLDER    = BUILD / "grounded"
GROUND    = "VSSA"         # the extraction's substrate node
MERGED    = "cground"      # names of the capacitors written to ground
AGREEMENT = 1e-9           # relative, each net's total before and after


# ---- netlist ---------------------------------------------------------------

class Nets:
    """Nodes joined by resistors, each group one net."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def capacitor(line, number, path):
    """Name, two nodes and value of one capacitor line."""
    words = line.split()
    if len(words) != 4:
        raise DesignError(f"{path} line {number}: a capacitor of {len(words)} words, not name, two nodes and value")
    try:
        value = float(words[3])
    except ValueError as error:
        raise DesignError(f"{path} line {number}: capacitor value '{words[3]}' can't be read") from error
    if not 0 <= value < float("inf"):
        raise DesignError(f"{path} line {number}: capacitor value {value}")
    return words[0], words[1], words[2], value


def read(path):
    """Lines of a netlist of one subcircuit, its nets and its capacitors by line index."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no netlist at {path}")
    lines = path.read_text().splitlines()
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or not heads[0] < ends[0]:
        raise DesignError(f"{path} holds {len(heads)} subcircuits and {len(ends)} ends, not one of each")
    if GROUND not in lines[heads[0]].split()[2:]:
        raise DesignError(f"{path}: the subcircuit has no port {GROUND}")
    nets, capacitors = Nets(), {}
    for index, line in enumerate(lines):
        letter = line[:1].lower()
        if letter in ("r", "c", "x", "+") and not heads[0] < index < ends[0]:
            raise DesignError(f"{path} line {index + 1}: an element outside the subcircuit")
        if letter == "+" and lines[index - 1][:1].lower() == "c":
            raise DesignError(f"{path} line {index + 1}: a capacitor continued on a second line")
        if letter == "r":
            words = line.split()
            if len(words) < 4:
                raise DesignError(f"{path} line {index + 1}: a resistor of {len(words)} words")
            nets.join(words[1], words[2])
        elif letter == "c":
            capacitors[index] = capacitor(line, index + 1, path)
    return lines, ends[0], nets, capacitors


def totals(capacitors, nets):
    """Capacitance on each net, a capacitor between two nets counted on both."""
    found = {}
    for _, first, second, value in capacitors:
        for net in {nets.find(first), nets.find(second)}:
            found[net] = found.get(net, 0.0) + value
    return found


# ---- transform -------------------------------------------------------------

def ground(source, target, threshold):
    """Copy a netlist with every coupling capacitor under the threshold split to ground at its two nodes.

    A capacitor to the VSSA net or within one net stays as it is. Every
    capacitor to the ground node, the extraction's own and the moved ones,
    is merged into one per node, written before the subcircuit's end.
    """
    lines, end, nets, capacitors = read(source)
    clashes = [capacitor[0] for capacitor in capacitors.values() if capacitor[0].lower().startswith(MERGED)]
    if clashes:
        raise DesignError(f"{source}: {clashes[0]} clashes with the names of the merged capacitors")
    ground_net = nets.find(GROUND)
    merged, dropped, moved, kept = {}, set(), [], []
    for index, (_, first, second, value) in capacitors.items():
        if GROUND in (first, second) and first != second:
            node = second if first == GROUND else first
            merged[node] = merged.get(node, 0.0) + value
            dropped.add(index)
        elif ground_net in (nets.find(first), nets.find(second)) or nets.find(first) == nets.find(second):
            continue
        elif value < threshold:
            for node in (first, second):
                merged[node] = merged.get(node, 0.0) + value
            dropped.add(index)
            moved.append(value)
        else:
            kept.append(value)
    written = [line for index, line in enumerate(lines[:end]) if index not in dropped]
    written += [f"{MERGED}{number} {node} {GROUND} {value!r}" for number, (node, value) in enumerate(merged.items())]
    written += lines[end:]
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(written) + "\n")
    return {"source": str(source), "target": str(target), "threshold_f": threshold,
            "moved": len(moved), "moved_f": sum(moved), "coupling_kept": len(kept), "coupling_kept_f": sum(kept),
            "grounded_before": sum(GROUND in capacitor[1:3] for capacitor in capacitors.values()),
            "grounded_after": len(merged), **check(source, target)}


def check(source, target):
    """Each net's total capacitance, the ground net's aside, and every other line, read back from both files."""
    before, _, nets, capacitors = read(source)
    after, _, _, written = read(target)
    others = [line for line in before if line[:1].lower() != "c"]
    if others != [line for line in after if line[:1].lower() != "c"]:
        raise DesignError(f"{target} does not keep every line but the capacitors of {source}")
    old, new = totals(capacitors.values(), nets), totals(written.values(), nets)
    ground_net = nets.find(GROUND)
    worst = 0.0
    for net in set(old) | set(new):
        if net == ground_net:
            continue
        reference, found = old.get(net, 0.0), new.get(net, 0.0)
        if abs(found - reference) > AGREEMENT * reference:
            raise DesignError(f"net {net} holds {found:.6e} F in {target}, {reference:.6e} F in {source}")
        worst = max(worst, abs(found - reference) / reference if reference else 0.0)
    return {"nets": len(old), "worst_net_change": worst}


# ---- command ---------------------------------------------------------------

def name(threshold):
    if threshold == float("inf"):
        return "dac6_all_coupling.spice"
    return f"dac6_below_{threshold * 1e15:g}fF.spice"


def threshold_of(word):
    """A threshold in fF, or all for every coupling capacitor."""
    if word == "all":
        return float("inf")
    try:
        value = float(word) * 1e-15
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"'{word}' is neither a value in fF nor all") from error
    if not value > 0:
        raise argparse.ArgumentTypeError(f"a threshold of {word} fF")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m woolly_cells.grounded",
                                     description="Write copies of the extracted top with the coupling capacitors "
                                                 "under each threshold moved to VSSA.")
    parser.add_argument("thresholds", nargs="+", type=threshold_of, help="in fF, or all")
    parser.add_argument("--source", type=Path, default=SOURCE)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    options = parser.parse_args(sys.argv[1:] if argv is None else argv)
    found = []
    try:
        for threshold in options.thresholds:
            found.append(ground(options.source, options.folder / name(threshold), threshold))
            each = found[-1]
            print(f"{each['target']}: {each['moved']} capacitors of {each['moved_f'] * 1e15:.2f} fF moved, "
                  f"{each['coupling_kept']} of {each['coupling_kept_f'] * 1e15:.2f} fF kept, "
                  f"{each['grounded_after']} to {GROUND}, worst net change {each['worst_net_change']:.1e}")
    except DesignError as error:
        print(f"failed: {error}")
        return 1
    (options.folder / "grounded.json").write_text(json.dumps(found, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
