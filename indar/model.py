# ----------------------------------------------------------------------------
# model.py : peak-distortion link model of the long route
# ----------------------------------------------------------------------------
import numpy

UI = 781.25e-12
EDGE = 60e-12              # bench transmitter and clock edges
EMF_OUTER = 0.8            # differential EMF of the outer levels, twice the 0.4 V at the matched load
STEPS_PER_UI = 32


def level_volts(levels, outer=EMF_OUTER):
    """PAM4 levels 0..3 to a in {-3, -1, 1, 3} * A/3."""
    return (2 * numpy.asarray(levels, dtype=float) - 3) * outer / 3


# ----------------------------------------------------------------------------
# Pulse response
# ----------------------------------------------------------------------------
def pulse_spectrum(frequency, width=UI, rise=EDGE):
    """A trapezoid of the given 50% width and linear edges, centred at width/2."""
    frequency = numpy.asarray(frequency, dtype=float)
    return width * numpy.sinc(frequency * width) * numpy.sinc(frequency * rise) * numpy.exp(-1j * numpy.pi * frequency * width)


def pulse_response(frequency, transfer, width=UI, rise=EDGE):
    """h(t) of one unit symbol through the transfer, sampled at 1/(N df).

    frequency must be the grid df, 2 df, ... N/2 df; DC is taken from the lowest point.
    """
    frequency, transfer = numpy.asarray(frequency, float), numpy.asarray(transfer, complex)
    if frequency.ndim != 1 or frequency.shape != transfer.shape or frequency.size < 16:
        raise ValueError("the transfer needs a frequency grid of 16 points or more")
    step = frequency[0]
    if not numpy.allclose(numpy.diff(frequency), step, rtol=1e-6):
        raise ValueError("the frequency grid must be df, 2 df, 3 df, ...")
    spectrum = numpy.concatenate([[abs(transfer[0])], transfer]) * pulse_spectrum(numpy.concatenate([[0.0], frequency]), width, rise)
    count = 2 * frequency.size
    dt = 1.0 / (count * step)
    response = numpy.fft.irfft(spectrum, n=count) / dt
    return numpy.arange(count) * dt, response


def cursors(time, response, tau, before=4, after=24):
    """h(tau + k UI) for k = -before .. after."""
    instants = tau + UI * numpy.arange(-before, after + 1)
    return numpy.interp(instants, time, response, left=0.0, right=0.0)


# ----------------------------------------------------------------------------
# Eyes
# ----------------------------------------------------------------------------
def worst_eye(values, before=4):
    """EH = (2A/3) h0 - 2A sum |h_k|, for outer EMF A."""
    main = values[before]
    rest = numpy.abs(numpy.delete(values, before)).sum()
    return (2 * EMF_OUTER / 3) * main - 2 * EMF_OUTER * rest


def received(levels, time, response, tau):
    """Sampled values y_s = sum_j a_j h((s - j) UI + tau) for every symbol s."""
    amplitude = level_volts(levels)
    count = amplitude.size
    index = numpy.arange(count)
    lags = (index[:, None] - index[None, :]) * UI + tau
    kernel = numpy.interp(lags, time, response, left=0.0, right=0.0)
    return kernel @ amplitude


def periodic_received(levels, time, response, tau):
    """Steady-state sampled values of a stream that repeats the given symbols without end.

    Every cursor of the response is folded onto the period, so y_s = sum_k h(tau + k UI) a_((s - k) mod N).
    """
    amplitude = level_volts(levels)
    count = amplitude.size
    first, last = int(numpy.ceil(-tau / UI)), int(numpy.floor((time[-1] - tau) / UI))
    shifts = numpy.arange(first, last + 1)
    weights = numpy.interp(tau + shifts * UI, time, response)
    folded = numpy.zeros(count)
    numpy.add.at(folded, shifts % count, weights)
    index = numpy.arange(count)
    return folded[(index[:, None] - index[None, :]) % count] @ amplitude


def pattern_eye(values, levels):
    """Openings and midpoints of the three eyes of sampled values by sent level."""
    values, levels = numpy.asarray(values, float), numpy.asarray(levels, int)
    heights, middles = [], []
    for lower in range(3):
        below, above = values[levels == lower], values[levels == lower + 1]
        if not below.size or not above.size:
            raise ValueError("a level is missing from the symbols")
        heights.append(above.min() - below.max())
        middles.append(0.5 * (above.min() + below.max()))
    return numpy.array(heights), numpy.array(middles)


def best_phase(time, response, levels, window, steps=STEPS_PER_UI):
    """Sampling delay after the symbol start at the transmitter, in 1/32 UI steps,
    that maximises the smallest eye of the window's symbols."""
    peak = time[numpy.argmax(response)]
    start, stop = window
    best = None
    for offset in range(-steps, steps + 1):
        tau = peak + offset * UI / steps
        values = received(levels, time, response, tau)[start:stop]
        heights, middles = pattern_eye(values, levels[start:stop])
        if best is None or heights.min() > best["eye"]:
            best = {"tau": tau, "eye": heights.min(), "heights": heights, "thresholds": middles}
    return best


def eye_at(time, response, levels, window, tau):
    start, stop = window
    values = received(levels, time, response, tau)[start:stop]
    return pattern_eye(values, levels[start:stop])


def dac_code(threshold, lsb, offset):
    """The code whose DAC output lies nearest the threshold, inside the 8-bit range."""
    code = int(numpy.rint((threshold - offset) / lsb))
    return max(-128, min(127, code))
