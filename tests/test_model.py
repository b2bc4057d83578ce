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
    plan = model.best_phase(time, response, levels, (16, 80))
    assert plan["tau"] == pytest.approx(peak - 0.5 * UI, abs=UI / 32 + 1e-15)
    mirrored = 0.3 * numpy.where(time <= peak, numpy.clip((time - (peak - 0.5 * UI)) / (0.5 * UI), 0, 1),
                                 numpy.clip(1 - (time - peak) / (1.5 * UI), 0, 1))
    assert model.best_phase(time, mirrored, levels, (16, 80))["tau"] == pytest.approx(peak + 0.5 * UI, abs=UI / 32 + 1e-15)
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
