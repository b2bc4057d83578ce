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
# Word check through the RTL
# ----------------------------------------------------------------------------
def test_clean_prbs7_counts_no_error(tmp_path):
    levels = symbols.bits_to_levels(symbols.prbs7(2 * 160))
    assert training.check_words(lane_samples(levels), 4, 30, tmp_path) == 0


def test_swapped_halves_count_errors(tmp_path):
    levels = symbols.bits_to_levels(symbols.prbs7(2 * 160))
    assert training.check_words(lane_samples(levels, swap_halves=True), 4, 30, tmp_path) > 0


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
