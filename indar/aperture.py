# ----------------------------------------------------------------------------
# aperture.py : slicer aperture delay and in-situ threshold transfer
# ----------------------------------------------------------------------------
import numpy

from . import measure, spice
from .model import EDGE

T              = 1562.5e-12
CLOCK_START    = 1e-9
CLOCK_SOURCE   = 100           # ohm
RISE_SHARE     = 0.6           # 20 to 80% rise of a linear edge, as a share of the edge
STEP_EDGE      = 20e-12
STEP_AMPLITUDE = 25e-3         # V differential either side of zero
STEP_OFFSETS   = numpy.arange(-80e-12, 81e-12, 5e-12)
DATA_SOURCE    = 370           # ohm, the CTLE's load resistor
READ_AFTER     = 0.9 * T       # decisions are read just before the next edge
CODES          = (-30, 0, 30)
PHASES         = (("e", "clk"), ("o", "clkb"))
RAMP_STEP      = 10e-3         # V at the slicer inputs per clock cycle, 5 mV between the phases
RAMP_SETTLE    = 2             # cycles at the low end before the ramp
STEP_RATIO     = (1.0, 1.45)   # threshold step against the DAC's own step, 1.18 to 1.22 at tt and ss
OFFSET_REACH   = 10e-3         # V either side of the DAC's own code-0 output


class ApertureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def flip_point(inputs, decisions):
    """Input at which rising inputs turn the decisions from 0 to 1: midway between the
    highest input decided 0 and the lowest decided 1 above it."""
    inputs, decisions = numpy.asarray(inputs, dtype=float), numpy.asarray(decisions, dtype=bool)
    if inputs.ndim != 1 or inputs.shape != decisions.shape or inputs.size < 4:
        raise ApertureError("a flip point needs four or more inputs with a decision each")
    if decisions.all() or not decisions.any():
        raise ApertureError("the decisions never change")
    order = numpy.argsort(inputs)
    inputs, decisions = inputs[order], decisions[order]
    ones = numpy.flatnonzero(decisions)
    zeros = numpy.flatnonzero(~decisions)
    if ones[0] == 0 or zeros[-1] == inputs.size - 1:
        raise ApertureError("the decisions are not 0 at the low end and 1 at the high end")
    return float(0.5 * (inputs[zeros[-1]] + inputs[ones[0]]))


def decisions_at(time, output, edges, vdd):
    """Each decision, read READ_AFTER its clock edge."""
    return measure.sample(time, output, numpy.asarray(edges) + READ_AFTER) > vdd / 2


def fit_transfer(codes, thresholds):
    """Threshold step, offset at code 0 and both ends of the 8-bit range, by a straight-line fit."""
    codes, thresholds = numpy.asarray(codes, dtype=float), numpy.asarray(thresholds, dtype=float)
    if codes.shape != thresholds.shape or codes.size < 2 or numpy.unique(codes).size < 2:
        raise ApertureError("the transfer needs thresholds at two or more codes")
    lsb, offset = numpy.polyfit(codes, thresholds, 1)
    if lsb <= 0:
        raise ApertureError(f"the threshold falls as the code rises ({1e3 * lsb:.3g} mV a code)")
    return {"lsb": float(lsb), "offset": float(offset), "low": float(offset - 128 * lsb), "high": float(offset + 127 * lsb)}


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def clock_edge(rise):
    """Length of the linear source edge whose 20 to 80% rise is the given one."""
    if not 0 < rise < T / 4:
        raise ApertureError(f"a slicer clock rise of {1e12 * rise:.3g} ps is out of range")
    return rise / RISE_SHARE


def clock_sources(vdd, rise):
    """Both slicer clocks, with edges as slow as the lane's clock at the slicers (rise, 20 to 80%).

    The aperture delay follows the edge, by 9 ps between a 28 ps and a 98 ps rise at tt.
    """
    edge = clock_edge(rise)
    half = T / 2 - edge
    return f"""vclk  clk_src  0 pulse(0 {vdd} {CLOCK_START:.4e} {edge:.4e} {edge:.4e} {half:.5e} {T:.5e})
vclkb clkb_src 0 pulse({vdd} 0 {CLOCK_START:.4e} {edge:.4e} {edge:.4e} {half:.5e} {T:.5e})
rclk  clk_src  clk  {CLOCK_SOURCE}
rclkb clkb_src clkb {CLOCK_SOURCE}"""


def step_points(rise, offsets=STEP_OFFSETS, amplitude=STEP_AMPLITUDE):
    """Differential input that rests at -amplitude and steps up offsets[k] after clock edge k."""
    points = [(0.0, -amplitude)]
    middle = CLOCK_START + clock_edge(rise) / 2
    for cycle, offset in enumerate(offsets):
        edge = middle + cycle * T
        step = edge + offset - STEP_EDGE / 2
        fall = edge + 0.75 * T
        points += [(step, -amplitude), (step + STEP_EDGE, amplitude), (fall, amplitude), (fall + STEP_EDGE, -amplitude)]
    return points


