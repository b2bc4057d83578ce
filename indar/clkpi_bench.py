# ----------------------------------------------------------------------------
# clkpi_bench.py : phase interpolator bench, every code into clkrx
# ----------------------------------------------------------------------------
import argparse
import re
import sys
import weakref

import numpy

from . import spice
from .clock_bench import CLOCK_DELAY, CLOCK_EMF, T, clock_load, enable_source, supply_source
from .measure import MeasureError, crossings
from .model import EDGE

CODES         = 64
HALF          = CODES // 2    # codes run for phi(c), the rest lie half a period on
HOLD          = 3             # periods a code in the sweep
LONG_HOLD     = 5             # after the steps that switch the widest devices
LONG_CODES    = (16, 48)      # and the last step, 63 to 0
LEAD          = 3             # periods at the first code before the first step
CODE_EDGE     = 50e-12        # rise and fall of the code pins
SETTLE_BAND   = 2e-12
SUPPLY_CODES  = (0, 16, 32, 48)
SUPPLY_HOLD   = 3
SUPPLY_LOW    = 1.14
SUPPLY_HIGH   = 1.26
PRINT_STEP    = 2e-12
MAX_STEP      = 20e-12
SHORT         = 0.75          # crossing interval, in periods, below which a crossing is extra
LONG          = 1.5           # and above which one is missing
NOISE_LOW     = 1e6
NOISE_HIGH    = 20e9
JITTER_CODES  = (0,)


class PhaseError(MeasureError):
    pass


# ----------------------------------------------------------------------------
# Code and schedule
# ----------------------------------------------------------------------------
def gray(code):
    """Reflected Gray code of a code, as on the phase pins."""
    if not 0 <= code < CODES:
        raise PhaseError(f"code {code} lies outside 0..{CODES - 1}")
    return code ^ (code >> 1)


def sweep_codes():
    """Every code up and back to 0, so 63 to 0 is one more step."""
    return list(range(CODES)) + [0]


def schedule(codes, hold=HOLD, lead=LEAD, start=CLOCK_DELAY):
    """Start time of each code's segment and the end of the last one.

    hold is the periods of every code, or a list with one entry a code; the first
    segment holds the lead periods in its place. Steps fall a quarter period after a bench
    clock rising edge, away from the edges that the phase measurement reads.
    """
    if not codes:
        raise PhaseError("no codes to schedule")
    holds = list(hold) if isinstance(hold, (list, tuple)) else [hold] * len(codes)
    if len(holds) != len(codes) or min(holds) < 1:
        raise PhaseError("one hold of a period or more is needed for each code")
    starts = [0.0]
    edge = start + (lead + 0.25) * T
    for periods in holds[1:]:
        starts.append(edge)
        edge += periods * T
    return starts, edge


def pin_sources(codes, starts, edge=CODE_EDGE):
    """One source a phase pin, switching between 0 and vdd at the segment starts."""
    lines = []
    for bit in range(6):
        levels = [(gray(code) >> bit) & 1 for code in codes]
        points = [f"0 {levels[0]}"]
        for index in range(1, len(codes)):
            if levels[index] != levels[index - 1]:
                points.append(f"{starts[index]:.6e} {levels[index - 1]}")
                points.append(f"{starts[index] + edge:.6e} {levels[index]}")
        lines.append(f"vps{bit} ps{bit} 0 pwl({' '.join(points)})")
        lines.append(f"bph{bit} phase{bit} 0 v=v(vdd)*v(ps{bit})")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
PROBES = ["v(src)", "v(pi_p)", "v(pi_n)", "v(clk)", "v(clkb)", "i(vpi)", "v(vdd)"]


