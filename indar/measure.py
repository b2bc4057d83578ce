# ----------------------------------------------------------------------------
# measure.py : waveform measurements of the lane run
# ----------------------------------------------------------------------------
import numpy

from . import symbols


class MeasureError(ValueError):
    pass


def trace(time, value):
    time, value = numpy.asarray(time, dtype=float), numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs equal time and value vectors of two points or more")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise MeasureError("a waveform holds a non-finite value")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time runs backwards in a waveform")
    return time, value


def crossings(time, value, level, rising=True):
    """Times at which the waveform crosses level, by linear interpolation."""
    time, value = trace(time, value)
    above = value >= level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    first, second = value[index], value[index + 1]
    share = (level - first) / (second - first)
    return time[index] + share * (time[index + 1] - time[index])


def sample(time, value, instants):
    time, value = trace(time, value)
    instants = numpy.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the waveform")
    return numpy.interp(instants, time, value)


# ----------------------------------------------------------------------------
# Demultiplexed symbols
# ----------------------------------------------------------------------------
def demux_thermometer(even, odd):
    """Thermometer rows (t0 t1 t2) in symbol order from the words launched at each clk320 edge.

    even and odd are arrays (cycles, 3, 2) of decisions: slicer low/middle/high, q0/q1.
    Each word holds even q0, odd q0, even q1, odd q1 in time order.
    """
    even, odd = numpy.asarray(even, dtype=int), numpy.asarray(odd, dtype=int)
    if even.shape != odd.shape or even.ndim != 3 or even.shape[1:] != (3, 2):
        raise MeasureError("demux words need equal (cycles, 3, 2) arrays for both phases")
    ordered = numpy.stack([even[:, :, 0], odd[:, :, 0], even[:, :, 1], odd[:, :, 1]], axis=1)
    return ordered.reshape(-1, 3)


def thermometer_bits(thermo):
    thermo = numpy.asarray(thermo, dtype=int)
    if thermo.ndim != 2 or thermo.shape[1] != 3:
        raise MeasureError("thermometer rows need three decisions each")
    return symbols.thermometer_to_bits(thermo[:, 0], thermo[:, 1], thermo[:, 2])


def compare(sent_bits, received_bits, first, count, search=16):
    """Bit errors of the received stream against sent bits first..first+count-1.

    The received stream is aligned in whole symbols (two bits); the shift with the
    fewest errors is taken, among those that cover the whole compared window.
    """
    sent, received = numpy.asarray(sent_bits, dtype=int), numpy.asarray(received_bits, dtype=int)
    if count <= 0 or first < 0 or first + count > sent.size or first % 2 or count % 2:
        raise MeasureError("the compared window must lie inside the sent bits on symbol boundaries")
    window = sent[first:first + count]
    best = None
    for shift in range(-2 * search, 2 * search + 1, 2):
        start = first + shift
        if start < 0 or start + count > received.size:
            continue
        errors = int(numpy.count_nonzero(received[start:start + count] != window))
        if best is None or errors < best[0]:
            best = (errors, shift)
    if best is None:
        raise MeasureError("no alignment covers the compared window")
    return {"bit_errors": best[0], "bits_compared": count, "shift_bits": best[1]}


# ----------------------------------------------------------------------------
# Eye at the slicer inputs
# ----------------------------------------------------------------------------
def eye_heights(samples, levels):
    """The three vertical openings between adjacent levels of sampled values."""
    samples, levels = numpy.asarray(samples, dtype=float), numpy.asarray(levels, dtype=int)
    if samples.shape != levels.shape or samples.ndim != 1:
        raise MeasureError("samples and levels differ in shape")
    heights = []
    for lower in range(3):
        below, above = samples[levels == lower], samples[levels == lower + 1]
        if not below.size or not above.size:
            raise MeasureError(f"level {lower if not below.size else lower + 1} never occurs")
        heights.append(float(above.min() - below.max()))
    return heights


def align_samples(samples, sent_levels, search=24):
    """Shift between sampling instants and sent symbols, by the best correlation.

    Returns k such that sample i belongs to sent symbol i + k.
    """
    samples, sent = numpy.asarray(samples, dtype=float), numpy.asarray(sent_levels, dtype=float)
    if samples.size < 8 or sent.size < 8:
        raise MeasureError("too few samples to align")
    best = None
    for shift in range(-search, search + 1):
        index = numpy.arange(samples.size) + shift
        valid = (index >= 0) & (index < sent.size)
        if valid.sum() < min(samples.size, sent.size) // 2:
            continue
        score = numpy.corrcoef(samples[valid], sent[index[valid]])[0, 1]
        if best is None or score > best[0]:
            best = (score, shift)
    if best is None:
        raise MeasureError("no shift overlaps the sent symbols")
    return best[1]


# ----------------------------------------------------------------------------
# Demultiplexer setup and hold
# ----------------------------------------------------------------------------
def setup_hold(data_edges, capture_edges):
    """Smallest time from a data edge to the next capture, and from a capture to the next data edge."""
    data, capture = numpy.sort(numpy.asarray(data_edges, float)), numpy.sort(numpy.asarray(capture_edges, float))
    if data.size < 2 or capture.size < 2:
        raise MeasureError("setup and hold need two data edges and two captures or more")
    setups, holds = [], []
    for instant in capture:
        before, after = data[data <= instant], data[data > instant]
        if before.size and after.size:
            setups.append(instant - before[-1])
            holds.append(after[0] - instant)
    if not setups:
        raise MeasureError("no capture lies between two data edges")
    return float(min(setups)), float(min(holds))


def energy_per_bit(time, supply_current, volts, start, stop, bit_rate):
    """Mean supply power over the window, divided by the bit rate, in joules."""
    time, current = trace(time, supply_current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the energy window lies outside the run")
    inside = (time >= start) & (time <= stop)
    grid = numpy.concatenate([[start], time[inside], [stop]])
    values = numpy.interp(grid, time, current)
    charge = numpy.trapezoid(values, grid)
    return abs(volts * charge / (stop - start)) / bit_rate
