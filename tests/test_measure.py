# ----------------------------------------------------------------------------
# test_measure.py : lane measurements and symbol mapping
# ----------------------------------------------------------------------------
import numpy
import pytest

from indar import measure, symbols


# ----------------------------------------------------------------------------
# Symbols
# ----------------------------------------------------------------------------
def test_prbs7_period_and_balance():
    bits = symbols.prbs7(254)
    assert numpy.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    for period in (1, 7, 63):
        assert not numpy.array_equal(bits[:127], numpy.roll(bits[:127], period))


def test_prbs7_recurrence():
    bits = symbols.prbs7(200, seed=0x15)
    for index in range(7, 200):
        assert bits[index] == bits[index - 6] ^ bits[index - 7]


def test_gray_mapping_and_thermometer():
    assert list(symbols.bits_to_levels([0, 0, 0, 1, 1, 1, 1, 0])) == [0, 1, 2, 3]
    levels = numpy.array([3, 0, 2, 1, 1, 3])
    low, middle, high = symbols.thermometer(levels)
    assert list(symbols.thermometer_to_bits(low, middle, high)) == list(symbols.levels_to_bits(levels))
    with pytest.raises(ValueError):
        symbols.bits_to_levels([1, 0, 1])
    with pytest.raises(ValueError):
        symbols.prbs7(10, seed=0)


# ----------------------------------------------------------------------------
# Edges and samples
# ----------------------------------------------------------------------------
def test_crossings_rising_and_falling():
    time = numpy.linspace(0, 4e-9, 4001)
    value = 0.6 + 0.6 * numpy.sin(2 * numpy.pi * 1e9 * (time - 0.1234e-9))
    rising = measure.crossings(time, value, 0.6, rising=True)
    falling = measure.crossings(time, value, 0.6, rising=False)
    assert numpy.allclose(rising, [0.1234e-9, 1.1234e-9, 2.1234e-9, 3.1234e-9], atol=1e-13)
    assert numpy.allclose(falling, [0.6234e-9, 1.6234e-9, 2.6234e-9, 3.6234e-9], atol=1e-13)


def test_crossings_reject_garbled():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, numpy.nan, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.sample([0, 1], [0, 1], [2])


# ----------------------------------------------------------------------------
# Demultiplexed comparison (both divider states, 0 to 3 symbols of delay)
# ----------------------------------------------------------------------------
def words_from(levels):
    """Packs a symbol stream into even/odd demux words as the slice launches them."""
    cycles = levels.size // 4
    thermo = numpy.stack(symbols.thermometer(levels[:4 * cycles]), axis=1).reshape(cycles, 4, 3)
    even = numpy.stack([thermo[:, 0], thermo[:, 2]], axis=2)
    odd = numpy.stack([thermo[:, 1], thermo[:, 3]], axis=2)
    return even, odd


@pytest.mark.parametrize("delay", [0, 1, 2, 3])
@pytest.mark.parametrize("start_state", [0, 2])
def test_compare_reports_128_bits(delay, start_state):
    sent = symbols.prbs7(192)
    levels = symbols.bits_to_levels(sent)
    garbage = numpy.array([1, 2, 0, 3, 3, 1][:delay + start_state], dtype=int)
    received = numpy.concatenate([garbage, levels])
    even, odd = words_from(received)
    bits = measure.thermometer_bits(measure.demux_thermometer(even, odd))
    result = measure.compare(sent, bits, first=32, count=128)
    assert result == {"bit_errors": 0, "bits_compared": 128, "shift_bits": 2 * (delay + start_state)}


def test_compare_counts_an_error_and_word_order_matters():
    sent = symbols.prbs7(192)
    levels = symbols.bits_to_levels(sent)
    hit = levels.copy()
    hit[40] = (hit[40] + 1) % 4
    even, odd = words_from(hit)
    bits = measure.thermometer_bits(measure.demux_thermometer(even, odd))
    assert measure.compare(sent, bits, 32, 128)["bit_errors"] >= 1

    even, odd = words_from(levels)
    swapped = measure.thermometer_bits(measure.demux_thermometer(odd, even))
    assert measure.compare(sent, swapped, 32, 128)["bit_errors"] > 20


def test_compare_rejects_short_stream():
    sent = symbols.prbs7(192)
    with pytest.raises(measure.MeasureError):
        measure.compare(sent, sent[:100], 32, 128)
    with pytest.raises(measure.MeasureError):
        measure.compare(sent, sent, 31, 128)


# ----------------------------------------------------------------------------
# Eye, alignment, setup and hold, energy
# ----------------------------------------------------------------------------
def test_eye_heights_known_answer_and_worst_in_both_orders():
    levels = numpy.array([0, 1, 2, 3, 0, 1, 2, 3])
    ideal = numpy.array([-300, -100, 100, 300, -280, -120, 110, 290], dtype=float)
    assert measure.eye_heights(ideal, levels) == pytest.approx([160, 200, 180])
    flipped = -ideal[::-1]
    heights = measure.eye_heights(flipped, 3 - levels[::-1])
    assert min(heights) == pytest.approx(160)
    with pytest.raises(measure.MeasureError):
        measure.eye_heights(ideal[:4], numpy.array([0, 1, 1, 3]))


def test_align_samples_finds_shift_and_sign():
    sent = symbols.bits_to_levels(symbols.prbs7(192)).astype(float)
    samples = 100 * (sent[5:70] - 1.5)
    assert measure.align_samples(samples, sent) == 5
    assert measure.align_samples(samples, sent) != measure.align_samples(-samples, sent)


def test_setup_hold_known_answer():
    data = [0.0, 1.0, 2.0, 3.0]
    capture = [0.3, 1.6, 2.55]
    setup, hold = measure.setup_hold(data, capture)
    assert setup == pytest.approx(0.3)
    assert hold == pytest.approx(0.4)
    setup, hold = measure.setup_hold(data, [0.6, 1.3])
    assert (setup, hold) == (pytest.approx(0.3), pytest.approx(0.4))
    with pytest.raises(measure.MeasureError):
        measure.setup_hold([0.0], capture)


def test_energy_per_bit_known_answer():
    time = numpy.linspace(0, 100e-9, 1001)
    current = numpy.full(time.size, -5e-3)
    energy = measure.energy_per_bit(time, current, 1.2, 10e-9, 90e-9, 2.56e9)
    assert energy == pytest.approx(6e-3 / 2.56e9)
    with pytest.raises(measure.MeasureError):
        measure.energy_per_bit(time, current, 1.2, 10e-9, 200e-9, 2.56e9)
