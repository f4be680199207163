# ----------------------------------------------------------------------------
# test_dc_copy_top.py: the top's DC copy against its RC extraction
# ----------------------------------------------------------------------------

import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from woolly_cells import BUILD, dc_copy, record as design_record, spice
from woolly_cells.benches import linearity
from woolly_cells.benches.shared import require_netlists

EXTRACTED = BUILD / "extracted" / "dac6.spice"
FOLDER    = spice.RUNS / "dc_copy_top"
CODES     = [0, 21, 42, 63]
LIMIT     = 1e-6     # V, the copy against the extraction
CORNERS   = ("tt", "ff")


def header(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(spice.header(corner))
    return path


def without_capacitors(folder):
    """The RC extraction with its capacitor lines left out and every other line as it is.

    A capacitor stamps nothing in DC. With the capacitors in, gmin stepping of
    one extraction's first point at ff had not finished after 40 minutes.
    """
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "dac6.spice"
    lines = EXTRACTED.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith(("C", "c"))) + "\n")
    return path


def reference(corner):
    """The extraction under signoff's start-up file, where each point of a sweep starts cold."""
    folder = FOLDER / f"reference_{corner.name}"
    record = design_record.load()
    names = linearity.ports(dc_copy.read(EXTRACTED), linearity.bits(record))
    netlist = without_capacitors(FOLDER / f"netlist_{corner.name}")
    deck = linearity.deck(header(corner, FOLDER / f"header_{corner.name}"), netlist, names,
                          linearity.bits(record), "klu noopiter", CODES[1] - CODES[0])
    waves = spice.run(deck, folder).data(linearity.DATA)
    if not np.allclose(waves["v-sweep"], CODES):
        raise AssertionError(f"the reference swept {waves['v-sweep']}, not the codes {CODES}")
    return np.asarray(waves["vout"])


def copy(corner):
    """The linearity bench's own warm sweep of its DC copy, started as signoff starts it."""
    folder = FOLDER / f"copy_{corner.name}"
    given = {"netlist": str(EXTRACTED), "header": str(header(corner, folder)), "dir": str(folder),
             "corner": corner.name, "vdd": str(corner.vdd), "seed": ""}
    found, _ = linearity.measure(given, design_record.load())
    waves = spice.read_data(folder / linearity.FOLDER / linearity.DATA)
    return np.asarray(waves["vout"])[CODES], found


@pytest.fixture(scope="module")
def runs():
    require_netlists(EXTRACTED)
    corners = [spice.corner(name) for name in CORNERS]
    # Start the copy's ff sweep first: with its fallbacks it is the longest run.
    jobs = [(copy, corners[1]), (reference, corners[1]), (reference, corners[0]), (copy, corners[0])]
    workers = int(os.environ.get("WOOLLY_JOBS", len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        done = list(pool.map(lambda job: job[0](job[1]), jobs))
    return {"ff": {"copy": done[0], "reference": done[1]}, "tt": {"reference": done[2], "copy": done[3]}}


@pytest.mark.parametrize("corner", CORNERS)
def test_copy_reads_the_extraction_within_a_microvolt(runs, corner):
    whole = runs[corner]["reference"]
    ours, found = runs[corner]["copy"]
    difference = np.abs(ours - whole)
    print(f"{corner}: copy less the extraction without capacitors at codes {CODES}: "
          + ", ".join(f"{value * 1e9:+.2f} nV" for value in ours - whole)
          + f"; {found['fallback_codes']:.0f} codes fell back, {found['sweep_s']:.1f} s for the sweep")
    assert difference.max() <= LIMIT
