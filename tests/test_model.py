# ----------------------------------------------------------------------------
# test_model.py : link model arithmetic
# ----------------------------------------------------------------------------
import numpy
import pytest

from indar import model, symbols
from indar.model import UI

STEP = 20e6
FREQUENCY = STEP * numpy.arange(1, 1025)


def centroid(time, response):
    """Centre of area over the first half of the window; the second half holds wrapped ringing."""
    half = time.size // 2
    return numpy.sum(time[:half] * response[:half]) / numpy.sum(response[:half])


def pulse_of(transfer):
    return model.pulse_response(FREQUENCY, transfer)


# ----------------------------------------------------------------------------
# Pulse response
# ----------------------------------------------------------------------------
def test_flat_transfer_gives_the_unit_pulse():
    time, response = pulse_of(numpy.full(FREQUENCY.size, 0.5))
    assert response.max() == pytest.approx(0.5, abs=0.01)
    assert numpy.trapezoid(response, time) == pytest.approx(0.5 * UI, rel=0.02)
    assert centroid(time, response) == pytest.approx(UI / 2, abs=UI / 32)


def test_delay_moves_the_pulse():
    delay = 1.5e-9
    time, response = pulse_of(numpy.exp(-2j * numpy.pi * FREQUENCY * delay))
    assert centroid(time, response) == pytest.approx(delay + UI / 2, abs=UI / 32)


def test_pulse_rejects_a_bad_grid():
    with pytest.raises(ValueError):
        model.pulse_response(FREQUENCY[:8], numpy.ones(8))
    with pytest.raises(ValueError):
        model.pulse_response(FREQUENCY ** 1.01, numpy.ones(FREQUENCY.size))
    with pytest.raises(ValueError):
        model.pulse_response(FREQUENCY, numpy.ones(FREQUENCY.size - 1))


# ----------------------------------------------------------------------------
# Cursors and eyes
# ----------------------------------------------------------------------------
def cursor_response(main, post):
    """A response with a main cursor at 2 UI and one post-cursor, sampled finely."""
    time = numpy.arange(0, 20 * 64) * (UI / 64)
    response = numpy.zeros(time.size)
    response[2 * 64] = main
    response[3 * 64] = post
    return time, response


def test_received_levels_with_one_cursor():
    levels = numpy.array([0, 1, 2, 3, 3, 0])
    time, response = cursor_response(0.5, 0.0)
    values = model.received(levels, time, response, 2 * UI)
    assert numpy.allclose(values, 0.5 * model.level_volts(levels))
    assert model.level_volts([3])[0] == pytest.approx(model.EMF_OUTER)


def test_worst_eye_formula():
    values = numpy.array([0.0, 0.0, 0.0, 0.0, 0.5, 0.1, -0.05, 0.0])
    expected = (2 * model.EMF_OUTER / 3) * 0.5 - 2 * model.EMF_OUTER * 0.15
    assert model.worst_eye(values) == pytest.approx(expected)
    assert model.worst_eye(values * 2) == pytest.approx(2 * expected)


def test_pattern_eye_and_thresholds():
    levels = numpy.array([0, 1, 2, 3, 0, 1, 2, 3])
    values = numpy.array([-3, -1, 1, 3, -2.8, -1.2, 1.1, 2.9])
    heights, middles = model.pattern_eye(values, levels)
    assert numpy.allclose(heights, [1.6, 2.0, 1.8])
    assert numpy.allclose(middles, [-2.0, 0.0, 2.0])
    with pytest.raises(ValueError):
        model.pattern_eye(values[:3], levels[:3])


def test_best_phase_finds_an_off_centre_eye():
    """A slow rise and a fast fall put the widest eye half a UI before the peak,
    where the first post-cursor has fallen to zero."""
    time = numpy.arange(0, 24 * 64) * (UI / 64)
    peak = 6 * UI
    rise = numpy.clip((time - (peak - 1.5 * UI)) / (1.5 * UI), 0, 1)
    fall = numpy.clip(1 - (time - peak) / (0.5 * UI), 0, 1)
    response = 0.3 * numpy.where(time <= peak, rise, fall)
    levels = symbols.bits_to_levels(symbols.prbs7(192))
    plan = model.best_phase(time, response, levels, (16, 80), skew=0.0)
    assert plan["tau"] == pytest.approx(peak - 0.5 * UI, abs=UI / 32 + 1e-15)
    mirrored = 0.3 * numpy.where(time <= peak, numpy.clip((time - (peak - 0.5 * UI)) / (0.5 * UI), 0, 1),
                                 numpy.clip(1 - (time - peak) / (1.5 * UI), 0, 1))
    assert model.best_phase(time, mirrored, levels, (16, 80), skew=0.0)["tau"] == pytest.approx(peak + 0.5 * UI, abs=UI / 32 + 1e-15)
    assert plan["eye"] > model.eye_at(time, response, levels, (16, 80), peak)[0].min()


