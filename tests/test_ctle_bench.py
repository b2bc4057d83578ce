# ----------------------------------------------------------------------------
# test_ctle_bench.py : peaking, level means and RLM arithmetic
# ----------------------------------------------------------------------------
import math

import numpy
import pytest

from indar import ctle_bench
from indar.ctle_bench import BenchError


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def one_zero_table(zero, pole, gain=0.5, start=1e6, stop=20e9):
    frequency = numpy.logspace(math.log10(start), math.log10(stop), 400)
    response = gain * (1 + 1j * frequency / zero) / (1 + 1j * frequency / pole)
    return numpy.column_stack([frequency, response.real, response.imag])


def expected_peaking(zero, pole, frequency=640e6):
    return 10 * math.log10((1 + (frequency / zero) ** 2) / (1 + (frequency / pole) ** 2))


def stepped_wave(levels, hold=10e-9, edge=60e-12, settle=1e-9, ripple=0.0):
    """Levels held for hold each after a zero hold, with exponential settling and ripple."""
    time = numpy.arange(0, (len(levels) + 1) * hold + 10e-12, 5e-12)
    wave = numpy.zeros_like(time)
    starts = []
    previous = 0.0
    for index, level in enumerate(levels):
        start = (index + 1) * hold
        starts.append(start)
        inside = (time >= start) & (time < start + hold)
        elapsed = time[inside] - start
        wave[inside] = level + (previous - level) * numpy.exp(-elapsed / settle)
        previous = level
    wave += ripple * numpy.sin(2 * math.pi * time / 781.25e-12)
    return time, wave, starts


# ----------------------------------------------------------------------------
# Peaking and DC gain
# ----------------------------------------------------------------------------
def test_peaking_of_one_zero_one_pole():
    table = one_zero_table(300e6, 2e9)
    assert ctle_bench.peaking_db(table) == pytest.approx(expected_peaking(300e6, 2e9), abs=0.02)
    assert ctle_bench.peaking_db(table) == pytest.approx(7.02, abs=0.05)


def test_peaking_catches_a_factor_of_two():
    table = one_zero_table(300e6, 2e9)
    doubled = table.copy()
    high = doubled[:, 0] > 100e6
    doubled[high, 1:] *= 2
    assert ctle_bench.peaking_db(doubled) - ctle_bench.peaking_db(table) == pytest.approx(6.02, abs=0.05)


def test_flat_response_has_no_peaking_and_its_dc_gain():
    table = one_zero_table(1e12, 1e12, gain=0.5)
    assert ctle_bench.peaking_db(table) == pytest.approx(0.0, abs=1e-3)
    assert ctle_bench.dc_gain_db(table) == pytest.approx(-6.02, abs=0.01)


def test_roll_off_gives_negative_peaking():
    table = one_zero_table(1e12, 640e6)
    assert ctle_bench.peaking_db(table) == pytest.approx(-3.01, abs=0.05)


def test_peaking_rejects_bad_tables():
    table = one_zero_table(300e6, 2e9)
    with pytest.raises(BenchError):
        ctle_bench.peaking_db(table[:, :2])
    with pytest.raises(BenchError):
        ctle_bench.peaking_db(table[:1])
    with pytest.raises(BenchError):
        ctle_bench.peaking_db(table[table[:, 0] < 500e6])
    with pytest.raises(BenchError):
        ctle_bench.peaking_db(table[table[:, 0] > 20e6])
    garbled = table.copy()
    garbled[10, 1] = numpy.nan
    with pytest.raises(BenchError):
        ctle_bench.peaking_db(garbled)
    with pytest.raises(BenchError):
        ctle_bench.peaking_db(table[::-1])


