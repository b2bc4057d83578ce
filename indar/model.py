# ----------------------------------------------------------------------------
# model.py : peak-distortion link model of the long route
# ----------------------------------------------------------------------------
import numpy
from scipy.special import log_ndtr, logsumexp

UI = 781.25e-12
EDGE = 60e-12              # bench transmitter and clock edges
EMF_OUTER = 0.8            # differential EMF of the outer levels, twice the 0.4 V at the matched load
STEPS_PER_UI = 32
SKEW_LIMIT = 20e-12        # half-width of the sampling window that the phase must tolerate
WINDOW_POINTS = numpy.linspace(-1, 1, 5)
Q_1E12 = 7.03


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
# Large-signal transfer
# ----------------------------------------------------------------------------
class Compression:
    """Static curve from linear slicer-input values to the CTLE's large-signal output.

    An odd cubic, as the differential stage's symmetry gives, is fitted by least squares to
    the four level means of a staircase against their linear values, and continues along
    its end tangents beyond the outer levels. error is its largest departure from a mean,
    as a share of that mean.
    """

    def __init__(self, linear, measured):
        linear, measured = numpy.asarray(linear, dtype=float), numpy.asarray(measured, dtype=float)
        if linear.shape != (4,) or measured.shape != (4,):
            raise ValueError("the curve needs four linear values and four level means")
        if not (numpy.all(numpy.isfinite(linear)) and numpy.all(numpy.isfinite(measured))):
            raise ValueError("the curve's points must be finite")
        if numpy.any(numpy.diff(linear) <= 0) or numpy.any(numpy.diff(measured) <= 0):
            raise ValueError(f"levels {measured.tolist()} against {linear.tolist()} do not rise")
        self.linear, self.measured = linear, measured
        (cubic, gain), *_ = numpy.linalg.lstsq(numpy.column_stack([linear ** 3, linear]), measured, rcond=None)
        self.coefficients = numpy.array([cubic, 0.0, gain, 0.0])
        slope = numpy.polyder(self.coefficients)
        if numpy.any(numpy.polyval(slope, numpy.linspace(linear[0], linear[-1], 201)) <= 0):
            raise ValueError("the cubic fitted to the level means is not monotonic")
        self.ends = numpy.polyval(slope, linear[[0, -1]])
        self.error = float(numpy.max(numpy.abs(numpy.polyval(self.coefficients, linear) / measured - 1)))

    def __call__(self, values):
        values = numpy.asarray(values, dtype=float)
        low, high = self.linear[0], self.linear[-1]
        inside = numpy.polyval(self.coefficients, numpy.clip(values, low, high))
        below = numpy.polyval(self.coefficients, low) + self.ends[0] * (values - low)
        above = numpy.polyval(self.coefficients, high) + self.ends[1] * (values - high)
        return numpy.where(values < low, below, numpy.where(values > high, above, inside))


# ----------------------------------------------------------------------------
# Eyes
# ----------------------------------------------------------------------------
def worst_eye(values, before=4, curve=None):
    """EH = (2A/3) h0 - 2A sum |h_k| for outer EMF A; a curve maps the edges of each eye."""
    main = values[before]
    rest = numpy.abs(numpy.delete(values, before)).sum()
    if curve is None:
        return (2 * EMF_OUTER / 3) * main - 2 * EMF_OUTER * rest
    centres = level_volts(range(4)) * main
    lower_tops = curve(centres[:3] + EMF_OUTER * rest)
    upper_bottoms = curve(centres[1:] - EMF_OUTER * rest)
    return float((upper_bottoms - lower_tops).min())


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


def best_phase(time, response, levels, window, steps=STEPS_PER_UI, skew=SKEW_LIMIT, curve=None):
    """Sampling delay after the symbol start at the transmitter, in 1/32 UI steps around the peak,
    whose smallest eye over the offsets -skew..+skew is largest on the window's symbols."""
    peak = time[numpy.argmax(response)]
    best = None
    for offset in range(-steps, steps + 1):
        tau = peak + offset * UI / steps
        guarded = min(eye_at(time, response, levels, window, tau + shift, curve)[0].min()
                      for shift in skew * WINDOW_POINTS)
        if best is None or guarded > best["guarded"]:
            heights, middles = eye_at(time, response, levels, window, tau, curve)
            best = {"tau": tau, "eye": heights.min(), "guarded": guarded, "heights": heights, "thresholds": middles}
    return best


def eye_at(time, response, levels, window, tau, curve=None):
    start, stop = window
    values = received(levels, time, response, tau)[start:stop]
    if curve is not None:
        values = curve(values)
    return pattern_eye(values, levels[start:stop])


def margins(time, response, levels, window, tau, floor, curve=None, reach=UI, step=1e-12):
    """Early and late offsets from tau at which the smallest eye first falls to floor.

    Each is found by linear interpolation on a grid of step. An eye at or below floor at tau
    gives (0, 0), and one that stays above floor out to reach raises.
    """
    smallest = lambda shift: eye_at(time, response, levels, window, tau + shift, curve)[0].min()
    if smallest(0.0) <= floor:
        return 0.0, 0.0
    found = []
    for sign in (-1, 1):
        previous, shift = smallest(0.0), 0.0
        while True:
            shift += step
            if shift > reach:
                raise ValueError(f"the eye stays above {floor:.4g} V out to {reach:.3g} s")
            current = smallest(sign * shift)
            if current <= floor:
                found.append(shift - step * (floor - current) / (previous - current))
                break
            previous = current
    return found[0], found[1]