def front():
    """Bench clock through the pad termination, and the bias cell."""
    half = T / 2 - EDGE
    unused = ["nb_ctle"] + [f"nb_dac{index}" for index in range(6)]
    loads = "\n".join(f"rnb{index} {net} 0 10k" for index, net in enumerate(unused))
    start = CLOCK_DELAY + EDGE + half / 2
    return f"""* The clock starts from zero differential in the middle of its first high
* half, as the operating point has it, so clkpi starts near its mean.
vckq ckq 0 pulse(-1 1 {CLOCK_DELAY:.4e} {EDGE:.4e} {EDGE:.4e} {half:.5e} {T:.5e})
vcks cks 0 pwl(0 0 {start:.6e} 0 {start + EDGE / 2:.6e} 1)
bckp ckp 0 v=0.8+{CLOCK_EMF / 2}*v(ckq)*v(cks)
bckn ckn 0 v=0.8-{CLOCK_EMF / 2}*v(ckq)*v(cks)
esrc src 0 ckp ckn 1
rckp ckp ckpad_p 50
rckn ckn ckpad_n 50
xterm ckpad_p ckpad_n ck_p ck_n vdd 0 rxterm
iref vdd iref 50u
rref vdd iref 1meg
xbias iref vdd 0 {' '.join(unused)} nb_clk nb_pi bias
{loads}"""


def deck(ws, name, codes, hold=HOLD, lead=LEAD, vdd="{vdd}", loads=False, probes=PROBES):
    """clkpi between the pads and clkrx, clkrx's loop held off, the codes in turn."""
    starts, stop = schedule(codes, hold, lead)
    return f"""INDAR phase interpolator bench, {name}
{ws.preamble(merged=True)}
* supply, clkpi measured apart
{supply_source(vdd)}
vpi  vdd vpi 0

{front()}

* device under test, loop held at reset
{pin_sources(codes, starts)}
xpi ck_p ck_n pi_p pi_n phase0 phase1 phase2 phase3 phase4 phase5 vpi 0 nb_pi clkpi
{enable_source(None)}
xrx pi_p pi_n clk clkb en vctl vdd 0 nb_clk clkrx
{clock_load() if loads else ''}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* Lower pivot thresholds: at ff the merged netlist's operating point, with the clock at
* zero differential, failed gmin and source stepping with the defaults.
option pivtol=1e-15 pivrel=1e-4
save {' '.join(probes)}
tran {PRINT_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}
wrdata {name}.txt {' '.join(probes)}
.endc
.end
"""


def include_clkpi(ws):
    """Adds the interpolator's schematic to a workspace built outside signoff."""
    if not re.search(r"^\.subckt\s+clkpi\b", ws.netlist.read_text(), re.M | re.I):
        ws.add_fixtures(["clkpi"])


def simulate(ws, name, codes, **options):
    """Runs a deck and returns its probes by name, with the segment starts and the stop."""
    include_clkpi(ws)
    ws.run(name, deck(ws, name, codes, **options))
    path = ws.folder / f"{name}.txt"
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SpiceError(f"{name}: unreadable waveform table ({error})") from None
    if len(names) != data.shape[1] or data.shape[0] < 100:
        raise spice.SpiceError(f"{name}: the waveform table does not match its probes")
    wave = {label.lower(): data[:, column] for column, label in enumerate(names)}
    hold, lead = options.get("hold", HOLD), options.get("lead", LEAD)
    wave["starts"], wave["stop"] = schedule(codes, hold, lead)
    return wave


# ----------------------------------------------------------------------------
# Edge arithmetic
# ----------------------------------------------------------------------------
def delays(reference, edges, period=T):
    """Delay of each edge after the last reference edge at or before it, within one period."""
    reference, edges = numpy.asarray(reference, dtype=float), numpy.asarray(edges, dtype=float)
    if reference.size < 1 or numpy.any(numpy.diff(reference) <= 0):
        raise PhaseError("the reference edges must exist and increase")
    index = numpy.searchsorted(reference, edges, side="right") - 1
    if numpy.any(index < 0):
        raise PhaseError("an edge precedes every reference edge")
    delay = edges - reference[index]
    if numpy.any(delay >= period * 1.01):
        raise PhaseError("a gap in the reference edges leaves an edge more than a period behind")
    return numpy.mod(delay, period)


