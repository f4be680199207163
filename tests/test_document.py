# ----------------------------------------------------------------------------
# test_document.py: sizing datasheet rendered from the records
# ----------------------------------------------------------------------------

import pytest

from woolly_cells import DesignError, decoders, decoupling, document, matrix, record


@pytest.fixture(scope="module")
def combined():
    strips = record.load(decoders.RECORD)
    return dict(record.load(decoupling.RECORD), decoders=strips["decoders"])


def test_datasheet_holds_the_decoder_sections(combined, tmp_path):
    text = document.write(combined, tmp_path / "sizing.md").read_text()
    for title in ("## 12 Decoders and line drivers", "## 13 Clock buffer and hold delay buffers",
                  "## 14 Predicted edges", "## 15 Switching sequence"):
        assert title in text
    chosen = combined["decoders"]["choice"]
    assert f"The delay buffers take L = {chosen['delay_length']} um." in text


def test_datasheet_without_the_decoders_fails(combined, tmp_path):
    bare = {key: value for key, value in combined.items() if key != "decoders"}
    with pytest.raises(DesignError, match="no decoders"):
        document.write(bare, tmp_path / "sizing.md")


def test_datasheet_gives_the_gradient_error_of_both_orders(combined, tmp_path):
    text = document.write(combined, tmp_path / "sizing.md").read_text()
    assert "for g = 1 % in each direction" in text
    lines = matrix.sequence(combined)
    for direction, across in matrix.ACROSS.items():
        sequence = matrix.gradient_inl(combined, direction, 0.01)
        logical = matrix.gradient_inl(combined, direction, 0.01, range(len(lines[across])))
        assert sequence < logical
        assert f"| along the {direction}, {across[:-1]} to {across[:-1]} | {sequence:.4f} | {logical:.4f} |" in text
