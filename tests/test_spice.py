# ----------------------------------------------------------------------------
# test_spice.py: ngspice runner, corners and model sections
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from woolly_cells import DesignError
from woolly_cells import spice

CASES = Path(__file__).parent / "cases"

DIVIDER = """\
* resistor divider
v1 top 0 1.8
r1 top mid 1k
r2 mid 0   2k
.op
.control
run
let mid = v(mid)
print mid
echo "ratio = 0.6667"
.endc
.end
"""


def divider(*extra):
    """The divider deck with lines added before its .op."""
    return DIVIDER.replace(".op\n", "".join(line + "\n" for line in extra) + ".op\n")


def control(*lines):
    """A divider deck whose control section holds the given lines."""
    return "* divider\nv1 top 0 1.8\nr1 top mid 1k\nr2 mid 0 2k\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n"


# ---- runner ----------------------------------------------------------------

def test_divider_runs_and_returns_its_figures(tmp_path):
    folder = tmp_path / "divider"
    result = spice.run(DIVIDER, folder, expect=["mid", "ratio"])

    assert result.figures["mid"]   == pytest.approx(1.2, rel=1e-9)
    assert result.figures["ratio"] == pytest.approx(0.6667)
    assert result.folder == folder
    assert (folder / "deck.sp").read_text() == DIVIDER
    assert "set num_threads=1" in (folder / ".spiceinit").read_text().splitlines()
    assert (folder / "ngspice.log").read_text() == result.log

    # ngspice names the hsa mode only when it has read this .spiceinit
    assert "hs a" in result.log


def test_run_takes_its_own_start_up_file(tmp_path):
    init = spice.SPICEINIT.replace("set ngbehavior=hsa", "set ngbehavior=spe")
    result = spice.run(DIVIDER, tmp_path / "divider", expect=["mid"], init=init)
    assert (tmp_path / "divider" / ".spiceinit").read_text() == init
    assert "hs a" not in result.log and "spe" in result.log


def test_ordered_run_keeps_notes_in_place(tmp_path):
    # noopiter sends the operating point straight to gmin stepping, whose note goes to stderr
    deck = control("echo before the point", "option noopiter", "op", "echo after the point")
    log = spice.run(deck, tmp_path / "ordered", ordered=True).log
    before, note, after = (log.index(text) for text in ("before the point", "gmin stepping", "after the point"))
    assert before < note < after


def test_run_starts_from_an_empty_folder(tmp_path):
    folder = tmp_path / "divider"
    folder.mkdir()
    (folder / "stale.txt").write_text("left by an earlier run\n")
    spice.run(DIVIDER, folder, expect=["mid"])
    assert not (folder / "stale.txt").exists()


def test_ngspice_missing_from_path_raises(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(spice.SimulationError, match="not on PATH"):
        spice.run(DIVIDER, tmp_path / "run", expect=["mid"])


@pytest.mark.parametrize("line", [
    "x1 mid 0 no_such_cell",
    "m1 mid mid 0 0 no_such_model w=1u l=1u",
    "r3 mid 0 {1k",
], ids=["subcircuit", "model", "syntax"])
def test_deck_error_raises(tmp_path, line):
    with pytest.raises(spice.SimulationError):
        spice.run(divider(line), tmp_path / "run", expect=["mid"])


def test_control_syntax_error_raises(tmp_path):
    deck = control("op", "let twice = v(mid) +* 2", 'echo "done = 1"')
    with pytest.raises(spice.SimulationError, match="invalid"):
        spice.run(deck, tmp_path / "run", expect=["done"])


def test_failed_measure_raises(tmp_path):
    deck = control("dc v1 0 1.8 0.1", "meas dc never when v(mid)=5", 'echo "done = 1"')
    with pytest.raises(spice.SimulationError, match="failed"):
        spice.run(deck, tmp_path / "run", expect=["done"])


def test_expected_figure_not_printed_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="printed no settle"):
        spice.run(DIVIDER, tmp_path / "run", expect=["mid", "settle"])