def unwrap(values, period=T):
    """Each value moved by whole periods to lie within half a period of the one before."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise PhaseError("unwrap needs finite values")
    out = values.copy()
    for index in range(1, out.size):
        out[index] -= period * numpy.round((out[index] - out[index - 1]) / period)
    return out


def segments(edges, starts, stop):
    """The edges inside each segment [start, next start), the last one ending at stop."""
    edges = numpy.asarray(edges, dtype=float)
    bounds = list(starts) + [stop]
    return [edges[(edges >= bounds[index]) & (edges < bounds[index + 1])] for index in range(len(starts))]


def steps(phases):
    """Differences of successive phases, the sweep's phases already unwrapped."""
    phases = numpy.asarray(phases, dtype=float)
    if phases.size < 2:
        raise PhaseError("steps need two phases or more")
    return numpy.diff(phases)


def count_faults(rising, falling, period=T, short=SHORT, long=LONG):
    """Extra and missing crossings of a clock over a run.

    With phase steps far below half a period, the crossings of one direction lie close
    to a period apart. A crossing within short periods of the last one kept is extra and
    is not kept; a gap of more than long periods has lost crossings.
    """
    extra = missing = 0
    for edges in (rising, falling):
        edges = numpy.asarray(edges, dtype=float)
        if edges.size < 2:
            raise PhaseError("fewer than two crossings of one direction")
        kept = edges[0]
        for edge in edges[1:]:
            gap = (edge - kept) / period
            if gap < short:
                extra += 1
                continue
            if gap > long:
                missing += int(round(gap)) - 1
            kept = edge
    return extra, missing


def settling(times, values, start, band=SETTLE_BAND, tail=2):
    """Time from start to the first sample after which every later one stays within band
    of the final value, the mean of the last tail samples; fails if those disagree."""
    times, values = numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float)
    if times.size < tail + 1:
        raise PhaseError(f"{times.size} edges after a step, {tail + 1} needed")
    final = float(numpy.mean(values[-tail:]))
    if numpy.ptp(values[-tail:]) > band:
        raise PhaseError("the phase still moves at the end of its segment")
    outside = numpy.nonzero(numpy.abs(values - final) > band)[0]
    if outside.size == 0:
        return float(times[0] - start)
    return float(times[outside[-1] + 1] - start)


def duty_error(rising, falling, period=T):
    """High time less half a period for every rising crossing followed by a falling one within a period."""
    rising, falling = numpy.asarray(rising, dtype=float), numpy.asarray(falling, dtype=float)
    index = numpy.searchsorted(falling, rising, side="right")
    keep = index < falling.size
    high = falling[index[keep]] - rising[keep]
    high = high[high < period]
    if high.size == 0:
        raise PhaseError("no falling crossing follows a rising one within a period")
    return high - period / 2


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise PhaseError("no finite values to take the worst of")
    return float(values[numpy.argmax(numpy.abs(values))])


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def clock_edges(wave):
    """Bench clock rising crossings, clkb rising crossings, and both crossings of clk."""
    time = wave["time"]
    half = wave["v(vdd)"] / 2
    source = crossings(time, wave["v(src)"], 0.0)
    clkb = crossings(time, wave["v(clkb)"] - half, 0.0)
    clk_rising = crossings(time, wave["v(clk)"] - half, 0.0)
    clk_falling = crossings(time, wave["v(clk)"] - half, 0.0, rising=False)
    return source, clkb, clk_rising, clk_falling