def test_dac_code_rounds_and_clamps():
    assert model.dac_code(0.1, 0.0025, 0.00125) == 40
    assert model.dac_code(-0.1, 0.0025, 0.00125) == -40
    assert model.dac_code(1.0, 0.0025, 0.0) == 127
    assert model.dac_code(-1.0, 0.0025, 0.0) == -128


# ----------------------------------------------------------------------------
# Periodic stream
# ----------------------------------------------------------------------------
def test_periodic_values_match_a_long_repeated_stream():
    time = numpy.arange(0, 24 * 64) * (UI / 64)
    response = 0.3 * numpy.exp(-numpy.clip(time - 2 * UI, 0, None) / (1.5 * UI)) * (time >= 2 * UI)
    period = symbols.bits_to_levels(symbols.prbs7(254))
    tau = 2.25 * UI
    steady = model.periodic_received(period, time, response, tau)
    repeated = model.received(numpy.tile(period, 3), time, response, tau)
    assert steady.shape == (127,)
    assert numpy.allclose(steady, repeated[2 * 127:], atol=1e-12)


def test_periodic_values_fold_a_tail_longer_than_the_period():
    time = numpy.arange(0, 300 * 16) * (UI / 16)
    response = numpy.zeros(time.size)
    response[2 * 16] = 0.5
    response[(2 + 130) * 16] = 0.1
    levels = symbols.bits_to_levels(symbols.prbs7(254))
    steady = model.periodic_received(levels, time, response, 2 * UI)
    amplitude = model.level_volts(levels)
    assert numpy.allclose(steady, 0.5 * amplitude + 0.1 * numpy.roll(amplitude, 130))


# ----------------------------------------------------------------------------
# Sampling window
# ----------------------------------------------------------------------------
LEVELS = symbols.bits_to_levels(symbols.prbs7(192))


def triangle(rise, fall, peak=6 * UI, height=0.3):
    """A pulse shorter than one UI, so the eye at tau is (2A/3) h(tau) with no other cursor."""
    time = numpy.arange(0, 24 * 256) * (UI / 256)
    up = numpy.clip(1 - (peak - time) / rise, 0, 1)
    down = numpy.clip(1 - (time - peak) / fall, 0, 1)
    return time, height * numpy.where(time <= peak, up, down), peak


@pytest.mark.parametrize("rise, fall", [(0.2 * UI, 0.7 * UI), (0.7 * UI, 0.2 * UI)])
def test_window_rule_moves_the_phase_to_the_slow_side(rise, fall):
    """With a window of +-skew the best phase sits where both ends of the window see equal
    eyes, skew (fall - rise) / (fall + rise) after the peak, to within the 1/32 UI grid."""
    time, response, peak = triangle(rise, fall)
    skew = 100e-12
    expected = peak + skew * (fall - rise) / (fall + rise)
    plan = model.best_phase(time, response, LEVELS, (16, 80), skew=skew)
    assert plan["tau"] == pytest.approx(expected, abs=UI / 32)
    assert abs(plan["tau"] - peak) > UI / 32
    assert model.best_phase(time, response, LEVELS, (16, 80), skew=0.0)["tau"] == pytest.approx(peak, abs=1e-15)
    eye = (2 * model.EMF_OUTER / 3) * numpy.interp(plan["tau"], time, response)
    assert plan["eye"] == pytest.approx(eye, rel=1e-6)


def test_margins_of_a_triangle():
    rise, fall = 0.2 * UI, 0.7 * UI
    time, response, peak = triangle(rise, fall)
    top = (2 * model.EMF_OUTER / 3) * 0.3
    early, late = model.margins(time, response, LEVELS, (16, 80), peak, 0.5 * top)
    assert early == pytest.approx(0.5 * rise, abs=0.2e-12)
    assert late == pytest.approx(0.5 * fall, abs=0.2e-12)
    assert model.margins(time, response, LEVELS, (16, 80), peak - rise, 0.5 * top) == (0.0, 0.0)