def aperture_deck(ws, vcm, rise):
    points = step_points(rise)
    stop = points[-1][0] + T
    positive = " ".join(f"{time:.5e} {vcm + value / 2:.6f}" for time, value in points)
    negative = " ".join(f"{time:.5e} {vcm - value / 2:.6f}" for time, value in points)
    return f"""INDAR slicer aperture
{ws.preamble()}
vdd   vdd 0 {{vdd}}
{clock_sources("{vdd}", rise)}

* data from the CTLE's load resistance, threshold from the DAC's
vdp   dsrc_p 0 pwl({positive})
vdn   dsrc_n 0 pwl({negative})
rdp   dsrc_p in_p {DATA_SOURCE}
rdn   dsrc_n in_n {DATA_SOURCE}
vref  vref 0 {vcm}
rrp   vref ref_p 3.9k
rrn   vref ref_n 3.9k
crp   ref_p 0 200f
crn   ref_n 0 200f

xs    in_p in_n ref_p ref_n clk q qb vdd 0 slicer
cq    q  0 5f
cqb   qb 0 5f

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 2p {stop:.5e} 0 10p
let input = v(in_p) - v(in_n)
wrdata aperture.txt v(clk) input v(q) v(xs.latch_p) v(xs.latch_n)
.endc
.end
"""


