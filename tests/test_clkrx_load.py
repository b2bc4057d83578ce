# ----------------------------------------------------------------------------
# test_clkrx_load.py : replica load and clock spines against the lane
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from indar import clock_bench

ROOT = Path(__file__).resolve().parents[1]
SLICERS = 3


def subckt_lines(path, name):
    text = (ROOT / path).read_text()
    body = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M).group(0)
    return [line.split("$")[0].split() for line in body.splitlines()
            if line and line[0] in "xX" and "sg13_lv_" in line]


def value(words, key):
    for word in words:
        if word.startswith(key + "="):
            return float(word.split("=")[1].rstrip("u"))
    return 1.0


def gate_width(lines, net, model):
    """Gate width on net of the given device kind, fingers included and times m."""
    return sum(value(words, "w") * value(words, "m") for words in lines
               if words[2] == net and words[5] == model and value(words, "l") == pytest.approx(0.13))


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("main, replica", [("clk", "clk_r"), ("clkb", "clkb_r")])
def test_replica_load_has_the_gate_area_of_the_lane_pins(main, replica, model):
    slicer = subckt_lines("circuits/slicer.sp", "slicer")
    divider = subckt_lines("circuits/clkdiv.sp", "clkdiv")
    clkrx = subckt_lines("circuits/clkrx.sp", "clkrx")
    lane = SLICERS * gate_width(slicer, "clk", model) + gate_width(divider, main, model)
    dummy = [words for words in clkrx if words[1] == words[3] and words[3] in ("vss", "vdd")]
    assert lane > 0
    assert gate_width(dummy, replica, model) == pytest.approx(lane)


def spine_elements(lines, main):
    return [words for words in lines if words and sorted(words[1:3]) == sorted([main, main + "_s"])]


@pytest.mark.parametrize("main", ["clk", "clkb"])
def test_main_spines_carry_no_resistance_like_the_extracted_replica(tmp_path, main):
    workspace = clock_bench.spice.Workspace("tt", tmp_path)
    deck = clock_bench.clock_deck(workspace, "settle", 140e-9, enable=clock_bench.ENABLE)
    lane = (ROOT / "circuits/lane.sp").read_text()
    for text in (deck, lane):
        elements = spine_elements([line.split() for line in text.splitlines()], main)
        assert len(elements) == 1
        assert elements[0][0][0].lower() == "v" and float(elements[0][3]) == 0
