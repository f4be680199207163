# ----------------------------------------------------------------------------
# test_decoupling.py: bias line kick model and capacitor sizing
# ----------------------------------------------------------------------------

import copy

import pytest

from woolly_cells import DesignError, decoupling

CASES = __import__("pathlib").Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def pairs():
    return decoupling.wiring()


def lines(design, built, pairs, added=0.0, decaps=None, corner="ss"):
    return decoupling.Lines(design, built[("nfet_01v8", corner)], corner, pairs, decaps or {}, added)


# ---- extracted coupling ----------------------------------------------------

def test_wiring_reads_the_pairs_of_the_cell():
    pairs = decoupling.wiring(CASES / "extracted_core_coupling.spice")
    # approx() alone would pass any femtofarad value through its absolute floor of 1e-12
    assert pairs[("OUTP", "VB_SRC")] == pytest.approx(3e-16, rel=1e-6, abs=0)
    assert pairs[("VB_CAS", "VB_SRC")] == pytest.approx(1.5e-15, rel=1e-6, abs=0)
    assert decoupling.line_wiring(pairs, "VB_SRC") == pytest.approx(3e-16 + 2e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("case", ["extracted_core_garbled.spice", "extracted_core_no_subckt.spice",
                                  "extracted_core_no_cascode_line.spice"])
def test_a_garbled_extraction_fails(case):
    with pytest.raises(DesignError):
        decoupling.wiring(CASES / case)


def test_a_missing_extraction_fails(tmp_path):
    with pytest.raises(DesignError, match="no extracted netlist"):
        decoupling.wiring(tmp_path / "none.spice")


# ---- model -----------------------------------------------------------------

def test_outp_coupling_pulls_vb_src_down_and_lowers_the_current(design, built, pairs):
    # OUTP falls at a rising step, so a capacitor from it to VB_SRC must pull
    # the line down and the error must come out negative.
    model = lines(design, built, pairs, added=0.6e-15)
    assert model.kick["VB_SRC"] < 0 < model.kick["VB_CAS"]
    assert model.deviation(decoupling.SETTLE)["VB_SRC"] < 0
    assert model.error() < 0


def test_error_scales_with_the_kick(design, built, pairs):
    small = lines(design, built, pairs, added=0.3e-15).error()
    large = lines(design, built, pairs, added=0.6e-15).error()
    assert large / small == pytest.approx(2.0, rel=0.1)


def test_large_decoupling_lowers_the_error(design, built, pairs):
    # A little capacitance can raise the error, since VB_CAS then rises less and
    # cancels less of the VB_SRC kick; well past the lines' own load it falls.
    moderate = abs(lines(design, built, pairs, added=0.6e-15, decaps={"VB_SRC": 10e-12, "VB_CAS": 10e-12}).error())
    large = abs(lines(design, built, pairs, added=0.6e-15, decaps={"VB_SRC": 50e-12, "VB_CAS": 50e-12}).error())
    assert large < moderate / 2


def test_vb_src_error_by_hand(design, built, pairs):
    # One mV held on VB_SRC alone moves every cell by gm/ID x 1 mV, and at the top
    # code that is units x gm/ID x 1 mV / 2 in LSB of V(OUTN) - V(OUTP).
    model = lines(design, built, pairs)
    model.kick = {"VB_CAS": 0.0, "VB_SRC": 1e-3 * (model.total["VB_SRC"] + model.mutual), "middle": 0.0}
    point = design["corners"]["ss"]
    source = design["devices"]["source"]
    gm_id = built[("nfet_01v8", "ss")].gm_id(source["l"], point["vb_src"], point["middle"])
    hand = design["units"] * gm_id * 1e-3 / 2
    # The middle nodes follow within a few tens of ps, while the lines hold for tens of ns.
    assert model.error(0.5e-9) == pytest.approx(hand, rel=0.1)


# ---- sizing ----------------------------------------------------------------

def test_drawn_capacitors_hold_the_gate_load_floor(design, built, pairs):
    chosen = decoupling.size(design, built, pairs)
    model = lines(design, built, pairs)
    for line in decoupling.LINES:
        assert chosen[line]["farads"] >= model.gate[line]
        assert chosen[line]["fingers"] >= 1
    assert abs(chosen["predicted"]["ss"]["error_lsb"]) <= decoupling.ERROR_LIMIT


def test_a_kick_just_past_the_limit_grows_the_capacitors(design, built, pairs):
    # Coupling big enough that the floor alone misses makes the tool add capacitance.
    heavy = copy.deepcopy(pairs)
    heavy[("OUTP", "VB_SRC")] = heavy.get(("OUTP", "VB_SRC"), 0.0) + 0.15e-15
    floor = decoupling.size(design, built, pairs)
    grown = decoupling.size(design, built, heavy)
    assert grown["scale"] > floor["scale"]
    assert abs(grown["predicted"]["ss"]["error_lsb"]) <= decoupling.ERROR_LIMIT


def test_a_kick_that_no_capacitor_in_the_area_holds_fails(design, built, pairs):
    heavy = copy.deepcopy(pairs)
    heavy[("OUTP", "VB_SRC")] = 5e-15
    with pytest.raises(DesignError, match="um2 of gate"):
        decoupling.size(design, built, heavy)


def test_capacitor_rounds_up_and_stays_about_square(built):
    table = built[("nfet_01v8", "ss")]
    per_um = table.lookup("cgg", decoupling.CAP_LENGTH, 0.8, 0.0, 0.0)
    wanted = 100.004 * per_um
    chosen = decoupling.capacitor(table, wanted, 0.8)
    assert chosen["farads"] >= wanted
    assert chosen["farads"] <= wanted * 1.05
    span = chosen["fingers"] * decoupling.CAP_PITCH
    assert 0.5 < span / chosen["w"] < 2.0


def test_capacitance_for_the_unshielded_core_holds_its_kick(design, built, pairs):
    needed = decoupling.holding(design, built[("nfet_01v8", "ss")], pairs, decoupling.UNSHIELDED)
    assert abs(lines(design, built, pairs, decoupling.UNSHIELDED, needed).error()) <= decoupling.ERROR_LIMIT
    short = {line: value / decoupling.GROWTH for line, value in needed.items()}
    assert abs(lines(design, built, pairs, decoupling.UNSHIELDED, short).error()) > decoupling.ERROR_LIMIT
