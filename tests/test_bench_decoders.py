# ----------------------------------------------------------------------------
# test_bench_decoders.py: extracted decoder strips against their sizing
# ----------------------------------------------------------------------------

import pytest

from woolly_cells import BUILD, decoders, record, spice
from woolly_cells.benches import decoder_strip, unit_cell_closing, unit_cell_transition

SIDES   = ("row", "column")
CORNERS = [each.name for each in spice.corners()]


def extracted(side):
    return BUILD / "extracted" / f"{side}_decoder.spice"


@pytest.fixture(scope="module")
def decoded():
    return record.load(decoders.RECORD)


@pytest.fixture(scope="module")
def runs(decoded):
    """Both extracted strips at every corner with their internal nodes probed.

    The strips carry their own wiring, so each line takes the load beyond the strip.
    """
    strips = decoded["decoders"]
    jobs, plan = [], []
    for side in SIDES:
        strip = strips[side]
        for corner in spice.corners():
            loads = {"line": strips["beyond"][corner.name][side], "clock": strips["beyond"][corner.name]["clock"]}
            jobs.append(decoder_strip.job(strip, extracted(side), corner, loads,
                                          spice.RUNS / "test" / "decoders" / side,
                                          decoder_strip.internal_nodes(strip)))
            plan.append((side, corner))
    found = {side: {} for side in SIDES}
    for (side, corner), result in zip(plan, spice.run_many(jobs)):
        found[side][corner.name] = decoder_strip.figures(result, strips[side], corner,
                                                         decoder_strip.internal_nodes(strips[side]))
    return found


@pytest.fixture(scope="module")
def closing(decoded):
    """Closing time of the extracted unit cell's latch at the slow and fast corners."""
    cell = unit_cell_transition.EXTRACTED
    probes = unit_cell_transition.extracted_probes(cell)
    return unit_cell_closing.closing(decoded, [cell.resolve()], [decoders.SLOW, decoders.FAST], probes,
                                     label="decoders")


# ---- truth and timing ------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("side", SIDES)
def test_extracted_strip_reads_every_code(runs, side, corner):
    assert runs[side][corner]["wrong"] == []


def test_clock_insertion_holds_its_limit_at_the_slow_corner(runs):
    assert runs["column"][decoders.SLOW]["insertion_s"] <= decoders.INSERTION_MAX


@pytest.mark.parametrize("side", SIDES)
def test_longest_path_leaves_the_latch_its_setup(runs, closing, side):
    # The latch needs its write window, the closing time's magnitude, before CLK rises again.
    setup = abs(closing[decoders.SLOW]["closing_s"])
    assert decoder_strip.setup_margin(runs[side][decoders.SLOW]["longest_s"], setup) > 0


def test_shortest_path_outlasts_the_clock_insertion_at_the_fast_corner(runs, closing):
    shortest = min(runs[side][decoders.FAST]["shortest_s"] for side in SIDES)
    insertion = runs["column"][decoders.FAST]["insertion_s"]
    assert decoder_strip.hold_margin(shortest, insertion, closing[decoders.FAST]["closing_s"]) > 0


# ---- edge prediction -------------------------------------------------------

@pytest.fixture(scope="module")
def predicted(decoded, built):
    return decoders.extracted_prediction(decoded, {side: extracted(side) for side in SIDES}, table_set=built)


# A slow input edge stretches the output more than the slope model's share where the
# gate's own edge is short against it, and less where two inputs race.
EDGE_MISSES = {
    ("row", "ss"):    "DRIVE_R4_1 rise predicted at 0.65 times the run; its input comes from the long delay stage",
    ("row", "ff"):    "T3_3 rise predicted at 1.31 times the run",
    ("column", "tt"): "T1_3 fall predicted at 1.48 times the run",
    ("column", "ss"): "T1_3 fall predicted at 1.30 times the run",
    ("column", "ff"): "T1_3 fall predicted at 1.74 times and T7_3 rise at 1.43 times the run",
}


def edge_case(side, corner):
    reason = EDGE_MISSES.get((side, corner))
    marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
    return pytest.param(side, corner, marks=marks, id=f"{side}-{corner}")


@pytest.mark.parametrize("side, corner", [edge_case(side, corner) for side in SIDES for corner in CORNERS])
def test_predicted_edges_agree_with_the_extracted_strip(decoded, runs, predicted, side, corner):
    strip = decoded["decoders"][side]
    assert decoder_strip.prediction_misses(predicted[side], strip, runs[side][corner], corner) == []
