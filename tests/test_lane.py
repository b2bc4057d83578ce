# ----------------------------------------------------------------------------
# test_lane.py : lane data rows and the logic's link data
# ----------------------------------------------------------------------------
import json

import numpy
import pytest

from indar import lane, measure, symbols

STREAM = symbols.bits_to_levels(symbols.prbs7(2 * 127 * 4))


def net_decisions(levels, swap_halves=False):
    """Per-net decisions of a demultiplexer that launches four symbols a cycle in time order."""
    cycles = levels.size // 4
    thermometer = numpy.stack(symbols.thermometer(levels[:4 * cycles]), axis=1)
    decisions = {}
    for phase, index in lane.SLICERS:
        for half in range(2):
            slot = 2 * half + (phase == "o")
            net = 1 - half if swap_halves else half
            decisions[(phase, index, net)] = thermometer[slot::4, index]
    return decisions


# ----------------------------------------------------------------------------
# Data rows
# ----------------------------------------------------------------------------
def test_rows_follow_the_logic_bit_order():
    rows = lane.data_rows(net_decisions(STREAM))
    assert rows.shape == (STREAM.size // 4, 12)
    for cycle in (0, 5, 77):
        for slot in range(4):
            level = STREAM[4 * cycle + slot]
            assert list(rows[cycle, 3 * slot:3 * slot + 3]) == [int(level >= 1), int(level >= 2), int(level >= 3)]


def test_rows_and_the_python_comparison_agree():
    decisions = net_decisions(STREAM)
    rows = lane.data_rows(decisions)
    even = numpy.array([[[decisions[("e", index, half)][cycle] for half in range(2)] for index in range(3)] for cycle in range(rows.shape[0])])
    odd = numpy.array([[[decisions[("o", index, half)][cycle] for half in range(2)] for index in range(3)] for cycle in range(rows.shape[0])])
    python = measure.thermometer_bits(measure.demux_thermometer(even, odd))
    logic = symbols.thermometer_to_bits(rows[:, 0::3].ravel(), rows[:, 1::3].ravel(), rows[:, 2::3].ravel())
    assert numpy.array_equal(python, logic)
    assert numpy.array_equal(logic, symbols.levels_to_bits(STREAM))


def test_rows_need_every_output():
    decisions = net_decisions(STREAM)
    del decisions[("o", 2, 1)]
    with pytest.raises(measure.MeasureError):
        lane.data_rows(decisions)


# ----------------------------------------------------------------------------
# Link data file
# ----------------------------------------------------------------------------
def test_case_file_holds_every_boost(tmp_path):
    plans = {boost: {"period": numpy.linspace(-0.2, 0.2, 127) * (1 + boost / 10), "tau": 3e-9 + boost * 1e-11,
                     "period_eye": 0.05 + boost * 1e-3, "period_thresholds": numpy.array([-0.1, 0.0, 0.1])}
             for boost in lane.BOOSTS}
    dac = {"lsb": 2.5e-3, "offset": 1.2e-3}
    path = tmp_path / "cases" / "link.json"
    lane.write_case(path, "tt", {"long": plans, "short": plans}, dac, "python3 -m indar.lane --corner tt --case link.json",
                    {"long": 0.65e-3, "short": 0.64e-3})
    case = json.loads(path.read_text())
    assert case["routes"]["long"]["noise"] == 0.65e-3 and case["routes"]["short"]["noise"] == 0.64e-3
    assert "generated" in case["generated"] and case["corner"] == "tt"
    for route in ("long", "short"):
        assert sorted(case["routes"][route]["levels"]) == [str(boost) for boost in range(8)]
        assert all(len(values) == 127 for values in case["routes"][route]["levels"].values())
        assert case["routes"][route]["lsb"] == [2.5e-3] * 6
        assert case["routes"][route]["dac_offset"] == [1.2e-3] * 6


# ----------------------------------------------------------------------------
# Rows through the logic's checker
# ----------------------------------------------------------------------------
def lane_rows(lag, level=None, swap_halves=False):
    """Rows of the lane's symbols arriving lag symbols late behind idle level 1, or every symbol at one level."""
    _, sent = lane.sent_stream()
    stream = numpy.concatenate([numpy.full(lag, 1), sent, numpy.full(32, 1)])
    stream = stream[:4 * (stream.size // 4)]
    if level is not None:
        stream = numpy.full(stream.size, level)
    return lane.data_rows(net_decisions(stream, swap_halves))


def test_checker_reads_zero_in_lock_and_fails_with_halves_swapped(tmp_path):
    ordered = lane.rtl_check(lane_rows(6), 12, tmp_path / "ordered")
    swapped = lane.rtl_check(lane_rows(6, swap_halves=True), 12, tmp_path / "swapped")
    assert ordered["rx_lock"] == 1 and ordered["rx_checked_words"] == ordered["rx_words"] == 5
    assert ordered["rx_errors"] == 0
    assert swapped["rx_errors"] > 0


def test_checker_fails_a_lane_held_at_level_zero(tmp_path):
    dead = lane.rtl_check(lane_rows(0, level=0), 0, tmp_path)
    assert dead["rx_lock"] == 0 and dead["rx_checked_words"] == 0 and dead["rx_count"] == 0
    assert dead["rx_errors"] == 32 * dead["rx_words"] == 128


def test_checker_locks_in_the_preamble_at_every_latency(tmp_path):
    # 0 V at the slicers decodes as level 1 with the typical codes
    for lag in range(16):
        check = lane.rtl_check(lane_rows(lag), 2 * lag, tmp_path / str(lag))
        words = 4 if lag % 4 == 0 else 5
        assert (check["rx_lock"], check["rx_checked_words"], check["rx_words"], check["rx_errors"]) == (1, words, words, 0), lag


# ----------------------------------------------------------------------------
# Slicer distance from the transistor eye centres
# ----------------------------------------------------------------------------
def test_slicer_distances_keep_the_slicer_order():
    dac = {"lsb": 3e-3, "offset": 1e-3}
    codes = [-40, 0, 40, -41, 1, 39]
    centres = [[-0.12, 0.0, 0.125], [-0.118, 0.006, 0.115]]
    distances = lane.slicer_distances(centres, codes, dac)
    assert distances == pytest.approx([0.001, 0.001, -0.004, -0.004, -0.002, 0.003])
    swapped = lane.slicer_distances(centres[::-1], codes, dac)
    assert swapped[0] == pytest.approx(-0.001) and swapped[3] == pytest.approx(-0.002)
    with pytest.raises(measure.MeasureError):
        lane.slicer_distances(centres[:1], codes, dac)


# ----------------------------------------------------------------------------
# Pattern share of the slicer distances
# ----------------------------------------------------------------------------
def test_pattern_shares_in_the_aperture_frame():
    dac = {"lsb": 3e-3, "offset": 1e-3, "aperture_frame": {"lsb": 2.7e-3, "offset": 0.8e-3}}
    targets = [-0.1, 0.0, 0.1]
    centres = [[-0.098, 0.001, 0.095], [-0.103, 0.0, 0.1]]
    shares = lane.pattern_shares(targets, centres, dac)
    assert shares == pytest.approx([-0.0018, -0.0009, 0.0045, 0.0027, 0.0, 0.0])
    assert lane.pattern_shares(targets, centres[::-1], dac)[:3] == pytest.approx([0.0027, 0.0, 0.0])
    with pytest.raises(measure.MeasureError):
        lane.pattern_shares(targets, centres[:1], dac)
    with pytest.raises(measure.MeasureError):
        lane.pattern_shares(targets[:2], centres, dac)


def test_model_centres_follow_each_phase_instant():
    # one cursor, 0.5 at 1 ns and 0.25 at 1.2 ns, nothing a UI away
    time = numpy.arange(0.0, 6e-9, 1e-12)
    response = numpy.interp(time, [0.5e-9, 1e-9, 1.4e-9], [0.0, 0.5, 0.0])
    plan = {"response": (time, response), "curve": lambda values: values}
    _, levels = lane.sent_stream()
    symbol = numpy.arange(lane.SYMBOLS)
    sampling = (symbol * lane.UI, symbol % 2, symbol)
    centres = lane.model_centres(plan, levels, sampling, [1e-9, 1.2e-9])
    step = 2 * 0.8 / 3
    assert centres[0] == pytest.approx([-0.5 * step, 0.0, 0.5 * step], abs=1e-9)
    assert centres[1] == pytest.approx([-0.25 * step, 0.0, 0.25 * step], abs=1e-9)
    with pytest.raises(measure.MeasureError):
        lane.model_centres(plan, levels, (symbol * lane.UI, numpy.zeros_like(symbol), symbol), [1e-9, 1.2e-9])


def test_pattern_shares_follow_the_kickback_pull():
    targets = [-0.1, 0.0, 0.1]
    centres = [[-0.098, 0.001, 0.095], [-0.103, 0.0, 0.1]]
    free = {"lsb": 3e-3, "offset": 1e-3, "aperture_frame": {"lsb": 3e-3, "offset": 1e-3}}
    pulled = {"lsb": 3e-3, "offset": 1e-3, "aperture_frame": {"lsb": 2.4e-3, "offset": 0.8e-3}}
    assert lane.pattern_shares(targets, centres, free)[:3] == pytest.approx([-0.002, -0.001, 0.005])
    assert lane.pattern_shares(targets, centres, pulled)[:3] == pytest.approx([-0.0016, -0.0008, 0.004])


def test_block_figures_print_the_kickback_pull():
    frame = {"lsb": 2.88e-3, "offset": 0.5e-3}
    dac = {"lsb": 3.2e-3, "offset": 0.8e-3, "low": -0.41, "high": 0.41, "aperture_frame": frame}
    terms = {"dac": dac, "dac_output": {"lsb": 2.57e-3}, "kickback": 0.1, "clock_rise": 56e-12,
             "aperture": 28e-12, "integration": 75e-12, "slicer_noise": 0.48e-3, "clock_noise": 0.39e-3,
             "jitter": 1e-12, "ctle_noise": {"long": 0.4e-3}, "sigma": {"long": 0.62e-3}}
    curve = lane.model.Compression([-0.24, -0.08, 0.08, 0.24], [-0.23, -0.075, 0.075, 0.23])
    figures = lane.term_figures(terms, curve)
    assert figures["kickback_pull_pct"] == pytest.approx(10.0)
    assert figures["dac_lsb_aperture_mv"] == pytest.approx(2.88)
