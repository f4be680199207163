# ----------------------------------------------------------------------------
# test_bench_decoders_report.py: judgement of the decoder bench report
# ----------------------------------------------------------------------------

import json

import pytest

from woolly_cells import DesignError, decoders
from woolly_cells.benches import decoders as report

FAST, SLOW = decoders.FAST, decoders.SLOW


def row(shortest=400e-12, longest=1e-9, insertion=None, wrong=()):
    found = {"shortest_s": shortest, "longest_s": longest, "wrong": list(wrong)}
    if insertion is not None:
        found["insertion_s"] = insertion
    return found


def result(row_fast=None, column_fast=None, row_slow=None, column_slow=None, closing_fast=-300e-12,
           closing_slow=-500e-12):
    sides = {"row":    {FAST: row_fast or row(), SLOW: row_slow or row()},
             "column": {FAST: column_fast or row(insertion=150e-12), SLOW: column_slow or row(insertion=250e-12)}}
    return {"sets": {"extracted": sides}, "closing": {FAST: closing_fast, SLOW: closing_slow}}


def test_a_good_run_holds():
    assert report.misses(result()) == []
    judged = report.judged(result())["extracted"]
    assert judged["hold_s"] == pytest.approx(250e-12, rel=1e-9, abs=0)
    assert judged["setup_s"] == pytest.approx(5e-9 - 500e-12 - 1e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("short_side", ["row", "column"])
def test_hold_takes_the_shorter_strip_in_either_order(short_side):
    fast = {"row": row(shortest=400e-12), "column": row(shortest=400e-12, insertion=150e-12)}
    fast[short_side]["shortest_s"] = 149e-12
    found = result(row_fast=fast["row"], column_fast=fast["column"])
    assert report.judged(found)["extracted"]["hold_s"] == pytest.approx(-1e-12, rel=1e-6, abs=0)
    assert any("hold margin" in item for item in report.misses(found))


@pytest.mark.parametrize("long_side", ["row", "column"])
def test_setup_takes_the_longer_strip_in_either_order(long_side):
    slow = {"row": row(longest=1e-9), "column": row(longest=1e-9, insertion=250e-12)}
    slow[long_side]["longest_s"] = 5e-9 - 500e-12 + 1e-12
    found = result(row_slow=slow["row"], column_slow=slow["column"])
    assert any("setup margin" in item for item in report.misses(found))


@pytest.mark.parametrize("insertion, fails", [(decoders.INSERTION_MAX - 1e-13, False),
                                              (decoders.INSERTION_MAX + 1e-13, True)])
def test_insertion_just_either_side_of_its_limit(insertion, fails):
    found = result(column_slow=row(insertion=insertion))
    assert any("clock insertion" in item for item in report.misses(found)) == fails


def test_a_wrong_code_is_a_miss():
    found = result(row_slow=row(wrong=[{"slot": 3, "code": 3, "read": []}]))
    assert any("wrong lines at codes [3]" in item for item in report.misses(found))


def test_closing_times_are_read_from_the_extracted_cell(tmp_path):
    path = tmp_path / "unit_cell.json"
    path.write_text(json.dumps({"sets": {"extracted": {"closing": {FAST: {"closing_s": -3e-10},
                                                                   SLOW: {"closing_s": -5e-10}}}}}))
    assert report.closing_times(path) == {FAST: -3e-10, SLOW: -5e-10}


@pytest.mark.parametrize("text", ["{", json.dumps({"sets": {"schematic": {}}}),
                                  json.dumps({"sets": {"extracted": {"closing": {FAST: {}}}}})],
                         ids=["garbled", "no extracted set", "no closing time"])
def test_closing_times_of_a_bad_report_fail(tmp_path, text):
    path = tmp_path / "unit_cell.json"
    path.write_text(text)
    with pytest.raises(DesignError):
        report.closing_times(path)


def test_closing_times_without_a_report_fail(tmp_path):
    with pytest.raises(DesignError):
        report.closing_times(tmp_path / "none.json")