# ---- data files ------------------------------------------------------------

def test_good_data_file_parses():
    data = spice.read_data(CASES / "wrdata_good.txt")
    assert list(data) == ["v-sweep", "current", "transconductance"]
    assert np.array_equal(data["v-sweep"], [0.0, 0.5, 1.0])
    assert np.array_equal(data["current"], [1e-9, 2.5e-6, 4e-5])
    assert data["transconductance"][2] == 1.5e-4


@pytest.mark.parametrize("name, message", [
    ("wrdata_garbled.txt",     "line 3: 5 columns"),
    ("wrdata_short_row.txt",   "line 3: 2 columns"),
    ("wrdata_word.txt",        "line 3 can't be read"),
    ("wrdata_nan.txt",         "not a finite number"),
    ("wrdata_empty.txt",       "no data rows"),
    ("wrdata_header_only.txt", "no data rows"),
])
def test_bad_data_file_raises(name, message):
    with pytest.raises(spice.SimulationError, match=message):
        spice.read_data(CASES / name)


def test_missing_data_file_raises(tmp_path):
    with pytest.raises(spice.SimulationError, match="wrote no"):
        spice.read_data(tmp_path / "sweep_0.txt")


# ---- corners ---------------------------------------------------------------

def test_corners_of_the_limits_file():
    found = {each.name: each for each in spice.corners()}
    assert list(found) == ["tt", "ss", "ff"]

    #  name      process  vdd   temp  res     cap
    expected = [
        ("tt",   "tt",    1.80,   27, "typ",  "typ"),
        ("ss",   "ss",    1.62,  125, "high", "high"),
        ("ff",   "ff",    1.98,  -40, "low",  "low"),
    ]
    for name, process, vdd, temp, res, cap in expected:
        each = found[name]
        assert (each.process, each.res, each.cap, each.kit) == (process, res, cap, "sky130")
        assert each.vdd  == pytest.approx(vdd)
        assert each.temp == pytest.approx(temp)


def test_corner_by_name():
    assert spice.corner("ss").vdd == pytest.approx(1.62)
    with pytest.raises(DesignError, match="no corner named sf"):
        spice.corner("sf")


def test_missing_limits_file_raises(tmp_path):
    with pytest.raises(DesignError, match="no limits file"):
        spice.corners(tmp_path / "dac6.limits.toml")


def test_garbled_limits_file_raises(tmp_path):
    path = tmp_path / "dac6.limits.toml"
    path.write_text(spice.LIMITS.read_text().replace('name    = "ss"', 'name    = "ss'))
    with pytest.raises(DesignError, match="can't be read"):
        spice.corners(path)


def test_corner_without_vdd_raises(tmp_path):
    path = tmp_path / "dac6.limits.toml"
    path.write_text(spice.LIMITS.read_text().replace("vdd     = 1.98\n", ""))
    with pytest.raises(DesignError, match="corner ff .* lacks 'vdd'"):
        spice.corners(path)


# ---- kit and models --------------------------------------------------------

def test_unknown_kit_library_raises():
    with pytest.raises(DesignError, match="nokit"):
        spice.library("nokit")


def test_unknown_kit_header_raises():
    with pytest.raises(DesignError, match="nokit"):
        spice.header(spice.Corner("tt", "tt", 1.8, 27, kit="nokit"))


def test_pdk_root_unset_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DesignError, match="PDK_ROOT"):
        spice.library()


def test_pdk_root_without_the_kit_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(DesignError, match="no model library"):
        spice.library()


def included(lines):
    return {Path(line.split()[1]).name for line in lines if line.startswith(".include")}


def test_typical_corner_keeps_nominal_passives():
    names = included(spice.model_lines(spice.corner("tt")))
    assert {"parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
            "res_typical__cap_typical.spice", "res_typical__cap_typical__lin.spice"} <= names


