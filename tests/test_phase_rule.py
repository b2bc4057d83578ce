# ----------------------------------------------------------------------------
# test_phase_rule.py : the phase rule over pad phases and starting codes on each corner's case file
# ----------------------------------------------------------------------------
# The rule of indar.training (which the logic bench holds equal to the RTL) runs on the noise-free
# eye heights of each corner's committed case file, from 64 pad phases UI/64 apart and 16 starting
# codes four apart, on both routes at their reset boost. Every training that fails or ends nearer
# than 20 ps to either edge of the model's 1e-12 window is printed. A miss fails the test unless
# it is listed in KNOWN_MISSES with its reason; a missing or unreadable case file fails it too.
# make phase-rule-sweep runs the same rule over 256 pad phases, 32 starting codes and three slicer
# offsets, outside CI. INDAR_CASE_DIR points the test at another folder of case files.
import os
from pathlib import Path

import pytest

from indar import training

CASE_DIR = Path(os.environ.get("INDAR_CASE_DIR", training.ROOT / "tests" / "cases"))
CORNERS = ("tt", "ss", "ff")
PADS = 64
STARTS = 16

# (corner, route, offset in mV, pad phase in ps to 0.01, starting code): reason. None remain.
KNOWN_MISSES = {}


def miss_key(corner, route, row):
    return corner, route, round(row["offset"] * 1e3), round(row["pad"] * 1e12, 2), row["start"]


@pytest.mark.parametrize("corner", CORNERS)
def test_phase_rule_meets_the_window_from_every_pad_phase(corner):
    path = CASE_DIR / f"link_{corner}.json"
    if not path.is_file():
        pytest.fail(f"the case file {path} is missing")
    swept = training.sweep_case(path, PADS, STARTS)
    unlisted = []
    for route, rows in swept.items():
        assert len(rows) == PADS * STARTS, f"{len(rows)} trainings on the {route} route"
        print("\n".join(training.format_sweep(corner, route, rows)))
        for row in training.sweep_misses(rows):
            if miss_key(corner, route, row) not in KNOWN_MISSES:
                unlisted.append(miss_key(corner, route, row))
    assert not unlisted, f"{len(unlisted)} trainings end below 20 ps to the window and are not listed: {unlisted[:8]}"


def test_an_unreadable_case_file_fails(tmp_path):
    broken = tmp_path / "link_tt.json"
    broken.write_text("{\"routes\": ")
    with pytest.raises(RuntimeError, match="cannot be read"):
        training.sweep_case(broken, 2, 2)
    with pytest.raises(RuntimeError, match="cannot be read"):
        training.sweep_case(tmp_path / "link_none.json", 2, 2)