# ----------------------------------------------------------------------------
# Large-signal curve
# ----------------------------------------------------------------------------
def cubic_curve(gain=0.3, squeeze=1.0):
    """Curve through y = g x - k (g x)^3 at the four levels of the EMF."""
    linear = gain * model.level_volts(range(4))
    return linear, model.Compression(linear, linear - squeeze * linear ** 3)


def test_curve_passes_its_points_and_continues_on_its_tangents():
    linear, curve = cubic_curve()
    assert numpy.allclose(curve(linear), linear - linear ** 3, atol=1e-12)
    assert curve(0.0) == pytest.approx(0.0, abs=1e-12)
    assert curve(0.1) == pytest.approx(0.1 - 0.001, abs=1e-9)
    top = linear[-1]
    slope = 1 - 3 * top ** 2
    assert curve(top + 0.05) == pytest.approx(top - top ** 3 + slope * 0.05, rel=1e-9)
    assert curve(-top - 0.05) == pytest.approx(-(top - top ** 3 + slope * 0.05), rel=1e-9)


def test_curve_rejects_bad_points():
    linear = 0.3 * model.level_volts(range(4))
    with pytest.raises(ValueError):
        model.Compression(linear[:3], linear[:3])
    with pytest.raises(ValueError):
        model.Compression(linear, linear[::-1])
    with pytest.raises(ValueError):
        model.Compression(linear, [linear[0], numpy.nan, linear[2], linear[3]])
    with pytest.raises(ValueError):
        model.Compression(linear, linear - 20 * linear ** 3)


def test_cubic_compression_moves_the_outer_codes():
    """Levels of +-3a and +-a compress to 3a - 27 k a^3 and a - k a^3, so the upper threshold
    falls and the lower one rises by 14 k a^3, and the middle one stays."""
    squeeze, lsb = 2.0, 2.5e-3
    linear, curve = cubic_curve(squeeze=squeeze)
    a = linear[2]
    values = numpy.repeat(linear, 4)
    levels = numpy.repeat(numpy.arange(4), 4)
    _, straight = model.pattern_eye(values, levels)
    _, squeezed = model.pattern_eye(curve(values), levels)
    shift = 14 * squeeze * a ** 3
    assert squeezed - straight == pytest.approx([shift, 0.0, -shift], abs=1e-12)
    before = [model.dac_code(value, lsb, 0.0) for value in straight]
    after = [model.dac_code(value, lsb, 0.0) for value in squeezed]
    moved = round(shift / lsb)
    assert moved == 6
    assert numpy.subtract(after, before).tolist() == [moved, 0, -moved]


# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------
def brute_worst(values, before, curve):
    """Smallest eye over every pattern of the cursors, found by enumeration."""
    count = len(values)
    patterns = numpy.array(numpy.meshgrid(*[range(4)] * count, indexing="ij")).reshape(count, -1).T
    sampled = curve(model.level_volts(patterns) @ numpy.asarray(values))
    main = patterns[:, before]
    return min(sampled[main == level + 1].min() - sampled[main == level].max() for level in range(3))


@pytest.mark.parametrize("values", [[0.02, 0.5, 0.05, -0.02], [-0.02, 0.5, 0.05, 0.02]])
def test_worst_eye_of_known_cursors(values):
    values = numpy.array(values)
    expected = (2 * model.EMF_OUTER / 3) * 0.5 - 2 * model.EMF_OUTER * 0.09
    identity = model.Compression(*(2 * [model.level_volts(range(4))]))
    assert model.worst_eye(values, before=1) == pytest.approx(expected)
    assert model.worst_eye(values, before=1, curve=identity) == pytest.approx(expected)
    assert brute_worst(values, 1, identity) == pytest.approx(expected)
    _, curve = cubic_curve(gain=0.5, squeeze=1.0)
    squeezed = model.worst_eye(values, before=1, curve=curve)
    assert squeezed == pytest.approx(brute_worst(values, 1, curve), rel=1e-9)
    assert squeezed < expected


