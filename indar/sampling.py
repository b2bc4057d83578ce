# ----------------------------------------------------------------------------
# sampling.py : sampling instant of each phase code, window and drift
# ----------------------------------------------------------------------------
import numpy

from . import clock_bench, measure, model, noise
from .model import UI

T            = 2 * UI
CODES        = 64
GRID         = 64                       # waveform points a unit interval
SUPPLY_STEP  = 60e-3                    # V either side of the corner's supply for the drift
SUPPLY_RANGE = (1.14, 1.26)             # V, the specified supply, to which the drift's supplies are held
DRIFT_STOP   = clock_bench.CLOCK_DELAY + 12 * T
DRIFT_READ   = 5                        # last rising edges of clkb read at each supply
PAD_PROBES   = ["v(ckpad_p)", "v(ckpad_n)"]
SETTLE_STOP  = 180e-9                  # in band 91 ns into the run at ss and code 0, later where a code moves the duty
PAD_PHASES   = (0.0, T / 4 + T / 256, T / 2 + T / 128, 3 * T / 4 + 3 * T / 256)


class SamplingError(RuntimeError):
    pass


def gray(code):
    """Reflected Gray code of a phase code, as the logic drives the pins phase5..phase0."""
    if not 0 <= code < CODES:
        raise SamplingError(f"phase code {code} lies outside 0 to {CODES - 1}")
    return code ^ (code >> 1)


def wrap(value, period):
    """value moved by whole periods into [-period/2, period/2)."""
    return (numpy.asarray(value, dtype=float) + period / 2) % period - period / 2


# ----------------------------------------------------------------------------
# Sampling instant
# ----------------------------------------------------------------------------
def instants(pad, path, phases, aperture):
    """t(c) = t_pad + d_path + phi(c) + t_ap for every code, against the start of an even symbol
    at the transmitter.

    phases maps each code to phi(c) in seconds against code 0, and must hold every code.
    """
    missing = [code for code in range(CODES) if code not in phases]
    if missing:
        raise SamplingError(f"no phase for codes {missing[:4]}{' ...' if len(missing) > 4 else ''}")
    phi = numpy.array([phases[code] for code in range(CODES)], dtype=float)
    if not numpy.all(numpy.isfinite(phi)) or abs(phi[0]) > 1e-15:
        raise SamplingError("the phases must be finite and code 0 must read zero")
    return pad + path + phi + aperture


def bench_clock_delay(start, pad_lag, period=T):
    """Time of the bench clock's rising crossing at its source, modulo period, that puts its
    crossing at the pads on the start of an even symbol (start plus whole periods).

    pad_lag is the delay from the source's crossing to the pads' crossing.
    """
    if not 0 <= pad_lag < period / 4:
        raise SamplingError(f"a pad lag of {1e12 * pad_lag:.3g} ps is out of range")
    return (start - pad_lag) % period


# ----------------------------------------------------------------------------
# Waveform of the periodic stream
# ----------------------------------------------------------------------------
def waveform(time, response, stream, curve=None, points=GRID):
    """Slicer input of the periodic stream on a grid of UI/points from the start of symbol 0
    at the transmitter, through the large-signal curve where one is given."""
    columns = [model.periodic_received(stream, time, response, step * UI / points) for step in range(points)]
    values = numpy.stack(columns, axis=1).reshape(-1)
    return values if curve is None else curve(values)


