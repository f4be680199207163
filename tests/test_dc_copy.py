# ----------------------------------------------------------------------------
# test_dc_copy.py: the capacitor-free DC copy and its ground reduction
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from woolly_cells import DesignError, dc_copy

CASES = Path(__file__).parent / "cases"
GOOD  = CASES / "dc_copy_good.spice"


def resistors(path):
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Rr":
            found.append((words[1], words[2], float(words[3])))
    return found


def node_voltages(wires, injected, grounded):
    """Node voltages of a resistor network, by a dense solve with one node held at 0 V."""
    nodes = sorted({node for a, b, _ in wires for node in (a, b)})
    index = {node: position for position, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in wires:
        i, j = index[a], index[b]
        matrix[i, i] += 1 / ohms
        matrix[j, j] += 1 / ohms
        matrix[i, j] -= 1 / ohms
        matrix[j, i] -= 1 / ohms
    current = np.zeros(len(nodes))
    for node, amps in injected.items():
        current[index[node]] = amps
    free = [index[node] for node in nodes if node != grounded]
    solved = np.linalg.solve(matrix[np.ix_(free, free)], current[free])
    found = dict.fromkeys(nodes, 0.0)
    for position, value in zip(free, solved):
        found[nodes[position]] = value
    return found


def ground_wires(path):
    return [each for each in resistors(path) if dc_copy.net(each[0]) == dc_copy.net(each[1]) == "VSSA"]


# ---- reading ---------------------------------------------------------------

def test_extraction_is_read_by_kind_of_line():
    netlist = dc_copy.read(GOOD)
    assert netlist.name == "top" and netlist.ports == ["IN", "OUT", "VSSA", "VDD"]
    assert len(netlist.devices) == 4 and len(netlist.resistors) == 9 and netlist.capacitors == 2
    assert netlist.devices[3].terminals == ["VDD", "OUT", "VSSA__t4"]
    assert netlist.devices[3].model == "sky130_fd_pr__res_high_po_5p73"


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DesignError, match="no extracted netlist"):
        dc_copy.read(tmp_path / "none.spice")


def test_garbled_capacitor_fails():
    with pytest.raises(DesignError, match="no positive value"):
        dc_copy.read(CASES / "dc_copy_garbled_capacitor.spice")


def test_resistor_without_value_fails():
    with pytest.raises(DesignError, match="can't be read"):
        dc_copy.read(CASES / "dc_copy_garbled_resistor.spice")


def test_netlist_without_capacitors_fails():
    with pytest.raises(DesignError, match="no capacitor"):
        dc_copy.read(CASES / "dc_copy_no_capacitor.spice")


def test_line_outside_the_subcircuit_fails(tmp_path):
    path = tmp_path / "outside.spice"
    path.write_text(GOOD.read_text() + "R9 a b 1\n")
    with pytest.raises(DesignError, match="outside the subcircuit"):
        dc_copy.read(path)


def test_unfinished_subcircuit_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(GOOD.read_text().replace(".ends top\n", ""))
    with pytest.raises(DesignError, match="no whole subcircuit"):
        dc_copy.read(path)


# ---- ground reduction ------------------------------------------------------

def test_current_terminals_and_their_body_are_kept():
    kept = dc_copy.kept_nodes(dc_copy.read(GOOD))
    # X0 sinks current through t0 and has its body on t1; X1 is a shorted
    # dummy and X3 a load whose body alone lies on the ground
    assert kept == {"VSSA", "VSSA__t0", "VSSA__t1"}


def test_ground_that_is_no_port_fails():
    with pytest.raises(DesignError, match="not a port"):
        dc_copy.reduce_ground(dc_copy.read(CASES / "dc_copy_no_ground_port.spice"))


def test_kept_voltages_equal_those_of_the_whole_wiring(tmp_path):
    copy = tmp_path / "copy.spice"
    dc_copy.write(dc_copy.read(GOOD), copy)
    injected = {"VSSA__t0": 1e-3, "VSSA__t1": -2e-4}
    whole = node_voltages(ground_wires(GOOD), injected, "VSSA")
    reduced = node_voltages(ground_wires(copy), injected, "VSSA")
    for node in ("VSSA__t0", "VSSA__t1"):
        assert reduced[node] == pytest.approx(whole[node], rel=1e-12)


def test_other_terminal_hangs_through_its_driving_point_resistance(tmp_path):
    copy = tmp_path / "copy.spice"
    dc_copy.write(dc_copy.read(GOOD), copy)
    wires = ground_wires(GOOD)

    # With every kept node tied to the pin, one ampere into t2 reads its driving-point resistance
    tied = [(a if a not in ("VSSA__t0", "VSSA__t1") else "VSSA", b if b not in ("VSSA__t0", "VSSA__t1") else "VSSA",
             ohms) for a, b, ohms in wires]
    tied = [each for each in tied if each[0] != each[1]]
    expected = node_voltages(tied, {"VSSA__t2": 1.0}, "VSSA")["VSSA__t2"]
    hung = [each for each in resistors(copy) if "VSSA__t2" in each[:2]]
    assert len(hung) == 1 and hung[0][2] == pytest.approx(expected, rel=1e-12)


def test_copy_has_no_capacitor_and_keeps_every_other_line(tmp_path):
    copy = tmp_path / "copy.spice"
    found = dc_copy.write(dc_copy.read(GOOD), copy)
    text = copy.read_text()
    assert found["capacitors_removed"] == 2 and "\nC" not in text
    assert "Rw8 OUT OUT__t0 3.0" in text and "VSSA__n0" not in text
    assert text.splitlines()[0].startswith("* DC copy of dc_copy_good.spice, written by woolly_cells.dc_copy")
    assert dc_copy.read(GOOD).devices[0].line in text