# ----------------------------------------------------------------------------
# Error-rate estimate
# ----------------------------------------------------------------------------
def test_q_factor_of_1e12():
    assert model.q_factor(1e-12) == pytest.approx(7.034, abs=1e-3)
    assert model.q_factor(0.158655) == pytest.approx(1.0, abs=1e-4)
    with pytest.raises(ValueError):
        model.q_factor(0.0)


def test_rate_of_levels_one_sigma_grid():
    """Levels at -3, -1, 1, 3 against thresholds at -2, 0, 2, with noise of 1/Q: six of the
    twelve slicer decisions lie 1 from a threshold, each wrong with 1e-12, over 8 bits."""
    sigma = 1 / model.q_factor(1e-12)
    values, levels, thresholds = numpy.array([-3.0, -1, 1, 3]), numpy.arange(4), [-2.0, 0, 2]
    rate = model.log_error_rate(values, levels, thresholds, sigma)
    assert rate == pytest.approx(numpy.log10(6e-12 / 8), abs=0.01)
    assert model.log_error_rate(values, levels, thresholds, 2 * sigma) > rate + 8
    assert model.log_error_rate(values, levels, thresholds, [sigma, sigma, sigma, 2 * sigma]) > rate + 7
    wrong = model.log_error_rate(values[::-1], levels, thresholds, sigma)
    assert wrong > numpy.log10(0.5)


def test_rate_rejects_bad_input():
    values, levels = numpy.array([-3.0, -1, 1, 3]), numpy.arange(4)
    with pytest.raises(ValueError):
        model.log_error_rate(values[:3], levels, [-2, 0, 2], 0.1)
    with pytest.raises(ValueError):
        model.log_error_rate(values, levels, [2, 0, -2], 0.1)
    with pytest.raises(ValueError):
        model.log_error_rate(values, levels, [-2, 0, 2], 0.0)
    with pytest.raises(ValueError):
        model.log_error_rate(values, levels, [-2, 0, 2], -0.1)


@pytest.mark.parametrize("early, late", [(60e-12, 140e-12), (140e-12, 60e-12)])
def test_open_width_finds_both_edges(early, late):
    offsets = numpy.arange(-64, 65) * UI / 128
    rates = numpy.where(offsets < 0, -12 - 20 * (1 - (offsets / early) ** 2), -12 - 20 * (1 - (offsets / late) ** 2))
    found = model.open_width(offsets, rates)
    assert found[0] == pytest.approx(early, rel=0.02)
    assert found[1] == pytest.approx(late, rel=0.02)
    assert model.open_width(offsets, rates + 40) == (0.0, 0.0)
    with pytest.raises(ValueError):
        model.open_width(offsets, numpy.full(offsets.size, -30.0))
    with pytest.raises(ValueError):
        model.open_width(offsets + UI / 256, rates)


def test_curve_error_shows_a_departure_from_odd_symmetry():
    linear = 0.3 * model.level_volts(range(4))
    assert model.Compression(linear, linear).error == pytest.approx(0.0, abs=1e-12)
    shifted = model.Compression(linear, linear + 0.002)
    assert shifted.error == pytest.approx(0.002 / (linear[2] - 0.002), rel=1e-6)
    assert shifted(0.0) == pytest.approx(0.0, abs=1e-12)


# ----------------------------------------------------------------------------
# Kickback
# ----------------------------------------------------------------------------
def test_kickback_pull_from_the_two_threshold_frames():
    assert model.kickback_pull(3.2e-3, 2.88e-3) == pytest.approx(0.1)
    assert model.kickback_pull(3e-3, 3e-3) == 0.0
    with pytest.raises(ValueError):
        model.kickback_pull(0.0, 2.9e-3)
    with pytest.raises(ValueError):
        model.kickback_pull(3e-3, 1e-3)


def test_kicked_values_shrink_every_eye_by_the_pull():
    levels = numpy.array([0, 1, 2, 3, 0, 1, 2, 3])
    values = numpy.array([-0.23, -0.075, 0.075, 0.23, -0.21, -0.08, 0.07, 0.24])
    heights, middles = model.pattern_eye(values, levels)
    kicked_heights, kicked_middles = model.pattern_eye(model.kicked(values, 0.09), levels)
    assert kicked_heights == pytest.approx(0.91 * heights)
    assert kicked_middles == pytest.approx(0.91 * middles)
    assert model.kicked(values, 0.0) == pytest.approx(values)