def segment_delays(wave, codes, net="clkb", count=2):
    """Delays after the bench clock of the edges of each segment, and each segment's
    settled delay, the mean of its last count edges, in [0, T).

    The net is clkb (its rising edges at half the supply) or the differential output of
    clkpi (its rising zero crossings). The sweep unwraps the settled delays itself.
    """
    time = wave["time"]
    source = crossings(time, wave["v(src)"], 0.0)
    if net == "clkb":
        edges = crossings(time, wave["v(clkb)"] - wave["v(vdd)"] / 2, 0.0)
    else:
        edges = crossings(time, wave["v(pi_p)"] - wave["v(pi_n)"], 0.0)
    edges = edges[edges > source[0]]
    settled, each = [], []
    for part in segments(edges, wave["starts"], wave["stop"]):
        if part.size < count:
            raise PhaseError(f"a segment holds {part.size} edges of {net}, {count} needed")
        own = unwrap(delays(source, part))
        final = float(numpy.mean(own[-count:]))
        settled.append(final % T)
        each.append((part, own - (final - final % T)))
    return numpy.array(settled), each


def output_figures(wave, starts, stop):
    """Duty error, differential swing and common mode of the clkrx input over the last
    whole period of each segment."""
    time = wave["time"]
    differential = wave["v(pi_p)"] - wave["v(pi_n)"]
    common = (wave["v(pi_p)"] + wave["v(pi_n)"]) / 2
    rising = crossings(time, differential, 0.0)
    falling = crossings(time, differential, 0.0, rising=False)
    duty, swing, mode = [], [], []
    bounds = list(starts) + [stop]
    for index in range(len(starts)):
        end = bounds[index + 1]
        last = rising[(rising > end - 2 * T) & (rising < end - T / 2)]
        if last.size == 0:
            raise PhaseError("a segment has no whole period of the clkpi output")
        duty.append(float(duty_error(last[-1:], falling)[0]))
        inside = (time >= last[-1]) & (time <= last[-1] + T)
        swing.append(float(numpy.ptp(differential[inside])))
        mode.append(float(numpy.mean(common[inside])))
    return numpy.array(duty), numpy.array(swing), numpy.array(mode)


def sweep_holds(codes):
    """Periods a code in the sweep: long after the steps that switch the widest devices."""
    holds = [LONG_HOLD if code in LONG_CODES else HOLD for code in codes]
    holds[-1] = LONG_HOLD
    return holds


def crossing_slope(time, value, instant, span=10e-12):
    """Slope of a waveform at an instant, from a straight line over span on either side."""
    inside = (time >= instant - span) & (time <= instant + span)
    if numpy.count_nonzero(inside) < 3:
        grid = numpy.linspace(instant - span, instant + span, 5)
        return float(numpy.polyfit(grid, numpy.interp(grid, time, value), 1)[0])
    return float(numpy.polyfit(time[inside], value[inside], 1)[0])


def sweep_figures(wave, codes):
    """Figures of the run that steps every code in turn and back to code 0."""
    figures = {}
    settled, each = segment_delays(wave, codes, count=1)
    settled = unwrap(settled)
    phases = settled[:CODES] - settled[0]
    step = steps(settled)
    for code in range(CODES):
        figures[f"phase_{code}_ps"] = 1e12 * phases[code]
    figures["step_max_ps"] = 1e12 * float(step.max())
    figures["step_min_ps"] = 1e12 * float(step.min())
    figures["step_wrap_ps"] = 1e12 * float(step[-1])
    figures["turn_error_ps"] = 1e12 * float(settled[-1] - settled[0] - T)

    # settling on the long segments alone
    settle = []
    for index in range(1, len(codes)):
        part, own = each[index]
        if part.size >= LONG_HOLD - 1:
            settle.append(settling(part, own, wave["starts"][index]))
    if not settle:
        raise PhaseError("no segment is long enough to measure settling")
    figures["settle_ns"] = 1e9 * max(settle)

    _, _, clk_rising, clk_falling = clock_edges(wave)
    begin = wave["starts"][1] - 2 * T
    extra, missing = count_faults(clk_rising[clk_rising > begin], clk_falling[clk_falling > begin])
    figures["extra_crossings"] = extra
    figures["missing_crossings"] = missing

    duty, swing, mode = output_figures(wave, wave["starts"], wave["stop"])
    figures["duty_error_ps"] = 1e12 * worst(duty)
    figures["duty_min_ps"] = 1e12 * float(duty.min())
    figures["duty_max_ps"] = 1e12 * float(duty.max())
    figures["swing_min_vppd"] = float(swing.min())
    figures["swing_max_vppd"] = float(swing.max())
    figures["common_min_v"] = float(mode.min())
    figures["common_max_v"] = float(mode.max())

    time = wave["time"]
    differential = wave["v(pi_p)"] - wave["v(pi_n)"]
    rising = crossings(time, differential, 0.0)
    last = [rising[(rising > end - 2 * T) & (rising < end)][-1] for end in list(wave["starts"][1:]) + [wave["stop"]]]
    figures["slope_min_mv_per_ps"] = 1e-9 * min(crossing_slope(time, differential, instant) for instant in last)

    inside = time >= wave["starts"][1]
    power = numpy.trapezoid(wave["i(vpi)"][inside] * wave["v(vdd)"][inside], time[inside])
    figures["power_mw"] = 1e3 * float(power / (time[inside][-1] - time[inside][0]))
    return figures


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def sweep(ws):
    """Every code up and back to 0, a few periods a code."""
    codes = sweep_codes()
    wave = simulate(ws, "clkpi_sweep", codes, hold=sweep_holds(codes))
    return sweep_figures(wave, codes)


