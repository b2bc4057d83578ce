# ----------------------------------------------------------------------------
# test_training.py : training API and word check around the RTL
# ----------------------------------------------------------------------------
import numpy
import pytest

from indar import symbols, training


def flat_link():
    levels = training.stream_levels()
    values = (2 * levels - 3) / 3 * 0.25
    return training.Link({6: values}, [2.5e-3] * 6, [0.0] * 6, [0.0] * 6, 0.0, 1)


def lane_samples(levels, swap_halves=False):
    """Rows as the lane reads its demultiplexer nets q{phase}{index}_{half} at each rising clk320."""
    nets = {}
    for row in range(len(levels) // 4):
        for slot in range(4):
            half, phase = slot // 2, "eo"[slot % 2]
            decisions = [int(decision[0]) for decision in symbols.thermometer([levels[4 * row + slot]])]
            for index in range(3):
                nets.setdefault(f"q{phase}{index}_{half}", []).append(decisions[index])
    if swap_halves:
        nets = {name[:-1] + str(1 - int(name[-1])): values for name, values in nets.items()}
    samples = numpy.zeros((len(levels) // 4, 12), dtype=int)
    for name, values in nets.items():
        phase, index, half = name[1], int(name[2]), int(name[-1])
        samples[:, 3 * (2 * half + (phase == "o")) + index] = values
    return samples


# ----------------------------------------------------------------------------
# Sign convention
# ----------------------------------------------------------------------------
def test_decision_is_one_above_the_threshold():
    assert training.decide(0.010, 0.0, 0.0, 0.0, 3, 2.5e-3) == 1
    assert training.decide(0.010, 0.0, 0.0, 0.0, 5, 2.5e-3) == 0
    assert training.decide(0.0, 0.020, 0.0, 0.0, 7, 2.5e-3) == 1
    assert training.decide(0.0, 0.0, 0.0, 0.005, 0, 2.5e-3) == 0
    assert training.decide(0.0, 0.0, -0.001, -0.0005, 0, 2.5e-3) == 0


def test_thresholds_agree_with_the_decision():
    link = flat_link()
    link.slicer_offset = numpy.array([0.03, -0.02, 0.0, 0.01, 0.0, -0.04])
    link.dac_offset = numpy.full(6, 0.002)
    codes = [-40, 0, 40, -3, 60, 127]
    random = numpy.random.default_rng(4)
    for value in random.uniform(-0.3, 0.3, 200):
        expected = [training.decide(value, link.slicer_offset[j], 0.0, link.dac_offset[j], codes[j], link.lsb[j])
                    for j in range(6)]
        assert list((value > link.thresholds(codes)).astype(int)) == expected


def test_eye_centre_of_a_clean_link():
    centres, heights = training.eye_centres(flat_link(), 6)
    assert centres[:3] == pytest.approx([-66.67, 0.0, 66.67], abs=0.01)
    assert heights == pytest.approx(0.25 * 2 / 3)


# ----------------------------------------------------------------------------
# Search rule and its noise estimate
# ----------------------------------------------------------------------------
def plateau_counts(*runs, target=128):
    """Counts of 256 codes that lie within a tolerance of 1 of the target only on the given runs."""
    counts = numpy.full(256, target + 40)
    for low, high in runs:
        counts[low:high + 1] = target + numpy.resize([0, 1, -1], high + 1 - low)
    return counts


def test_longest_run_in_both_orders():
    assert training.longest_run([0, 1, 1, 0, 1, 1, 1, 0]) == (4, 6)
    assert training.longest_run([1, 1, 1, 0, 1, 1, 0, 0]) == (0, 2)
    assert training.longest_run([0, 1, 1, 0, 0, 1, 1, 0]) == (1, 2)
    assert training.longest_run([0, 0, 0]) is None


def test_search_keeps_the_longest_run():
    counts = plateau_counts((40, 45), (60, 80), (100, 103))
    assert training.search_result(counts, 128, 1) == 70
    assert training.search_result(counts[::-1], 128, 1) == 255 - 70
    assert training.spanning_result(counts, 128, 1) is None
    assert training.search_result(counts, 128, 0) is None
    assert training.search_result(plateau_counts((60, 80)), 128, 1) == training.spanning_result(
        plateau_counts((60, 80)), 128, 1) == 70


def test_search_needs_four_codes():
    assert training.search_result(plateau_counts((60, 62), (90, 91)), 128, 1) is None
    assert training.search_result(plateau_counts((60, 63), (90, 91)), 128, 1) == 61


def test_search_fails_on_a_run_at_a_dac_end():
    assert training.search_result(plateau_counts((0, 30), (90, 99)), 128, 1) is None
    assert training.search_result(plateau_counts((90, 99), (230, 255)), 128, 1) is None
    assert training.search_result(plateau_counts((0, 5), (90, 99)), 128, 1) == 94
    assert training.search_result(plateau_counts((90, 99), (250, 255)), 128, 1) == 94


def test_search_refuses_a_short_sweep():
    for rule in training.RULES.values():
        with pytest.raises(ValueError):
            rule(plateau_counts((60, 80))[:255], 128, 1)


def test_expected_search_of_a_clean_link():
    codes, failed = training.expected_search(flat_link(), 6, 1)
    assert codes == [-67, 0, 66] * 2
    assert failed == [False] * 6


def test_noisy_counts_without_noise_are_the_clean_counts():
    link = flat_link()
    counts = training.noisy_counts(link, 6, 1, 2, numpy.random.default_rng(1))
    assert (counts == training.search_counts(link, 6, 1)).all()


def test_noise_spreads_the_count_at_a_level():
    # Code 33 lies 0.83 mV under level 2, one sigma at this noise, so its symbols give ones at Phi(1).
    link = flat_link()
    link.noise = 2.5e-3 / 3
    levels = training.stream_levels()
    counts = training.noisy_counts(link, 6, 2, 50, numpy.random.default_rng(2))[:, 128 + 33]
    expected = 2 * (numpy.count_nonzero(levels == 3) + 0.8413 * numpy.count_nonzero(levels == 2))
    assert counts.mean() == pytest.approx(expected, abs=2.0)


def test_estimate_of_open_and_closed_eyes():
    link = flat_link()
    link.noise = 1e-3
    for outcome in training.search_estimate(link, 6, 3, 5).values():
        assert outcome["failed"].sum() == 0 and outcome["off_centre"].sum() == 0
        assert outcome["worst"].max() <= 1.0
    link.levels = {6: numpy.random.default_rng(3).uniform(-0.25, 0.25, training.PATTERN)}
    for outcome in training.search_estimate(link, 6, 3, 5).values():
        assert (outcome["failed"] == 3).all()


def test_estimate_refuses_no_searches_or_no_noise():
    link = flat_link()
    with pytest.raises(ValueError):
        training.search_estimate(link, 6, 3, 5)
    link.noise = 1e-3
    with pytest.raises(ValueError):
        training.search_estimate(link, 6, 0, 5)


# ----------------------------------------------------------------------------
# Word check through the RTL
# ----------------------------------------------------------------------------
def test_clean_prbs7_counts_no_error(tmp_path):
    levels = symbols.bits_to_levels(symbols.prbs7(2 * 160))
    assert training.check_words(lane_samples(levels), 4, 30, tmp_path) == {"errors": 0, "checked": 7, "lock": 1,
                                                                          "words": 7}


def test_swapped_halves_count_errors_or_lose_lock(tmp_path):
    levels = symbols.bits_to_levels(symbols.prbs7(2 * 160))
    check = training.check_words(lane_samples(levels, swap_halves=True), 4, 30, tmp_path)
    assert check["errors"] > 0 or not check["lock"] or check["checked"] != check["words"]


def test_check_words_needs_three_rows_after_last(tmp_path):
    levels = symbols.bits_to_levels(symbols.prbs7(2 * 160))
    with pytest.raises(ValueError):
        training.check_words(lane_samples(levels), 4, 38, tmp_path)


# ----------------------------------------------------------------------------
# Failures are loud
# ----------------------------------------------------------------------------
def test_missing_results_file_fails(tmp_path, monkeypatch):
    (tmp_path / "silent_tests.py").write_text("import cocotb\n\n\n@cocotb.test()\nasync def train(dut):\n    pass\n")
    monkeypatch.syspath_prepend(str(tmp_path))
    monkeypatch.setattr(training, "CASES", "silent_tests")
    with pytest.raises(RuntimeError, match="no results file"):
        training.train(flat_link(), "long", tmp_path / "run")


def test_failing_test_fails(tmp_path, monkeypatch):
    (tmp_path / "failing_tests.py").write_text("import cocotb\n\n\n@cocotb.test()\nasync def train(dut):\n    assert False\n")
    monkeypatch.syspath_prepend(str(tmp_path))
    monkeypatch.setattr(training, "CASES", "failing_tests")
    with pytest.raises(RuntimeError):
        training.train(flat_link(), "long", tmp_path / "run")


def test_broken_rtl_fails_to_build(tmp_path, monkeypatch):
    (tmp_path / "rx_logic.sv").write_text("module rx_logic (input logic clk320);\n  not valid here\nendmodule\n")
    monkeypatch.setattr(training, "RTL", tmp_path)
    monkeypatch.setattr(training, "MODULES", ["rx_logic"])
    monkeypatch.setattr(training, "_built", {})
    with pytest.raises(RuntimeError, match="failed to build"):
        training.train(flat_link(), "long", tmp_path / "run")


def test_unknown_route_is_refused(tmp_path):
    with pytest.raises(ValueError):
        training.train(flat_link(), "medium", tmp_path)


# ----------------------------------------------------------------------------
# Phase training rule and phased links
# ----------------------------------------------------------------------------
def phased_link(shift=164):
    """A link whose waveform holds each symbol's level over the whole UI, shift samples late."""
    link = flat_link()
    waveform = numpy.roll(numpy.repeat(link.levels[6], training.GRID), shift)
    instants = (shift + 0.5 + 2 * numpy.arange(training.CODES)) * training.UI / training.GRID
    return training.Link(link.levels, link.lsb, link.dac_offset, link.slicer_offset, 0.0, 1, {6: waveform}, instants)


def test_phased_link_samples_the_waveform():
    link = phased_link()
    assert link.phased
    for code in (0, 7, 31, 40, 63):
        assert link.sampled(6, code) == pytest.approx(link.levels[6][(numpy.arange(training.PATTERN) + code // 32)
                                                                     % training.PATTERN])
    assert training.Link.from_dict(link.to_dict()).sampled(6, 5) == pytest.approx(link.sampled(6, 5))
    shifted = training.Link.from_dict(link.to_dict(), pad=training.UI)
    assert shifted.sampled(6, 3) == pytest.approx(link.sampled(6, 35))


def test_phased_link_needs_both_fields():
    link = phased_link()
    with pytest.raises(ValueError):
        training.Link(link.levels, link.lsb, link.dac_offset, link.slicer_offset, 0.0, 1, link.waveform, None)
    with pytest.raises(ValueError):
        training.Link(link.levels, link.lsb, link.dac_offset, link.slicer_offset, 0.0, 1, {6: numpy.zeros(10)},
                      link.instants)


def test_phase_settings_come_from_the_rtl():
    assert training.rtl_setting("rx_regs", "FRACTION_RESET") in range(4)
    assert -8 <= training.rtl_setting("rx_phase", "CENTRE_SHIFT") <= 8
    assert training.rtl_rule() == {"fraction": training.rtl_setting("rx_regs", "FRACTION_RESET"),
                                   "shift": training.rtl_setting("rx_phase", "CENTRE_SHIFT"),
                                   "round_up": bool(training.rtl_setting("rx_phase", "ROUND_UP"))}
    with pytest.raises(RuntimeError):
        training.rtl_setting("rx_phase", "NOT_A_SETTING")


def test_cyclic_runs_join_across_the_end():
    assert training.cyclic_runs([1, 1, 0, 0, 1, 0, 1, 1]) == [(4, 1), (6, 4)]
    assert training.cyclic_runs([0, 1, 1, 0]) == [(1, 2)]


def ideal_centre(heights, fraction, round_up=False):
    """Centre of the widest cyclic run over the 32 codes against the largest of all 32 heights."""
    first, last = training.widest_run(heights[:32], fraction, max(heights[:32]))
    length = (last - first) % 32 + 1
    return (first + (length - 1 + int(round_up)) // 2) % 32, length


@pytest.mark.parametrize("fraction", range(4))
def test_phase_rule_finds_the_run_centre_of_smooth_eyes(fraction):
    # On a smooth eye with one top the largest coarse height lies beside the top, so the two codes
    # beside it find the top, and the run is every code that passes against it.
    random = numpy.random.default_rng(fraction)
    for _ in range(200):
        peak, spread, skew = random.uniform(0, 32), random.uniform(2, 9), random.uniform(0.5, 2)
        offset = (numpy.arange(32) - peak + 16) % 32 - 16
        heights = numpy.round(40 * numpy.exp(-(offset / numpy.where(offset < 0, spread, spread * skew)) ** 2))
        heights = numpy.tile(heights.astype(int), 2)
        if heights.max() < training.HEIGHT_MIN:
            continue
        base = int(random.integers(64))
        trace = training.phase_visits(heights, fraction, base)
        assert training.COARSE + 2 <= len(trace) <= training.COARSE + 4
        for round_up in (False, True):
            result = training.phase_rule(trace, fraction, round_up=round_up)
            centre, length = ideal_centre(numpy.roll(heights, -base), fraction, round_up)
            assert not result["fail"]
            assert result["width"] == length
            assert result["phase"] == (base + centre) % 64


def late_plateau(top):
    """The long route's shape at tt: a top of 34 one code wide at code top with 27 beside it, and
    a late plateau of 24 to 25 codes, 74 % of the top, six codes wide."""
    heights = numpy.array([15, 15, 16, 17, 18, 19, 20, 22, 24, 25, 25, 25, 24, 24, 18, 11, 1, 0, 4, 0, 1, 0, 10, 27,
                           34, 27, 22, 19, 17, 16, 15, 15])
    return numpy.tile(numpy.roll(heights, top - 24), 2)


@pytest.mark.parametrize("top", [23, 24])
def test_phase_rule_finds_a_top_between_coarse_codes(top):
    # Design review H1: a top on an odd code leaves the largest coarse height on a shoulder, and
    # 7/8 of the shoulder lets the late plateau pass; the codes beside the shoulder find the top.
    heights = late_plateau(top)
    for base in range(64):
        trace = training.phase_visits(heights, 3, base)
        result = training.phase_rule(trace, 3)
        assert (result["phase"] - top) % 32 == 0 and result["width"] == 1, f"from code {base}: {result}"
        # On a coarse code the top alone passes 7/8 of it, and its run takes two edge codes; between
        # two, the plateau's run passes too, the codes beside both runs' tops are measured, and the
        # top alone passes against itself.
        assert len(trace) == training.COARSE + 4, f"from code {base}: {trace}"


def test_phase_rule_finds_the_top_when_the_plateau_passes_its_shoulder():
    # The typical long route at pad phase 402.8 ps with one code of measurement error: the top (35)
    # lies between coarse codes, its larger shoulder (26) is lower than the plateau's largest coarse
    # height (27), and the codes beside the plateau's top alone would find no top.
    heights = numpy.tile(numpy.array([4, 0, 1, 2, 24, 35, 26, 22, 19, 17, 15, 15, 15, 15, 16, 15, 16, 16, 17, 17, 19,
                                      19, 22, 21, 24, 24, 27, 25, 19, 15, 7, 0]), 2)
    coarse = [heights[(4 + 2 * index) % 64] for index in range(training.COARSE)]
    assert training.run_tops(coarse, 3) == [11, 1], "the plateau's top and the shoulder head their runs"
    for base in range(0, 64, 2):
        result = training.trained_code(heights, 3, base, shift=1, round_up=True)
        assert result["phase"] % 32 == 6 and result["width"] == 1, f"from code {base}: {result}"


def test_phase_rule_takes_the_widest_run_against_the_top():
    # Short route at ss with an offset: a one-code spike as tall as the flat top passes alone,
    # and the flat top's run is the one kept.
    heights = numpy.array([38, 26, 8, 8, 34, 24, 14, 8, 5, 4, 3, 4, 5, 6, 7, 9, 13, 16, 19, 21, 24, 26, 28, 30, 32,
                           33, 34, 36, 37, 38, 38, 38])
    heights = numpy.tile(heights, 2)
    for base in range(0, 64, 4):
        result = training.trained_code(heights, 3, base)
        assert result["width"] > 4 and 26 <= (result["phase"] % 32) <= 31, f"from code {base}: {result}"


def test_phase_rule_measures_beside_the_top_and_beyond_the_run():
    # The codes beside the top, then the code beyond each end of the run, which may be one of them.
    heights = numpy.tile(numpy.array([0] * 10 + [20, 24, 30, 31, 32, 28, 18, 10] + [0] * 14), 2)
    trace = training.phase_visits(heights, 3, 0)
    codes = [code for code, _ in trace]
    assert codes[training.COARSE:] == [13, 15, 11, 15]
    assert training.phase_rule(trace, 3) == {"phase": 13, "width": 4, "fail": False}
    assert training.phase_rule(trace, 3, shift=1, round_up=True) == {"phase": 15, "width": 4, "fail": False}


def test_phase_rule_fails_a_closed_eye_and_takes_the_largest_of_a_flat_one():
    closed = training.phase_visits(numpy.full(64, 3), 1)
    assert len(closed) == training.COARSE and training.phase_rule(closed, 1)["fail"]
    heights = numpy.full(64, 20)
    heights[8::32] = 22
    heights[11::32] = 23
    flat = training.phase_visits(heights, 1, base=4)
    assert training.phase_rule(flat, 1) == {"phase": 8, "width": 32, "fail": False}
    assert training.phase_rule(flat, 1, shift=-2)["phase"] == 6
    heights[9::32] = 24
    assert training.trained_code(heights, 1, base=4) == {"phase": 9, "width": 32, "fail": False}


def test_phase_rule_refuses_a_trace_it_did_not_visit():
    heights = numpy.tile(numpy.array([0] * 12 + [20] * 8 + [0] * 12), 2)
    trace = training.phase_visits(heights, 1)
    moved = [list(row) for row in trace]
    moved[training.COARSE][0] += 1
    with pytest.raises(ValueError):
        training.phase_rule(moved, 1)
    with pytest.raises(ValueError):
        training.phase_rule(trace[:-1], 1)
    with pytest.raises(ValueError):
        training.phase_rule(trace + [trace[-1]], 1)


def test_window_margins_wrap_by_one_unit_interval():
    link = phased_link()
    window = (link.instants[10] - 30e-12, link.instants[10] + 50e-12)
    early, late = training.window_margins(link, 10, window)
    assert (early, late) == pytest.approx((30e-12, 50e-12))
    assert training.window_margins(link, 42, window) == pytest.approx((30e-12, 50e-12))
    moved = training.Link.from_dict(link.to_dict(), pad=3 * training.UI + 10e-12)
    assert training.window_margins(moved, 10, window) == pytest.approx((40e-12, 40e-12))


def test_eye_heights_follow_the_phase():
    link = phased_link()
    heights = training.eye_heights(link, 6)
    assert heights.shape == (64,) and len(set(heights.tolist())) == 1 and heights[0] > 4


def test_training_refuses_a_phase_code_out_of_range(tmp_path):
    with pytest.raises(ValueError):
        training.train(flat_link(), "long", tmp_path, phase=64)


def test_training_refuses_a_rewrite_out_of_range(tmp_path):
    with pytest.raises(ValueError, match="six bits"):
        training.train(flat_link(), "long", tmp_path, rewrite=64)
