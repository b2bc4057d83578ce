# ----------------------------------------------------------------------------
# test_crossed.py : crossed corners, verdicts and deck failures
# ----------------------------------------------------------------------------
import pytest

from indar import clkpi_bench, crossed, spice
from indar.crossed import Row
from test_clkpi import PS, made_up_sweep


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


# ----------------------------------------------------------------------------
# Interpolator rows
# ----------------------------------------------------------------------------
CLKPI_ROWS = [row for row in crossed.ROWS if row.bench == "clkpi"]


def clkpi_figures(monkeypatch, **sweep):
    """The crossed clkpi run on a made-up sweep in place of its transient."""
    codes, wave = made_up_sweep(**sweep)
    runs = []

    def simulate(ws, name, given, **options):
        runs.append((name, given, options))
        return wave

    monkeypatch.setattr(clkpi_bench, "simulate", simulate)
    figures = crossed.BENCHES["clkpi"](None)
    assert [(name, given) for name, given, _ in runs] == [("clkpi_sweep", codes)]
    return figures


def test_clkpi_rows_read_the_sweep(monkeypatch):
    results = {("clkpi", None): clkpi_figures(monkeypatch)}
    verdicts = {row.figure: crossed.judge(row, results) for row in CLKPI_ROWS}
    assert set(verdicts) == {"step_max_ps", "step_min_ps", "step_wrap_ps", "extra_crossings",
                             "missing_crossings", "duty_error_ps"}
    assert all(verdict == "pass" for _, verdict, _ in verdicts.values())
    assert verdicts["step_max_ps"][0] == pytest.approx(30, abs=0.1)
    assert verdicts["step_min_ps"][0] == pytest.approx(24, abs=0.1)
    assert verdicts["step_wrap_ps"][0] == pytest.approx(30, abs=0.1)
    assert verdicts["duty_error_ps"][0] == pytest.approx(-6, abs=0.5)
    assert verdicts["extra_crossings"][0] == 0 and verdicts["missing_crossings"][0] == 0


@pytest.mark.parametrize("sweep, figure", [
    ({"wrap": 60 * PS},  "step_max_ps"),
    ({"wrap": -10 * PS}, "step_min_ps"),
    ({"duty": -25 * PS}, "duty_error_ps"),
])
def test_clkpi_rows_miss_beyond_their_limits(monkeypatch, sweep, figure):
    results = {("clkpi", None): clkpi_figures(monkeypatch, **sweep)}
    missed = [row.figure for row in CLKPI_ROWS if crossed.judge(row, results)[1] == "miss"]
    assert missed == [figure]


def test_clkpi_glitch_misses_the_crossing_row(monkeypatch):
    codes, wave = made_up_sweep()
    glitch = wave["starts"][20] + 200 * PS
    results = {("clkpi", None): clkpi_figures(monkeypatch, glitch=glitch)}
    row = next(row for row in CLKPI_ROWS if row.figure == "extra_crossings")
    assert crossed.judge(row, results) == (2, "miss", "")


def test_clkpi_failure_fails_every_row(monkeypatch, tmp_path):
    def broken(ws, name, codes, **options):
        raise spice.SpiceError(f"{name}: ngspice failed (Timestep too small)")

    monkeypatch.setattr(clkpi_bench, "simulate", broken)
    corner = crossed.CROSSINGS[2]
    results = crossed.run([corner], ["clkpi"], tmp_path)
    text, problems = crossed.table([corner], results, CLKPI_ROWS)
    assert len(problems) == len(CLKPI_ROWS)
    assert all("Timestep too small" in line for line in problems)
    assert text.count("failed (fail)") == len(CLKPI_ROWS)