@pytest.mark.parametrize("name, level, other", [("ss", "high", "low"), ("ff", "low", "high")])
def test_corner_loads_its_passive_parameters(name, level, other):
    names = included(spice.model_lines(spice.corner(name)))
    assert {f"parameters_fet_{name}.spice", f"parameters_res_{level}.spice", f"parameters_cap_{level}.spice",
            f"res_{level}__cap_{level}.spice", f"res_{level}__cap_{level}__lin.spice"} <= names
    for stem in ("parameters_res_nom", "parameters_cap_nom", "res_typical__cap_typical",
                 f"parameters_res_{other}", f"parameters_cap_{other}"):
        assert not any(each.startswith(stem) for each in names)


def test_included_files_exist():
    for name in ("tt", "ss", "ff"):
        for line in spice.model_lines(spice.corner(name)):
            if line.startswith(".include"):
                assert Path(line.split()[1]).is_file(), line


def test_unknown_passive_level_raises():
    with pytest.raises(DesignError, match="typ, low or high"):
        spice.model_lines(spice.Corner("tt", "tt", 1.8, 27, res="huge"))


def test_mismatch_header_loads_the_mm_section():
    nominal  = spice.header(spice.corner("tt")).splitlines()
    mismatch = spice.header(spice.corner("tt"), seed=7).splitlines()
    assert ".param MC_MM_SWITCH=0" in nominal
    assert ".param MC_MM_SWITCH=1" in mismatch
    assert ".option seed=7" in mismatch
    assert ".temp 27.0" in mismatch and ".param vdd=1.8" in mismatch


def test_mismatch_header_keeps_the_passive_corner():
    lines = spice.header(spice.corner("ss"), seed=7).splitlines()
    assert ".param MC_MM_SWITCH=1" in lines
    assert {"parameters_res_high.spice", "parameters_cap_high.spice"} <= included(lines)
    assert "parameters_res_nom.spice" not in included(lines)


def test_mismatch_seed_below_one_raises():
    # ngspice skips such a seed with a warning and draws a new sample every run
    for seed in (0, -1):
        with pytest.raises(DesignError, match="seed"):
            spice.header(spice.corner("tt"), seed=seed)


# ---- resistor corners ------------------------------------------------------

# sky130_fd_pr__res_high_po w=5.73 l=2 from the combined library:
#   head  345.8312 ohm/sq x sw_poly_head_res x 1 / (weff + 0.1558), no temperature term
#   body  rs x (l + 0.247) / weff x (1 + tc1 dT + tc2 dT^2), tc1 0.514e-3, tc2 1.22e-6, dT = T - 30 C
#   weff  w - 0.001 + 2e6 sw_polycd + 2 sw_polycd
# The ss device corner sets sw_polycd to 5.5 nm, which widens the resistor too.
#
#               rs   head res  polycd  weff    head    body    total
#   tt   27 C   325  1.000     0       5.729   58.77  127.27  186.04 ohm
#   ss  125 C   370  1.125     5.5 nm  5.740   65.99  153.51  219.50 ohm
#   ss   27 C   370  1.125     5.5 nm  5.740   65.99  144.62  210.61 ohm
#
# ss over tt is 1.180, of which 1.042 is the temperature term.
SS_RATIO       = 219.50 / 186.04
SS_RATIO_AT_27 = 210.61 / 186.04


def resistance(corner, folder):
    deck = ("* res_high_po at one corner\n" + spice.header(corner) +
            "xr top 0 0 sky130_fd_pr__res_high_po w=5.73 l=2\n"
            "i1 0 top 1m\n"
            ".control\nop\nlet ohms = v(top) / 1m\nprint ohms\n.endc\n.end\n")
    return spice.run(deck, folder, expect=["ohms"]).figures["ohms"]


def test_resistor_corner_and_temperature(tmp_path):
    typical = resistance(spice.corner("tt"), tmp_path / "tt")
    slow    = resistance(spice.corner("ss"), tmp_path / "ss")
    assert slow / typical == pytest.approx(SS_RATIO, rel=0.05)
    assert slow / typical > SS_RATIO_AT_27
