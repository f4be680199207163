# ----------------------------------------------------------------------------
# test_design_review.py: the review table names real tests
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from woolly_cells import DesignError, review

CASES = Path(__file__).parent / "cases"


# ---- the project's table ---------------------------------------------------

def test_every_named_test_exists():
    missing = [name for name, exists in review.tests(review.read()) if not exists]
    assert not missing


def test_every_upheld_finding_has_a_row():
    ids = {row["id"] for row in review.read()}
    assert {f"DR{number}" for number in range(1, 21)} <= ids


# ---- names -----------------------------------------------------------------

def test_a_name_one_letter_off_is_missing():
    named = review.tests(review.read(CASES / "design_review_misspelt.rst"))
    assert named == [("tests/test_tables.py::test_lookup_just_past_an_edge_raises", True),
                     ("tests/test_tables.py::test_lookup_just_past_an_edge_raised", False)]


def test_class_tests_are_found_without_their_parameters(tmp_path):
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_cell.py").write_text("class TestCell:\n    def test_latch(self):\n        pass\n")
    rows = [{"id": "DR6", "covered by and state": "tests/test_cell.py::TestCell::test_latch[ff] and "
                                                  "tests/test_cell.py::test_latch"}]
    assert review.tests(rows, tmp_path) == [("tests/test_cell.py::TestCell::test_latch", True),
                                            ("tests/test_cell.py::test_latch", False)]


def test_a_test_file_that_does_not_parse_raises(tmp_path):
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_cell.py").write_text("def test_latch(:\n")
    with pytest.raises(DesignError):
        review.tests([{"id": "DR6", "covered by and state": "tests/test_cell.py::test_latch"}], tmp_path)


# ---- bad tables ------------------------------------------------------------

@pytest.mark.parametrize("name, complaint", [
    ("design_review_absent.rst",         "is missing"),
    ("design_review_garbled.rst",        "does not parse cleanly"),
    ("design_review_column_missing.rst", "the table's columns are"),
    ("design_review_spanned.rst",        "row 1 has 4 cells"),
    ("design_review_two_tables.rst",     "holds 2 tables"),
    ("design_review_no_id.rst",          "row 1 has no id"),
    ("design_review_no_test.rst",        "names no pytest test"),
])
def test_bad_table_raises(name, complaint):
    with pytest.raises(DesignError, match=complaint):
        review.tests(review.read(CASES / name))
