# ----------------------------------------------------------------------------
# test_grounded.py: extraction copy with coupling capacitors grounded
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from woolly_cells import DesignError, grounded

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "grounded_small.spice"
NETS  = {"IN": "IN", "IN__n1": "IN", "OUT": "OUT", "OUT__n1": "OUT", "VDDA": "VDDA", "VDDA__n1": "VDDA",
         "VSSA": "VSSA", "VSSA__n1": "VSSA"}
FF    = 1e-15


def capacitors(path):
    return [line.split() for line in Path(path).read_text().splitlines() if line[:1].lower() == "c"]


def net_totals(path):
    """Capacitance on each net of the small case, by its known nets."""
    found = {}
    for _, first, second, value in capacitors(path):
        for net in {NETS[first], NETS[second]}:
            found[net] = found.get(net, 0.0) + float(value)
    return found


def names(path):
    return {words[0] for words in capacitors(path)}


def test_every_net_but_ground_keeps_its_capacitance(tmp_path):
    target = tmp_path / "grounded.spice"
    found = grounded.ground(SMALL, target, 1 * FF)
    before, after = net_totals(SMALL), net_totals(target)
    for net in ("IN", "OUT", "VDDA"):
        assert after[net] == pytest.approx(before[net], rel=1e-12)
    # C0 and C1 moved, each now on ground at both ends
    assert found["moved"] == 2 and found["moved_f"] == pytest.approx(0.59 * FF)
    assert after["VSSA"] == pytest.approx(before["VSSA"] + 2 * 0.59 * FF, rel=1e-12)


def test_resistors_devices_and_the_larger_couplings_stay(tmp_path):
    target = tmp_path / "grounded.spice"
    grounded.ground(SMALL, target, 1 * FF)
    kept = [line for line in SMALL.read_text().splitlines() if line[:1] in "*.RX" or line.split()[0] in
            ("C2", "C3", "C6", "C7")]
    assert [line for line in target.read_text().splitlines() if not line.startswith(grounded.MERGED)] == kept


def test_capacitors_to_ground_are_merged_per_node(tmp_path):
    target = tmp_path / "grounded.spice"
    grounded.ground(SMALL, target, 1 * FF)
    merged = {words[1]: float(words[3]) for words in capacitors(target) if words[0].startswith(grounded.MERGED)}
    assert all(words[2] == "VSSA" for words in capacitors(target) if words[0].startswith(grounded.MERGED))
    assert merged == pytest.approx({"IN": 0.7 * FF, "OUT": 0.5 * FF, "IN__n1": 0.19 * FF, "OUT__n1": 0.15 * FF})


def test_capacitor_at_the_threshold_stays_and_just_under_it_moves(tmp_path):
    target = tmp_path / "grounded.spice"
    grounded.ground(SMALL, target, 1 * FF)
    assert "C2" in names(target)
    grounded.ground(SMALL, target, 1 * FF * (1 + 1e-9))
    assert "C2" not in names(target)
    grounded.ground(SMALL, target, 0.5 * FF)
    assert "C0" in names(target) and "C1" not in names(target)


def test_every_coupling_moves_at_an_unbounded_threshold(tmp_path):
    target = tmp_path / "grounded.spice"
    found = grounded.ground(SMALL, target, float("inf"))
    assert found["moved"] == 4 and found["coupling_kept"] == 0
    assert names(target) & {"C0", "C1", "C2", "C3"} == set()


def test_garbled_capacitor_line_fails(tmp_path):
    with pytest.raises(DesignError, match="line 9"):
        grounded.ground(CASES / "grounded_garbled.spice", tmp_path / "grounded.spice", 1 * FF)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DesignError, match="no netlist"):
        grounded.ground(CASES / "none.spice", tmp_path / "grounded.spice", 1 * FF)


def test_copy_that_loses_a_net_capacitance_fails(tmp_path):
    target = tmp_path / "grounded.spice"
    grounded.ground(SMALL, target, 1 * FF)
    target.write_text(target.read_text().replace("C3 OUT__n1 VDDA 3e-15", "C3 OUT__n1 VDDA 2e-15"))
    with pytest.raises(DesignError, match="net"):
        grounded.check(SMALL, target)