def windows(codes, lsb, offset, ratio=STEP_RATIO, reach=OFFSET_REACH):
    """Ranges of slicer input that hold each code's threshold, for a threshold step between
    ratio times the DAC's own step lsb, merged where they overlap."""
    spans = []
    for code in codes:
        ends = sorted(offset + code * lsb * factor for factor in ratio)
        spans.append([ends[0] - reach, ends[1] + reach])
    spans.sort()
    merged = [spans[0]]
    for low, high in spans[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def ramp_points(spans, gain, step=RAMP_STEP):
    """EMF that leaves zero after the operating point, so the coupling capacitors start at
    zero, rests below the first window, and crosses each window at step a cycle and each
    gap between windows in one cycle. gain is the EMF to slicer-input gain."""
    if gain <= 0 or not spans:
        raise ApertureError("the ramp needs a positive gain and one window or more")
    start = CLOCK_START + RAMP_SETTLE * T
    points = [(0.0, 0.0), (CLOCK_START, 0.0), (CLOCK_START + T, spans[0][0] / gain), (start, spans[0][0] / gain)]
    time = start
    for index, (low, high) in enumerate(spans):
        if index:
            time += T
            points.append((time, low / gain))
        time += numpy.ceil((high - low) / step) * T
        points.append((time, high / gain))
    points.append((time + T, spans[-1][1] / gain))
    return points


def threshold_deck(ws, boost, points, rise, codes=CODES):
    """Termination, CTLE at the boost and the lane's wire into six slicers, three on each
    clock phase with their own DACs at the codes, while the bench transmitter ramps through
    every threshold."""
    positive = " ".join(f"{time:.5e} {0.6 + value / 2:.6f}" for time, value in points)
    negative = " ".join(f"{time:.5e} {0.6 - value / 2:.6f}" for time, value in points)
    bits = ["vdd" if (boost >> bit) & 1 else "0" for bit in range(3)]
    slicers = []
    for phase, clock in PHASES:
        for index, code in enumerate(codes):
            word = " ".join("vdd" if ((code & 0xFF) >> bit) & 1 else "0" for bit in range(8))
            slicers += [f"xdac{phase}{index} {word} vcm r{phase}{index}_p r{phase}{index}_n vdd 0 nb{phase}{index} sdac",
                        f"xs{phase}{index} slc_p slc_n r{phase}{index}_p r{phase}{index}_n {clock} q{phase}{index} qb{phase}{index} vdd 0 slicer",
                        f"cq{phase}{index} q{phase}{index} 0 5f"]
    outputs = " ".join(f"v(q{phase}{index})" for phase, _ in PHASES for index in range(len(codes)))
    return f"""INDAR threshold transfer in situ
{ws.preamble()}
vdd   vdd 0 {{vdd}}
iref  vdd iref 50u
rref  vdd iref 1meg
xbias iref vdd 0 nbc nbk nbe0 nbe1 nbe2 nbo0 nbo1 nbo2 nbpi bias
rnbk  nbk 0 10k
rnbpi nbpi 0 10k
{clock_sources("{vdd}", rise)}

* bench transmitter, straight to the pads
vtxp  txp 0 pwl({positive})
vtxn  txn 0 pwl({negative})
{spice.transmitter('pad_p', 'pad_n')}
xterm pad_p pad_n in_p in_n vdd 0 rxterm
xctle in_p in_n ctle_p ctle_n vcm {" ".join(bits)} 0 vdd 0 nbc ctle

* CTLE output to the slicers, as in the lane
rwdp  ctle_p slc_p 20
rwdn  ctle_n slc_n 20
cwdp1 ctle_p 0 15f
cwdn1 ctle_n 0 15f
cwdp2 slc_p  0 15f
cwdn2 slc_n  0 15f

{chr(10).join(slicers)}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 5p {points[-1][0]:.5e} 0 10p
let input = v(slc_p) - v(slc_n)
wrdata thresholds.txt v(clk) v(clkb) input {outputs}
.endc
.end
"""


def _table(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = spice.read_table(path, header=True)
    except (OSError, ValueError) as error:
        raise ApertureError(f"{path} is unreadable: {error}") from None
    if data.shape[1] != len(names):
        raise ApertureError(f"{path} has {data.shape[1]} columns under {len(names)} names")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def aperture(ws, rise, vcm=0.82):
    """Aperture delay (input zero crossing that balances the decision, after the clock's
    mid-rail crossing) and the time from the clock edge to the first latch node at mid-rail,
    for a clock of the given 20 to 80% rise."""
    vdd = ws.corner.vdd
    ws.run("slicer_aperture", aperture_deck(ws, vcm, rise))
    wave = _table(ws.folder / "aperture.txt")
    time = wave["time"]
    edges = measure.crossings(time, wave["v(clk)"], vdd / 2, rising=True)
    if edges.size < STEP_OFFSETS.size:
        raise ApertureError(f"{edges.size} clock edges for {STEP_OFFSETS.size} steps")
    edges = edges[:STEP_OFFSETS.size]
    steps = measure.crossings(time, wave["input"], 0.0, rising=True)
    following = numpy.searchsorted(steps, edges - T / 2)
    if numpy.any(following >= steps.size):
        raise ApertureError("a cycle has no input step")
    offsets = steps[following] - edges
    decided = decisions_at(time, wave["v(q)"], edges, vdd)

    # An early step is seen as a high input, so the decision falls from 1 to 0 as the
    # step moves later; the flip is found on the reversed sense.
    delay = flip_point(offsets, ~decided)
    latch = numpy.minimum(wave["v(xs.latch_p)"], wave["v(xs.latch_n)"])
    falls = measure.crossings(time, latch, vdd / 2, rising=False)
    after = numpy.searchsorted(falls, edges)
    if numpy.any(after >= falls.size):
        raise ApertureError("a latch node stays above mid-rail after a clock edge")
    integration = float(numpy.mean(falls[after] - edges))
    return {"aperture": delay, "integration": integration}


def thresholds(ws, boost, guide, gain, delay, rise, codes=CODES):
    """Threshold at the slicer inputs of each DAC code, with the CTLE driving six slicers.

    guide holds the DAC's own step and code-0 output, which place the ramp's windows, and
    gain is the static EMF to slicer-input gain. Each threshold pools the decisions of both
    phases. It is read on the input at the clock edge, before the slicers' kickback, which is
    the frame of the link model's levels, and on the input one aperture delay (delay) later,
    which is the frame of the lane's eye. A threshold outside its window is still found, on
    the coarser samples of a gap. The clocks rise as the lane's do (rise, 20 to 80%).
    """
    vdd = ws.corner.vdd
    spans = windows(codes, guide["lsb"], guide["offset"])
    ws.run("dac_in_situ", threshold_deck(ws, boost, ramp_points(spans, gain), rise, codes))
    wave = _table(ws.folder / "thresholds.txt")
    needed = ["time", "input", *(f"v({clock})" for _, clock in PHASES),
              *(f"v(q{phase}{index})" for phase, _ in PHASES for index in range(len(codes)))]
    missing = [name for name in needed if name not in wave]
    if missing:
        raise ApertureError(f"the threshold ramp wrote no {', '.join(missing)}")
    time = wave["time"]
    start = CLOCK_START + RAMP_SETTLE * T
    edges = {}
    for phase, clock in PHASES:
        found = measure.crossings(time, wave[f"v({clock})"], vdd / 2, rising=True)
        edges[phase] = found[(found > start) & (found + READ_AFTER < time[-1])]
    if min(times.size for times in edges.values()) < 4:
        raise ApertureError("the threshold ramp holds too few clock edges")

    frames = {}
    for frame, shift in (("edge", 0.0), ("aperture", delay)):
        values = []
        for index in range(len(codes)):
            inputs = numpy.concatenate([measure.sample(time, wave["input"], edges[phase] + shift) for phase, _ in PHASES])
            decided = numpy.concatenate([decisions_at(time, wave[f"v(q{phase}{index})"], edges[phase], vdd) for phase, _ in PHASES])
            values.append(flip_point(inputs, decided))
        frames[frame] = fit_transfer(codes, values)
        frames[frame].update(thresholds=values, codes=list(codes))
    transfer = dict(frames["edge"])
    transfer["aperture_frame"] = frames["aperture"]
    return transfer