def supply(ws, codes=SUPPLY_CODES):
    """Phase of the clkpi output and of clkb against the bench clock, and duty error, at
    both supply ends, and their changes."""
    results = {}
    for volts in (SUPPLY_LOW, SUPPLY_HIGH):
        wave = simulate(ws, f"clkpi_vdd_{volts:.2f}", list(codes), hold=SUPPLY_HOLD, vdd=volts)
        output, _ = segment_delays(wave, codes, net="output", count=2)
        clkb, _ = segment_delays(wave, codes, net="clkb", count=2)
        duty, _, _ = output_figures(wave, wave["starts"], wave["stop"])
        results[volts] = (output, clkb, duty)
    figures = {}
    low, high = results[SUPPLY_LOW], results[SUPPLY_HIGH]
    change = numpy.mod(high[0] - low[0] + T / 2, T) - T / 2
    change_clkb = numpy.mod(high[1] - low[1] + T / 2, T) - T / 2
    for code, value in zip(codes, change):
        figures[f"supply_phase_{code}_ps"] = 1e12 * float(value)
    figures["supply_phase_max_ps"] = 1e12 * float(numpy.max(numpy.abs(change)))
    figures["supply_phase_clkb_max_ps"] = 1e12 * float(numpy.max(numpy.abs(change_clkb)))
    figures["duty_supply_max_ps"] = 1e12 * float(numpy.max(numpy.abs(high[2] - low[2])))
    return figures


def noise_deck(ws, code, name):
    """clkpi at the crossing of its input, clkrx loop off, the output noise over the band."""
    level = gray(code)
    pins = "\n".join(f"vph{bit} phase{bit} 0 {{vdd * {(level >> bit) & 1}}}" for bit in range(6))
    unused = ["nb_ctle"] + [f"nb_dac{index}" for index in range(6)]
    return f"""INDAR phase interpolator noise, {name}
{ws.preamble()}
.option sparse
vdd  vdd 0 {{vdd}}
vckp ckp 0 dc 0.8 ac 0.5
vckn ckn 0 dc 0.8 ac 0.5 180
rckp ckp ckpad_p 50
rckn ckn ckpad_n 50
xterm ckpad_p ckpad_n ck_p ck_n vdd 0 rxterm
iref vdd iref 50u
rref vdd iref 1meg
xbias iref vdd 0 {' '.join(unused)} nb_clk nb_pi bias
{chr(10).join(f"rnb{index} {net} 0 10k" for index, net in enumerate(unused))}
{pins}
xpi ck_p ck_n pi_p pi_n phase0 phase1 phase2 phase3 phase4 phase5 vdd 0 nb_pi clkpi
ven  en 0 0
xrx pi_p pi_n clk clkb en vctl vdd 0 nb_clk clkrx

.control
noise v(pi_p, pi_n) vckp dec 20 {NOISE_LOW:.3e} {NOISE_HIGH:.3e}
setplot noise2
let pi_noise = onoise_total
print pi_noise
.endc
.end
"""


