# ----------------------------------------------------------------------------
# test_record.py: the built design record holds its targets
# ----------------------------------------------------------------------------

from woolly_cells import decoders, decoupling, netlist, record, sizing, spice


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