def interpolate(values, instants, points=GRID):
    """The waveform linearly interpolated at the instants, periodically over its length."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 * points or values.size % points:
        raise SamplingError("a waveform needs whole unit intervals of points")
    position = numpy.asarray(instants, dtype=float) / (UI / points)
    index = numpy.floor(position).astype(int)
    share = position - index
    return (1 - share) * values[index % values.size] + share * values[(index + 1) % values.size]


def stream_samples(values, instant, points=GRID):
    """The waveform at one instant of every symbol of the period."""
    count = numpy.asarray(values).size // points
    return interpolate(values, instant + UI * numpy.arange(count), points)


def nearest(instant, centre):
    """The instant moved by whole unit intervals to lie within half a UI of centre.

    Both clock phases sample the same unit interval, so an instant and its shift by a UI
    sample the same eye.
    """
    return centre + float(wrap(instant - centre, UI))


# ----------------------------------------------------------------------------
# Window and margins
# ----------------------------------------------------------------------------
def window(optimum, early, late):
    """The instants at which the error-rate estimate crosses its limit either side of the optimum."""
    if early <= 0 or late <= 0:
        raise SamplingError("the window must open on both sides of the optimum")
    return optimum - early, optimum + late


def margins(instant, edges):
    """Distances of an instant from the early and late edges of a window, the instant taken
    within half a UI of the window's centre; a negative distance lies outside."""
    early, late = edges
    if not early < late < early + UI:
        raise SamplingError("the window's edges must rise and span less than a UI")
    placed = nearest(instant, 0.5 * (early + late))
    return placed - early, late - placed


# ----------------------------------------------------------------------------
# Supply drift
# ----------------------------------------------------------------------------
def peak_time(time, response):
    """Time of a pulse response's largest value, by a parabola through it and its neighbours."""
    time, response = numpy.asarray(time, dtype=float), numpy.asarray(response, dtype=float)
    if time.shape != response.shape or time.size < 3:
        raise SamplingError("the peak needs a response of three points or more")
    index = int(numpy.argmax(response))
    if index in (0, time.size - 1):
        raise SamplingError("the response peaks at an end of its time axis")
    before, at, after = response[index - 1:index + 2]
    curvature = before - 2 * at + after
    shift = 0.0 if curvature == 0 else 0.5 * (before - after) / curvature
    return float(time[index] + shift * (time[index + 1] - time[index]))


def drift_supplies(vdd):
    """The corner's supply less and plus SUPPLY_STEP, each held inside the specified range.

    At ss, 1.08 V left the clock receiver without current from its operating point, so the
    slow corner's drift runs from 1.14 V to 1.20 V and the fast corner's from 1.20 V to 1.26 V.
    """
    low, high = max(vdd - SUPPLY_STEP, SUPPLY_RANGE[0]), min(vdd + SUPPLY_STEP, SUPPLY_RANGE[1])
    if high - low < SUPPLY_STEP / 2:
        raise SamplingError(f"a supply of {vdd} V leaves no span for the drift")
    return low, high


def drift(clock_low, clock_high, data_low, data_high, step=2 * SUPPLY_STEP):
    """Move of the sampling instant against the data per 100 mV of supply.

    clock_* are the clock path's delays and data_* the data path's pulse peaks at the low
    and high supply, step apart; positive when the sample moves late against the data.
    """
    if step <= 0:
        raise SamplingError("the supply step must be positive")
    scale = 0.1 / step
    clock, data = (clock_high - clock_low) * scale, (data_high - data_low) * scale
    return {"clock": clock, "data": data, "phase": clock - data}


def drifted(early, late, drift, vdd, supply):
    """Early and late margins of a trained instant after the supply moves from vdd to supply,
    the sample moving against the data by drift (s per 100 mV, positive late)."""
    shift = drift * (supply - vdd) / 0.1
    return early + shift, late - shift


# ----------------------------------------------------------------------------
# Clock path with the interpolator
# ----------------------------------------------------------------------------
def clock_front(code):
    """Termination, interpolator at a set code and bias behind the bench clock, wired as in the lane."""
    pins = " ".join("vdd" if (gray(code) >> bit) & 1 else "0" for bit in range(6))
    unused = ["nb_ctle"] + [f"nb_dac{index}" for index in range(6)]
    loads = "\n".join(f"rnb{index} {net} 0 10k" for index, net in enumerate(unused))
    return f"""rckp ckp ckpad_p 50
rckn ckn ckpad_n 50
xterm ckpad_p ckpad_n ckt_p ckt_n vdd 0 rxterm
cwtp  ckt_p 0 10f
cwtn  ckt_n 0 10f
xpi   ckt_p ckt_n ck_p ck_n {pins} vdd 0 nb_pi clkpi
cwip  ck_p  0 4f
cwin  ck_n  0 4f

* reference current and bias
iref vdd iref 50u
rref vdd iref 1meg
xbias iref vdd 0 nb_ctle nb_clk {' '.join(unused[1:])} nb_pi bias
rnbc nb_ctle 0 10k
{loads}"""


