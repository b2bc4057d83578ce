# ----------------------------------------------------------------------------
# test_lane_ac.py : data path of the lane's small-signal deck
# ----------------------------------------------------------------------------
import re

from indar import lane, spice


def instances(text):
    return {line.split()[0] for line in text.splitlines() if line.strip() and line[:1].lower() in "xrcv"}


def test_data_path_keeps_the_data_side():
    names = instances(lane.data_path())
    for name in ["xtermd", "xbias", "xctle", "rwdp", "rwdn", "xdace0", "xdaco2", "xse0", "xso2", "cwc2", "cwcb2"]:
        assert name in names
    for name in ["xtermc", "cwtp", "xclkpi", "cwip", "xclkrx", "rwc", "rwcb", "xdiv", "xdme0", "xdmo2", "cwde", "cw320", "cwqe00"]:
        assert name not in names


def test_data_path_is_one_subcircuit_with_the_slicer_clocks_as_pins():
    text = lane.data_path()
    assert re.search(r"^\.subckt lane_data clk_s clkb_s pad_p pad_n ", text, re.M)
    assert text.count(".subckt") == 1 and text.count(".ends lane_data") == 1


def test_ac_deck_holds_the_clocks_and_leaves_no_floating_output(tmp_path):
    ws = spice.Workspace("tt", tmp_path)
    deck = lane.ac_deck(ws, [0, 6], "long")
    instance = next(line for line in deck.splitlines() if line.startswith("xl "))
    assert instance.startswith("xl clk_low clk_high pad_p pad_n ") and instance.endswith(" lane_data")
    assert "vclo clk_low 0 0" in deck and "vchi clk_high 0 {vdd}" in deck
    assert not re.search(r"^\.include .*lane\.sp", deck, re.M)
    assert not re.search(r"^c\w+ q[eo]\d_\d ", deck, re.M)
    assert deck.count("ac lin") == 2