def test_load_table_missing_and_garbled(tmp_path):
    with pytest.raises(BenchError):
        ctle_bench.load_table(tmp_path / "absent.txt", 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e6 0.5 0.0\nnot a number here\n")
    with pytest.raises(BenchError):
        ctle_bench.load_table(garbled, 3)
    short = tmp_path / "short.txt"
    short.write_text("1e6 0.5 0.0\n")
    with pytest.raises(BenchError):
        ctle_bench.load_table(short, 3)
    wrong = tmp_path / "wrong.txt"
    wrong.write_text("1e6 0.5\n2e6 0.5\n")
    with pytest.raises(BenchError):
        ctle_bench.load_table(wrong, 3)
    good = tmp_path / "good.txt"
    numpy.savetxt(good, one_zero_table(300e6, 2e9))
    assert ctle_bench.load_table(good, 3).shape == (400, 3)


# ----------------------------------------------------------------------------
# Level means and RLM
# ----------------------------------------------------------------------------
def test_level_means_of_a_settling_staircase():
    levels = [-0.2, -0.07, 0.065, 0.2]
    time, wave, starts = stepped_wave(levels, ripple=0.004)
    means = ctle_bench.level_means(time, wave, starts, 10e-9)
    assert means == pytest.approx(levels, abs=5e-4)


def test_level_means_use_the_settled_part():
    time, wave, starts = stepped_wave([-0.2, 0.2], settle=1e-9)
    late = ctle_bench.level_means(time, wave, starts, 10e-9, settled=0.5)
    whole = ctle_bench.level_means(time, wave, starts, 10e-9, settled=1.0)
    assert late[1] == pytest.approx(0.2, abs=1e-3)
    assert whole[1] < 0.2 - 0.03


def test_level_means_reject_bad_waves():
    time, wave, starts = stepped_wave([-0.2, 0.2])
    with pytest.raises(BenchError):
        ctle_bench.level_means(time, wave, [starts[0], time[-1]], 10e-9)
    with pytest.raises(BenchError):
        ctle_bench.level_means(time[:-1], wave, starts, 10e-9)
    broken = wave.copy()
    broken[100] = numpy.inf
    with pytest.raises(BenchError):
        ctle_bench.level_means(time, broken, starts, 10e-9)


def test_rlm_known_answers():
    assert ctle_bench.rlm([-0.3, -0.1, 0.1, 0.3]) == pytest.approx(1.0)
    assert ctle_bench.rlm([-0.3, -0.11, 0.1, 0.3]) == pytest.approx(0.95)
    assert ctle_bench.rlm([-0.2, -0.1, 0.1, 0.2]) == pytest.approx(0.75)


def test_rlm_takes_the_smallest_spacing_in_either_order():
    assert ctle_bench.rlm([-0.3, -0.12, 0.1, 0.3]) == pytest.approx(0.90)
    assert ctle_bench.rlm([-0.3, -0.1, 0.12, 0.3]) == pytest.approx(0.90)


def test_rlm_rejects_swapped_or_missing_levels():
    with pytest.raises(BenchError):
        ctle_bench.rlm([-0.3, 0.1, -0.1, 0.3])
    with pytest.raises(BenchError):
        ctle_bench.rlm([0.3, 0.1, -0.1, -0.3])
    with pytest.raises(BenchError):
        ctle_bench.rlm([-0.3, -0.1, 0.1])
    with pytest.raises(BenchError):
        ctle_bench.rlm([-0.3, float("nan"), 0.1, 0.3])


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
def test_staircase_enters_every_level_from_zero():
    points, starts = ctle_bench.staircase()
    assert len(starts) == 4
    times = numpy.array([time for time, _ in points])
    values = numpy.array([value for _, value in points])
    assert numpy.all(numpy.diff(times) > 0)
    held = [values[numpy.searchsorted(times, start + ctle_bench.HOLD / 2)] for start in starts]
    assert held == pytest.approx([2 * ctle_bench.LEVEL_STEP * level for level in (-3, -1, 1, 3)])
    assert values[0] == 0 and values[-1] == 0
    for start in starts:
        index = numpy.searchsorted(times, start)
        assert values[index] == 0


# ----------------------------------------------------------------------------
# Linear staircase levels
# ----------------------------------------------------------------------------
def test_linear_levels_of_a_flat_transfer():
    frequency = 20e6 * numpy.arange(1, 1025)
    levels = ctle_bench.linear_levels(frequency, numpy.full(frequency.size, 0.25))
    expected = 0.25 * 2 * ctle_bench.LEVEL_STEP * numpy.array(ctle_bench.LEVELS)
    assert levels == pytest.approx(expected, rel=2e-3)


def test_linear_levels_follow_the_sign_of_the_transfer():
    frequency = 20e6 * numpy.arange(1, 1025)
    levels = ctle_bench.linear_levels(frequency, numpy.full(frequency.size, -0.5 + 0j))
    assert levels[0] > 0 > levels[-1]