def pad_crossings(wave):
    """Rising differential crossings of the bench clock at the pads."""
    return measure.crossings(wave["time"], wave["v(ckpad_p)"] - wave["v(ckpad_n)"], 0.0)


def pad_lag(wave, start, stop):
    """Mean delay from the bench clock's crossing at its source to its crossing at the pads."""
    source = measure.crossings(wave["time"], wave["v(src)"], 0.0)
    pads = pad_crossings(wave)
    pads = pads[(pads >= start) & (pads <= stop)]
    index = numpy.searchsorted(source, pads, side="right") - 1
    if pads.size < 3 or numpy.any(index < 0):
        raise SamplingError("too few bench clock crossings at the pads")
    return float(numpy.mean(pads - source[index]))


def edge_path(wave, net, start, stop):
    """Mean delay from the pads' crossing to the rise of net through half the supply, over the
    edges between start and stop."""
    time = wave["time"]
    edges = measure.crossings(time, wave[net] - wave["v(vdd)"] / 2, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    pads = pad_crossings(wave)
    index = numpy.searchsorted(pads, edges, side="right") - 1
    if edges.size < 2 or numpy.any(index < 0):
        raise SamplingError(f"too few rising edges of {net} between {1e9 * start:.1f} and {1e9 * stop:.1f} ns")
    return float(numpy.mean(edges - pads[index]))


def settle(ws, code, name, stop=None):
    """The clock settle of the clock bench with the interpolator at a code between the
    termination and the receiver, and the delays from the pads."""
    vdd = ws.corner.vdd
    stop = stop or SETTLE_STOP
    wave = clock_bench.simulate(ws, name, stop, enable=clock_bench.ENABLE, max_step=clock_bench.SETTLE_STEP,
                                probes=clock_bench.PROBES + PAD_PROBES, front=clock_front(code))
    figures = clock_bench.settled(wave, vdd, clock_bench.ENABLE, with_tau=False)
    start = stop - clock_bench.WINDOW * T
    lag = pad_lag(wave, start, stop)
    figures["pad_lag_ps"] = 1e12 * lag
    figures["pad_path_ps"] = figures["path_delay_ps"] - 1e12 * lag
    figures["pad_path_clkb_ps"] = 1e12 * edge_path(wave, "v(clkb_s)", start, stop)
    figures["rise"] = float(numpy.mean([noise.rise_time(wave["time"], wave[net], vdd, noise.CLOCK_EDGES)
                                        for net in ("v(clk_s)", "v(clkb_s)")]))
    return figures


def clkb_path(ws, code, supply, vctl, name):
    """Delay from the pads' crossing to the rise of clkb at the slicers from a short run at a
    supply of its own, vctl held by the bench at the settled value.

    The loop moves only the rising edge of clk, so clkb gives the settled clock path's move with
    the supply. Each supply has its own operating point, because a step of the supply inside one
    run left slow nodes of the interpolator moving by 0.5 ps a cycle at ss. With vctl at its
    reset level instead, clk and clkb stopped at ss and 1.08 V.
    """
    wave = clock_bench.simulate(ws, name, DRIFT_STOP, vdd=supply, enable=0.0, vctl=[(0, vctl), (DRIFT_STOP, vctl)],
                                max_step=clock_bench.SETTLE_STEP, probes=clock_bench.PROBES + PAD_PROBES,
                                front=clock_front(code))
    edges = measure.crossings(wave["time"], wave["v(clkb_s)"] - wave["v(vdd)"] / 2, 0.0)
    if edges.size < DRIFT_READ:
        raise SamplingError(f"{name}: {edges.size} rising edges of clkb, {DRIFT_READ} needed")
    return edge_path(wave, "v(clkb_s)", edges[-DRIFT_READ], DRIFT_STOP)
