# ----------------------------------------------------------------------------
# links.py : synthetic links with eyes of a chosen height
# ----------------------------------------------------------------------------
import numpy

from indar.training import SLICERS, Link, eye_centres, stream_levels

LSB = 2.5e-3
SHAPE = {1: 0.5, 2: 0.25, 3: 0.1, -1: -0.15}     # decaying post-cursors and one pre-cursor


def sampled(outer, spread):
    """Slicer inputs of the periodic stream through a decaying pulse response."""
    amplitude = (2 * stream_levels() - 3) / 3 * outer
    values = amplitude.copy()
    for shift, weight in SHAPE.items():
        values += spread * weight * numpy.roll(amplitude, shift)
    return values


def eyes(values):
    link = Link({0: values}, [LSB] * SLICERS, [0.0] * SLICERS, [0.0] * SLICERS, 0.0, 1)
    return eye_centres(link, 0)[1][:3]


def spread_for(outer, eye):
    """ISI weight that leaves the smallest of the three eyes at the given height (V)."""
    low, high = 0.0, 2.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if eyes(sampled(outer, middle)).min() > eye else (low, middle)
    return 0.5 * (low + high)


def levelled(values, eye):
    """Shift each level's samples, as a compression curve would, so that all three eyes are equal."""
    levels = stream_levels()
    shifts = numpy.concatenate([[0.0], numpy.cumsum(eye - eyes(values))])
    shifted = values + shifts[levels]
    return shifted - shifted.mean()


def synthetic(eye, outer=0.25, noise=0.3e-3, seed=11, boosts=range(8)):
    """A link whose three eyes at every boost have the given height; the boost scales the outer level."""
    levels = {}
    for boost in boosts:
        scaled = outer * (0.7 + 0.05 * boost)
        levels[boost] = levelled(sampled(scaled, spread_for(scaled, eye)), eye)
    return Link(levels, [LSB] * SLICERS, [0.0] * SLICERS, [0.0] * SLICERS, noise, seed)


def routes():
    """Both routes with ordinary open eyes, in the form of the model's file."""
    long_route, short_route = synthetic(0.045, noise=1e-3), synthetic(0.09, outer=0.22, noise=1e-3, seed=12)
    return {"routes": {"long": long_route.to_dict(), "short": short_route.to_dict()}, "generated": "synthetic"}


def phased(link, delay=2.5e-9):
    """The link with a waveform that holds each symbol's level for 0.3 UI and moves to the next in between."""
    from indar.training import CODES, GRID, PATTERN, UI

    moment = numpy.arange(PATTERN * GRID) / GRID - delay / UI
    symbol = numpy.floor(moment).astype(int)
    part = numpy.clip((moment - symbol - 0.3) / 0.4, 0.0, 1.0)
    blend = part * part * (3 - 2 * part)
    waveform = {}
    for boost, values in link.levels.items():
        waveform[boost] = values[symbol % PATTERN] * (1 - blend) + values[(symbol + 1) % PATTERN] * blend
    instants = delay + numpy.arange(CODES) * UI / 32
    return Link(link.levels, link.lsb, link.dac_offset, link.slicer_offset, link.noise, link.seed, waveform, instants)
