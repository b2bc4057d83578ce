# ----------------------------------------------------------------------------
# test_crossed.py : crossed corners, verdicts and deck failures
# ----------------------------------------------------------------------------
import pytest

from indar import crossed, spice
from indar.crossed import Row


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
def sections(corner):
    header = spice.header_text(corner)
    return {part: section for part, section in
            (line.split("corner")[1].split(".lib ") for line in header.splitlines() if line.startswith(".lib"))}


@pytest.mark.parametrize("name, mos, res, cap, vdd, temp", [
    ("ss_cold", "mos_ss", "res_typ", "cap_typ", 1.14, -25),
    ("ff_hot",  "mos_ff", "res_typ", "cap_typ", 1.14, 125),
    ("ss_bcs",  "mos_ss", "res_bcs", "cap_bcs", 1.14, 125),
    ("ff_wcs",  "mos_ff", "res_wcs", "cap_wcs", 1.26, -25),
])
def test_crossing_sections(name, mos, res, cap, vdd, temp):
    corner = {corner.name: corner for corner in crossed.CROSSINGS}[name]
    found = sections(corner)
    assert (found["MOSlv"], found["MOShv"], found["RES"], found["CAP"]) == (mos, mos, res, cap)
    header = spice.header_text(corner)
    assert f".temp {temp}" in header
    assert f".param vdd={vdd}" in header


def test_crossings_differ_from_locked_corners():
    locked = {(corner.process, corner.vdd, corner.temp, corner.res, corner.cap) for corner in spice.corners().values()}
    for corner in crossed.CROSSINGS:
        assert (corner.process, corner.vdd, corner.temp, corner.res, corner.cap) not in locked
    assert len({corner.name for corner in crossed.CROSSINGS}) == 4


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------
RANGE = Row("lsb", "dac", "lsb_mv", low=1.97, high=3.0)
MAX  = Row("delay", "slicer", "delay_ps", high=400)
MIN  = Row("rlm", "ctle", "rlm", low=0.90)


def test_pass_and_miss():
    assert crossed.judge(RANGE, {("dac", None): {"lsb_mv": 2.5}})[1] == "pass"
    assert crossed.judge(RANGE, {("dac", None): {"lsb_mv": 3.2}})[1] == "miss"
    assert crossed.judge(RANGE, {("dac", None): {"lsb_mv": 1.5}})[1] == "miss"
    assert crossed.judge(MAX, {("slicer", None): {"delay_ps": 494}}) == (494, "miss", "")
    assert crossed.judge(MIN, {("ctle", None): {"rlm": 0.895}}) == (0.895, "miss", "")


def test_missing_figure_fails():
    value, verdict, reason = crossed.judge(MAX, {("slicer", None): {"other_ps": 100}})
    assert (value, verdict) == (None, "fail")
    assert "delay_ps" in reason
    assert crossed.judge(MAX, {})[1] == "fail"
    assert crossed.judge(MAX, {("slicer", None): "SpiceError: ngspice failed"})[1] == "fail"
    assert crossed.judge(MAX, {("slicer", None): {"delay_ps": float("nan")}})[1] == "fail"


@pytest.mark.parametrize("first, second", [(3.0, 14.0), (14.0, 3.0)])
def test_worst_seed_in_both_orders(first, second):
    row = Row("trimmed", "offset", "trimmed_mv", high=12)
    results = {("offset", 1): {"trimmed_mv": first}, ("offset", 2): {"trimmed_mv": second}}
    assert crossed.judge(row, results) == (14.0, "miss", "")
    low = Row("rlm", "ctle", "rlm", low=0.9)
    results = {("ctle", 1): {"rlm": first / 10}, ("ctle", 2): {"rlm": second / 10}}
    assert crossed.judge(low, results)[0] == pytest.approx(0.3)


def test_failed_seed_fails_the_row():
    row = Row("trimmed", "offset", "trimmed_mv", high=12)
    results = {("offset", 1): {"trimmed_mv": 2.0}, ("offset", 2): "CrossedError: offset: failed"}
    assert crossed.judge(row, results)[1] == "fail"


def test_table_lists_misses_and_failures():
    corners = crossed.CROSSINGS[:2]
    results = {corners[0].name: {("slicer", None): {"delay_ps": 350}},
               corners[1].name: {("slicer", None): {"delay_ps": 450}}}
    text, problems = crossed.table(corners, results, [MAX])
    assert "| 350 |" in text and "450 (miss)" in text
    assert problems == ["ff_hot: delay: miss"]
    _, problems = crossed.table(corners, {corners[0].name: {}, corners[1].name: {}}, [MAX])
    assert len(problems) == 2 and all("fail" in line for line in problems)


# ----------------------------------------------------------------------------
# Deck runner
# ----------------------------------------------------------------------------
class FakeWorkspace:
    def __init__(self, log):
        self.log = log
        self.decks = []

    def preamble(self):
        return ".include header\n.include cells\n"

    def run(self, name, deck):
        self.decks.append(deck)
        return spice.values(self.log), self.log


def test_deck_gets_header_after_title(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title line\n.include header.spice\n.include cells.spice\nv1 a 0 1\n.end\n")
    ws = FakeWorkspace("delay_ps = 300\n")
    assert crossed.run_deck(ws, deck) == {"delay_ps": 300.0}
    lines = ws.decks[0].splitlines()
    assert lines[:3] == ["title line", ".include header", ".include cells"]
    assert ".include header.spice" not in ws.decks[0]


@pytest.mark.parametrize("log", ["Transient solution failed -\nt_div_ps = 1e12\n",
                                 " meas tran tc when v(ck_e)=0.6 rise=3 failed!\nt_div_ps = 1e12\n"])
def test_deck_with_failed_analysis_fails(tmp_path, log):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(crossed.CrossedError):
        crossed.run_deck(FakeWorkspace(log), deck)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(OSError):
        crossed.run_deck(FakeWorkspace(""), tmp_path / "absent.sp")