def dac_code(threshold, lsb, offset):
    """The code whose DAC output lies nearest the threshold, inside the 8-bit range."""
    code = int(numpy.rint((threshold - offset) / lsb))
    return max(-128, min(127, code))


# ----------------------------------------------------------------------------
# Kickback
# ----------------------------------------------------------------------------
def kickback_pull(edge_lsb, aperture_lsb):
    """Share k by which the slicers' kickback pulls the slicer inputs towards zero within the
    aperture delay, from the in-situ threshold step read at the clock edge and one aperture
    delay later on the same decisions: k = 1 - step_aperture / step_edge.

    Each slicer's differential kick follows its own overdrive, so the three slicers of a
    phase, with thresholds placed about zero, pull every input by nearly the same share.
    """
    if not (edge_lsb > 0 and aperture_lsb > 0):
        raise ValueError("both threshold steps must be positive")
    pull = 1 - aperture_lsb / edge_lsb
    if abs(pull) >= 0.5:
        raise ValueError(f"a kickback pull of {100 * pull:.3g} % is out of range")
    return float(pull)


def kicked(values, pull):
    """Slicer inputs one aperture delay after the clock edge, y (1 - k)."""
    return (1 - pull) * numpy.asarray(values, dtype=float)


# ----------------------------------------------------------------------------
# Error-rate estimate
# ----------------------------------------------------------------------------
def log_error_rate(values, levels, thresholds, sigma):
    """log10 of the bit error rate estimated for sampled values with Gaussian noise of sigma
    (one figure, or one for each sample) against three thresholds.

    Gray coding turns each slicer error between adjacent levels into one of the symbol's two bits.
    """
    values, levels = numpy.asarray(values, dtype=float), numpy.asarray(levels, dtype=int)
    thresholds = numpy.asarray(thresholds, dtype=float)
    sigma = numpy.broadcast_to(numpy.asarray(sigma, dtype=float), values.shape)
    if values.ndim != 1 or values.shape != levels.shape or values.size == 0:
        raise ValueError("the values and levels must be equal vectors")
    if thresholds.shape != (3,) or numpy.any(numpy.diff(thresholds) <= 0):
        raise ValueError("the three thresholds must rise")
    if not numpy.all(sigma > 0) or not numpy.all(numpy.isfinite(values)):
        raise ValueError("the noise must be positive and the values finite")
    terms = []
    for index, threshold in enumerate(thresholds):
        distance = numpy.where(levels > index, values - threshold, threshold - values)
        terms.append(log_ndtr(-distance / sigma))
    return float((logsumexp(numpy.concatenate(terms)) - numpy.log(2 * values.size)) / numpy.log(10))


def q_factor(rate):
    """The Q at which one Gaussian tail holds the rate, 7.03 for 1e-12."""
    from scipy.special import ndtri
    if not 0 < rate < 0.5:
        raise ValueError("the rate must lie between 0 and 0.5")
    return float(-ndtri(rate))


def rate_at(time, response, levels, tau, thresholds, noise, jitter, curve=None, step=1e-12):
    """log10 of the error-rate estimate at tau on the periodic stream of levels.

    The jitter enters through each sample's slope, as noise of slope times jitter.
    """
    def sampled(instant):
        values = periodic_received(levels, time, response, instant)
        return values if curve is None else curve(values)

    values = sampled(tau)
    slope = (sampled(tau + step) - sampled(tau - step)) / (2 * step)
    sigma = numpy.sqrt(noise ** 2 + (slope * jitter) ** 2)
    return log_error_rate(values, levels, thresholds, sigma)


def open_width(offsets, log_rates, limit=-12.0):
    """Early and late offsets around offset 0 at which the log rate rises to limit.

    The offsets must hold 0; a rate above the limit at 0 gives (0, 0), and an opening that
    reaches the end of the offsets raises.
    """
    offsets, log_rates = numpy.asarray(offsets, dtype=float), numpy.asarray(log_rates, dtype=float)
    if offsets.ndim != 1 or offsets.shape != log_rates.shape or numpy.any(numpy.diff(offsets) <= 0):
        raise ValueError("the offsets must rise and match the rates")
    centre = numpy.flatnonzero(numpy.isclose(offsets, 0.0, atol=1e-15))
    if centre.size != 1:
        raise ValueError("the offsets must hold 0 exactly once")
    centre = int(centre[0])
    if log_rates[centre] >= limit:
        return 0.0, 0.0
    edges = []
    for direction in (-1, 1):
        index = centre
        while log_rates[index] < limit:
            index += direction
            if index < 0 or index >= offsets.size:
                raise ValueError("the opening reaches the end of the swept offsets")
        inside, outside = index - direction, index
        share = (limit - log_rates[inside]) / (log_rates[outside] - log_rates[inside])
        edges.append(abs(offsets[inside] + share * (offsets[outside] - offsets[inside])))
    return edges[0], edges[1]
