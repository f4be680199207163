# ----------------------------------------------------------------------------
# test_record.py: the built design record and merged records
# ----------------------------------------------------------------------------

import copy
import json
import re
from pathlib import Path

import pytest

from test_layout_decoders import sized
from woolly_cells import DesignError, decoders, decoupling, netlist, record, sizing, spice

CASES = Path(__file__).parent / "cases"


def test_record_has_every_corner(design):
    assert list(design["corners"]) == [each.name for each in spice.corners()]


def test_sampled_sigma_holds_the_target(design):
    assert design["unit_source"]["sampled_sigma"] <= design["targets"]["sigma_max"]


def test_every_margin_is_positive(design):
    for name, point in design["corners"].items():
        for node, margin in point["margins"].items():
            assert margin > 0, f"{node} at {name}"


def test_rl_inl_holds_at_the_worst_corner(design):
    values = {name: point["inl_se"] for name, point in design["corners"].items()}
    corner, inl = sizing.worst(values)
    assert inl <= design["targets"]["rl_inl_max"]
    assert design["worst"]["inl_se"]["corner"] == corner


def test_load_rises_at_the_slow_hot_corner(design):
    # Resistor high and 125 C both raise res_high_po; the kit puts ss near 480 ohm.
    ohms = design["load"]["ohms"]
    assert ohms["ff"] < ohms["tt"] < ohms["ss"]
    assert 460 < ohms["ss"] < 500


def test_schematic_carries_the_record_sizes(tmp_path):
    design = dict(record.load(decoupling.RECORD), decoders=record.load(decoders.RECORD)["decoders"])
    text = {path.stem: path.read_text() for path in netlist.write(design, tmp_path)}
    source = design["devices"]["source"]
    assert f"w={source['w']} l={source['l']}" in text["current_core"].replace("  ", " ")
    assert text["dummy_cell"].count("VSSA VSSA VSSA VSSA") == 4
    capacitor = design["decoupling"]["VB_SRC"]
    assert f"w={round(capacitor['w'] * capacitor['fingers'], 4)} l={capacitor['l']} nf={capacitor['fingers']}" in text["bias_generator"]
    delay = design["decoders"]["row"]["gates"][0]
    assert delay["name"].startswith("DELAY_") and f"l={delay['nfet']['l']} " in text["row_decoder"]


# ---- merged records --------------------------------------------------------

@pytest.fixture(scope="module")
def grown():
    """A sizing run's record without its decoupling, and the two records that grow from it."""
    base = json.loads((CASES / "record_provisional.json").read_text())
    capacitors = base.pop("decoupling")
    strips = sized(base)
    return base, dict(base, decoupling=capacitors), dict(base, process=strips["process"], decoders=strips["decoders"])


def written(folder, name, entries):
    path = folder / f"{name}.json"
    path.write_text(json.dumps(entries))
    return path


@pytest.mark.parametrize("order", [("bias", "strips"), ("strips", "bias")])
def test_merged_joins_records_that_add_different_keys(grown, tmp_path, order):
    base, bias, strips = grown
    paths = {"bias": written(tmp_path, "bias", bias), "strips": written(tmp_path, "strips", strips)}
    joined = record.merged([paths[name] for name in order])
    assert joined == {**base, "decoupling": bias["decoupling"], "process": strips["process"],
                      "decoders": strips["decoders"]}
    record.check_bias(joined)
    record.check_decoders(joined)


def test_merged_gives_one_record_as_it_is(grown, tmp_path):
    _, bias, _ = grown
    assert record.merged([written(tmp_path, "bias", bias)]) == bias


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_merged_refuses_records_that_differ_in_a_shared_key(grown, tmp_path, order):
    _, bias, strips = grown
    strips = copy.deepcopy(strips)
    strips["devices"]["source"]["w"] *= 2
    paths = [written(tmp_path, "bias", bias), written(tmp_path, "strips", strips)]
    first, second = (paths[index] for index in order)
    with pytest.raises(DesignError, match=re.escape(f"design records {first} and {second} differ in devices")):
        record.merged([first, second])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_merged_refuses_records_that_add_one_key_unalike(grown, tmp_path, order):
    _, bias, _ = grown
    other = copy.deepcopy(bias)
    other["decoupling"]["VB_SRC"]["fingers"] += 1
    paths = [written(tmp_path, "bias", bias), written(tmp_path, "other", other)]
    first, second = (paths[index] for index in order)
    with pytest.raises(DesignError, match="differ in decoupling"):
        record.merged([first, second])


def test_merged_refuses_a_third_record_that_differs_from_the_second(grown, tmp_path):
    base, bias, _ = grown
    other = copy.deepcopy(bias)
    other["decoupling"]["VB_CAS"]["l"] += 1
    paths = [written(tmp_path, "base", base), written(tmp_path, "bias", bias), written(tmp_path, "other", other)]
    with pytest.raises(DesignError, match="differ in decoupling"):
        record.merged(paths)


def test_merged_refuses_an_empty_list():
    with pytest.raises(DesignError, match="no design record was named"):
        record.merged([])


@pytest.mark.parametrize("missing_first", [True, False])
def test_merged_refuses_a_missing_file(grown, tmp_path, missing_first):
    _, bias, _ = grown
    paths = [tmp_path / "missing.json", written(tmp_path, "bias", bias)]
    with pytest.raises(DesignError, match="no design record at .*missing.json"):
        record.merged(paths if missing_first else paths[::-1])


def test_merged_refuses_a_file_that_is_not_json(grown, tmp_path):
    _, bias, _ = grown
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"design": "dac6",')
    with pytest.raises(DesignError, match="garbled.json is not JSON"):
        record.merged([written(tmp_path, "bias", bias), garbled])


def test_merged_refuses_a_record_without_the_matrix(grown, tmp_path):
    _, bias, strips = grown
    strips = {key: value for key, value in strips.items() if key != "matrix"}
    with pytest.raises(DesignError, match="lacks matrix"):
        record.merged([written(tmp_path, "bias", bias), written(tmp_path, "strips", strips)])