def noise(ws, codes=(0, 8)):
    """Largest rms differential noise at the clkrx input, over the codes given, in V."""
    include_clkpi(ws)
    largest = 0.0
    for code in codes:
        name = f"clkpi_noise_{code}"
        values, _ = ws.run(name, noise_deck(ws, code, name))
        if "pi_noise" not in values or not values["pi_noise"] > 0:
            raise PhaseError(f"{name} printed no noise total")
        largest = max(largest, values["pi_noise"])
    return largest


def input_slopes(wave, starts, stop):
    """Slope of the clkrx input at the last rising and at the last falling crossing of each
    segment, both as magnitudes in V/s."""
    time = wave["time"]
    differential = wave["v(pi_p)"] - wave["v(pi_n)"]
    slopes = []
    for rising in (True, False):
        edges = crossings(time, differential, 0.0, rising=rising)
        found = []
        for end in list(starts[1:]) + [stop]:
            last = edges[(edges > end - 2 * T) & (edges < end)]
            if last.size == 0:
                raise PhaseError("a segment has no crossing of the clkpi output in its last two periods")
            found.append(abs(crossing_slope(time, differential, last[-1])))
        slopes.append(numpy.array(found))
    return slopes


# The jitter term and the instants of one workspace share its phase run.
_RUNS = weakref.WeakKeyDictionary()


def phase_run(workspace, loads=True):
    """phi(c) in s against code 0 for every code, and the slope of the clkrx input at the
    rising crossing of every code in V/s.

    The deck is the bench's own: the pads drive clkpi, and clkrx runs with its loop held off
    and, by default, the lane's slicer and divider load, which moves phi(c) by more than a
    picosecond. Only codes 0 to 31 are run, in rising order from code 0, a few periods each,
    and phi(c) is read from the last rising edge of clkb in each. Code c + 32 inverts both
    quadrature signs, so it takes phi(c) + T/2 and the slope of code c's falling crossing.
    """
    runs = _RUNS.setdefault(workspace, {})
    if loads in runs:
        return runs[loads]
    order = list(range(HALF))
    wave = simulate(workspace, "clkpi_phases", order, hold=HOLD, loads=loads)
    settled, _ = segment_delays(wave, order, count=1)
    nominal = numpy.array(order) * T / CODES
    phase = nominal + numpy.mod(settled - settled[0] - nominal + T / 2, T) - T / 2
    rising, falling = input_slopes(wave, wave["starts"], wave["stop"])
    runs[loads] = {"phases": numpy.concatenate([phase, phase + T / 2]), "slopes": numpy.concatenate([rising, falling])}
    return runs[loads]


def phases(workspace, loads=True):
    """phi(c) in ps against code 0 at the workspace's corner, every code."""
    return {code: 1e12 * float(value) for code, value in enumerate(phase_run(workspace, loads)["phases"])}


def jitter(workspace, codes=JITTER_CODES, loads=True):
    """Random jitter that clkpi adds, in s rms: the largest noise at the clkrx input over the
    codes given, over the slowest slope of any code's crossing in the phase run."""
    slopes = phase_run(workspace, loads)["slopes"]
    return {"noise": noise(workspace, codes), "slope": float(slopes.min()), "slope_code": int(slopes.argmin())}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m indar.clkpi_bench")
    parser.add_argument("--corner")
    parser.add_argument("--folder")
    arguments = parser.parse_args(argv)
    try:
        ws = spice.Workspace(arguments.corner, arguments.folder)
        figures = sweep(ws)
        figures.update(supply(ws))
        volts = noise(ws)
        figures["noise_mv"] = 1e3 * volts
        figures["jitter_ps"] = 1e3 * volts / figures["slope_min_mv_per_ps"]
    except (spice.SpiceError, MeasureError, OSError) as error:
        print(f"clkpi bench failed: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
