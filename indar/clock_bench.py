# ----------------------------------------------------------------------------
# clock_bench.py : clock receiver benches, duty loop and ramp
# ----------------------------------------------------------------------------
import argparse
import sys

import numpy

from . import spice
from .model import EDGE
from .measure import MeasureError as ClockError, crossings, trace

T             = 1562.5e-12
CLOCK_EMF     = 0.4           # V per side peak to peak, 0.4 Vppd differential at the matched load
CLOCK_DELAY   = 200e-12
WINDOW        = 30            # cycles averaged for settled figures
BAND          = 5e-12
ENABLE        = 12e-9
SETTLE_STOP   = 140e-9
MISMATCH_STOP = 160e-9        # typical corner only, where mismatch samples settle latest
GAIN_STEP     = 10e-3
RAMP_START    = 100e-9        # loop closed at 2 ns and settled by then at every corner
RAMP_TIME     = 1e-6
RAMP_TAIL     = 5e-9
OFF_HOLD      = 16 * T
RAMP_LOW      = 1.14
RAMP_HIGH     = 1.26
PRINT_STEP    = 2e-12
MAX_STEP      = 10e-12        # settle with the time constant, and the gain run
SETTLE_STEP   = 20e-12        # settled figures without the time constant
RAMP_STEP     = 20e-12
HOLD_STEP     = 15e-12        # loop-off supply ends
TAU_RESIDUAL  = 0.1           # relative rms misfit of the exponential
TAU_POINTS    = 8
PUMP_LOW      = 0.30          # vctl range over which up and down must match
PUMP_HIGH     = 0.75
PUMP_STEP     = 5e-3
SLICERS       = 3             # on each clock phase


# ----------------------------------------------------------------------------
# Edge and skew arithmetic
# ----------------------------------------------------------------------------
def skews(clk_rising, clkb_rising, period=T):
    """Skew of each clk rising edge: the next clkb rising edge, less half a period.

    Returns the clk edge times and the skews, for every clk edge that has a clkb edge
    within one period after it.
    """
    clk_rising = numpy.asarray(clk_rising, dtype=float)
    clkb_rising = numpy.asarray(clkb_rising, dtype=float)
    if clk_rising.size < 1 or clkb_rising.size < 1:
        raise ClockError("skew needs rising edges on both clk and clkb")
    if numpy.any(numpy.diff(clk_rising) <= 0) or numpy.any(numpy.diff(clkb_rising) <= 0):
        raise ClockError("edge times must increase")
    following = numpy.searchsorted(clkb_rising, clk_rising, side="right")
    keep = following < clkb_rising.size
    times, following = clk_rising[keep], following[keep]
    delay = clkb_rising[following] - times
    keep = delay < period
    if not numpy.any(keep):
        raise ClockError("no clkb rising edge follows a clk rising edge within one period")
    return times[keep], delay[keep] - period / 2


def window(times, values, count=WINDOW):
    """The last count samples; fails when fewer exist."""
    times, values = numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < count:
        raise ClockError(f"{times.size} samples where the window needs {count}")
    return times[-count:], values[-count:]


def worst(values):
    """Largest magnitude, signs ignored."""
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise ClockError("no finite values to take the worst of")
    return float(numpy.max(numpy.abs(values)))


def settling_time(times, values, start, final, band=BAND):
    """Time from start until every later value stays within band of final."""
    times, values = numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float)
    after = times >= start
    times, values = times[after], values[after]
    if times.size < 2:
        raise ClockError("no samples after the start of settling")
    outside = numpy.nonzero(numpy.abs(values - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == times.size - 1:
        raise ClockError("the value is still outside the band at the end of the run")
    return float(times[last + 1] - start)


def fit_tau(times, values, start, final, floor=BAND, bound=TAU_RESIDUAL, least=TAU_POINTS):
    """Time constant of the approach to final and the fit's relative rms residual.

    The fit is a straight line through the log of the error, from the largest error after
    start, where the enable transient has ended, to the last sample before the error first
    falls within floor. It fails on too few samples, an error that changes sign, a growing
    error or a residual above bound.
    """
    times, values = numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float)
    if times.shape != values.shape:
        raise ClockError("the time constant needs equal time and value vectors")
    after = times >= start
    times, error = times[after], values[after] - final
    if times.size == 0:
        raise ClockError("no samples after the start of settling")
    peak = int(numpy.argmax(numpy.abs(error)))
    times, error = times[peak:], error[peak:]
    inside = numpy.nonzero(numpy.abs(error) <= floor)[0]
    if inside.size == 0:
        raise ClockError("the error never falls within the floor, so the approach has no end")
    times, error = times[:inside[0]], error[:inside[0]]
    if times.size < least:
        raise ClockError(f"{times.size} samples between the peak and the floor, the fit needs {least}")
    if numpy.any(numpy.sign(error) != numpy.sign(error[0])):
        raise ClockError("the error changes sign before it reaches the floor")
    offset = times - times[0]
    log_error = numpy.log(numpy.abs(error))
    slope, intercept = numpy.polyfit(offset, log_error, 1)
    if slope >= 0:
        raise ClockError("the error does not decay, so it has no time constant")
    residual = float(numpy.sqrt(numpy.mean((log_error - (slope * offset + intercept)) ** 2)))
    if residual > bound:
        raise ClockError(f"the exponential fits the approach with a residual of {residual:.3f}, above {bound}")
    return float(-1 / slope), residual


def loop_gain(skew_low, skew_high, step=GAIN_STEP):
    """Control gain in s/V: skew at vctl - step less skew at vctl + step, over 2 step.
    It is positive when raising vctl makes the skew smaller, which the charge pump needs."""
    if step <= 0:
        raise ClockError("the vctl step must be positive")
    return (skew_low - skew_high) / (2 * step)


def time_average(time, value, start, stop):
    """Trapezoidal mean of a waveform between start and stop."""
    time, value = trace(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise ClockError("the averaging interval lies outside the waveform")
    grid = numpy.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(numpy.trapezoid(numpy.interp(grid, time, value), grid) / (stop - start))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
PROBES = ["v(src)", "v(clk_s)", "v(clkb_s)", "v(vctl)", "i(vrx)", "v(vdd)"]


def supply_source(vdd):
    if isinstance(vdd, (list, tuple)):
        points = " ".join(f"{time:.6e} {volts:.5f}" for time, volts in vdd)
        return f"vdd  vdd 0 pwl({points})"
    return f"vdd  vdd 0 {vdd}"


def enable_source(enable):
    """En low until enable, then high; none keeps it low, and zero keeps it high."""
    if enable is None:
        share = "0"
    elif enable <= 0:
        share = "1"
    else:
        share = f"pwl(0 0 {enable:.6e} 0 {enable + EDGE:.6e} 1)"
    return f"ven  enshare 0 {share}\nben  en 0 v=v(vdd)*v(enshare)"


def vctl_source(vctl):
    """A bench source on vctl, a list of (time, volts); none leaves the loop free."""
    if vctl is None:
        return ""
    points = " ".join(f"{time:.6e} {volts:.6f}" for time, volts in vctl)
    return f"vctl vctl 0 pwl({points})"


def receiver_front():
    """Termination behind the bench clock's 50 ohm, and the bias cell with its unused outputs loaded."""
    unused = ["nb_ctle"] + [f"nb_dac{index}" for index in range(6)] + ["nb_pi"]
    loads = "\n".join(f"rnb{index} {net} 0 10k" for index, net in enumerate(unused))
    return f"""rckp ckp ckpad_p 50
rckn ckn ckpad_n 50
xterm ckpad_p ckpad_n ck_p ck_n vdd 0 rxterm

* reference current and bias
iref vdd iref 50u
rref vdd iref 1meg
xbias iref vdd 0 {' '.join(unused)} nb_clk bias
{loads}"""


def clock_load():
    """The lane's load on the clock outputs: spines, three slicers and the divider on each phase."""
    # The three slicers of a phase share their inputs and decision, so one instance with
    # m multiplies every device and loads the clock alike at a third of the devices. In a
    # mismatch sample they then share one draw, which moves only the load's own mismatch.
    slicers = []
    for phase, net in (("e", "clk_s"), ("o", "clkb_s")):
        slicers += [f"xs{phase} dp dn rp rn {net} q{phase} qb{phase} vdd 0 slicer m={SLICERS}",
                    f"cq{phase} q{phase} 0 {3 * SLICERS}f"]
    return f"""* clock spines, as in the lane
* Capacitance only, because the replica's drawn spine is extracted without
* resistance. A 10 ohm main spine moved the settled mean skew by 0.01 ps at tt.
vwc   clk  clk_s  0
vwcb  clkb clkb_s 0
cwc1  clk    0  8f
cwcb1 clkb   0  8f
cwc2  clk_s  0  8f
cwcb2 clkb_s 0  8f

* slicers at a fixed decision
vdp dp 0 0.825
vdn dn 0 0.815
vrp rp 0 0.82
vrn rn 0 0.82
{chr(10).join(slicers)}

* divider and its outputs
xdiv clk_s clkb_s div_e div_o clk320 vdd 0 clkdiv
cwde div_e  0 10f
cwdo div_o  0 10f
cw320 clk320 0 20f"""


def clock_deck(ws, name, stop, vdd="{vdd}", enable=None, vctl=None, probes=PROBES, max_step=MAX_STEP, front=None):
    """The clock receiver with its real load: three slicers and the divider on each phase.

    front replaces the termination and bias ahead of the receiver, and must drive ck_p and ck_n."""
    half = T / 2 - EDGE
    low, high = 0.8 - CLOCK_EMF / 2, 0.8 + CLOCK_EMF / 2

    return f"""INDAR clock receiver bench, {name}
{ws.preamble(merged=True)}
* supply, clkrx measured apart
{supply_source(vdd)}
vrx  vdd vrx 0

* bench clock, 60 ps edges, 50 ohm per side
vckp ckp 0 pulse({low} {high} {CLOCK_DELAY:.4e} {EDGE:.4e} {EDGE:.4e} {half:.5e} {T:.5e})
vckn ckn 0 pulse({high} {low} {CLOCK_DELAY:.4e} {EDGE:.4e} {EDGE:.4e} {half:.5e} {T:.5e})
esrc src 0 ckp ckn 1
{front or receiver_front()}

* device under test and loop control
{enable_source(enable)}
{vctl_source(vctl)}
xrx  ck_p ck_n clk clkb en vctl vrx 0 nb_clk clkrx

{clock_load()}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save {' '.join(probes)}
tran {PRINT_STEP:.3e} {stop:.6e} 0 {max_step:.3e}
wrdata {name}.txt {' '.join(probes)}
.endc
.end
"""


def simulate(ws, name, stop, **options):
    """Runs a clock deck and returns its probes by name."""
    ws.run(name, clock_deck(ws, name, stop, **options))
    path = ws.folder / f"{name}.txt"
    try:
        with open(path) as handle:
            names = handle.readline().split()
        data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SpiceError(f"{name}: unreadable waveform table ({error})") from None
    if len(names) != data.shape[1] or data.shape[0] < 100:
        raise spice.SpiceError(f"{name}: the waveform table does not match its probes")
    return {label.lower(): data[:, column] for column, label in enumerate(names)}


def pump_deck(ws, name, vdd="{vdd}"):
    """The receiver with a static clock and vctl swept by a source, once in each steering state."""
    low, high = 0.8 - CLOCK_EMF / 2, 0.8 + CLOCK_EMF / 2
    sweep = f"dc vset {PUMP_LOW} {PUMP_HIGH} {PUMP_STEP:.4f}"
    probes = "i(vset) v(xrx.clk_r) v(xrx.clkb_r)"
    return f"""INDAR charge pump balance, {name}
{ws.preamble(merged=True)}
{supply_source(vdd)}

* static bench clock
vckp ckp 0 {high}
vckn ckn 0 {low}
{receiver_front()}

* loop enabled, vctl from the bench
vset vctl 0 0.5
xrx  ck_p ck_n clk clkb vdd vctl vdd 0 nb_clk clkrx

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
{sweep}
wrdata {name}_a.txt {probes}
alter vckp dc = {low}
alter vckn dc = {high}
{sweep}
wrdata {name}_b.txt {probes}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def edge_skews(wave, vdd):
    """Edge times and skew of every cycle, with clk and clkb judged at vdd/2."""
    time = wave["time"]
    threshold = vdd / 2 if numpy.isscalar(vdd) else None
    if threshold is None:
        clk = wave["v(clk_s)"] - wave["v(vdd)"] / 2
        clkb = wave["v(clkb_s)"] - wave["v(vdd)"] / 2
        rising_clk, rising_clkb = crossings(time, clk, 0.0), crossings(time, clkb, 0.0)
    else:
        rising_clk = crossings(time, wave["v(clk_s)"], threshold)
        rising_clkb = crossings(time, wave["v(clkb_s)"], threshold)
    return skews(rising_clk, rising_clkb)


def path_delay(wave, vdd, count=WINDOW):
    """Delay from the bench clock's rising differential zero crossing to clk rising at a slicer."""
    time = wave["time"]
    source = crossings(time, wave["v(src)"], 0.0)
    clk = crossings(time, wave["v(clk_s)"], vdd / 2)[-count:]
    if source.size < 2 or clk.size < count:
        raise ClockError("too few clock edges for the path delay")
    index = numpy.searchsorted(source, clk, side="right") - 1
    if numpy.any(index < 0):
        raise ClockError("a clk edge precedes every bench clock edge")
    return float(numpy.mean(clk - source[index]))


def rise_phase(wave, level, start, stop, period=T, points=256):
    """Delay from the bench clock's rising zero crossing to the rise of vctl through
    level, on the ripple averaged over the cycles between start and stop.

    The injection of the clock edges can bring vctl back near its mean once more in a
    cycle, so a crossing taken cycle by cycle wanders between two phases. Of the
    averaged ripple's rising crossings, the one followed by the longest time above
    the level is taken.
    """
    time = wave["time"]
    source = crossings(time, wave["v(src)"], 0.0)
    source = source[(source >= start) & (source + period <= stop)]
    if source.size < 3:
        raise ClockError("fewer than three bench clock cycles in the window for the vctl phase")
    phase = numpy.arange(points) * period / points
    ripple = numpy.mean([numpy.interp(edge + phase, time, wave["v(vctl)"]) for edge in source], axis=0) - level
    above = ripple >= 0
    rising = numpy.flatnonzero(~above & numpy.roll(above, -1))
    if rising.size == 0:
        raise ClockError("the averaged vctl ripple never rises through its mean")

    def time_above(index):
        run = numpy.roll(above, -(index + 1))
        return int(numpy.argmin(run)) if not run.all() else points

    best = max(rising, key=time_above)
    after = (best + 1) % points
    fraction = -ripple[best] / (ripple[after] - ripple[best])
    return float(((best + fraction) * period / points) % period)


def settled(wave, vdd, enable=ENABLE, with_tau=True, strict=True):
    """Figures of a loop run that holds vctl at reset until enable, then closes the loop."""
    times, skew = edge_skews(wave, vdd)
    off = (times > enable - 6 * T) & (times < enable)
    if numpy.count_nonzero(off) < 3:
        raise ClockError("too few cycles before enable for the loop-off skew")
    last_times, last = window(times, skew)
    final = float(numpy.mean(last))
    start, stop = last_times[0], last_times[-1]
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    try:
        settle_time = settling_time(times, skew, enable, final)
    except ClockError as error:
        if strict:
            raise
        print(f"clock bench: no settling time, {error}", file=sys.stderr)
        settle_time = None

    # A loop still moving at the end of the run settles later than the run's last edge,
    # so its margin is at most the window start less that edge, and it gets no settling time.
    margin = float(start - enable - settle_time) if settle_time is not None else float(start - times[-1])
    if strict and margin < 0:
        raise ClockError(f"the loop settled {-1e9 * margin:.1f} ns after the settled window began")
    vctl = time_average(time, wave["v(vctl)"], start, stop)
    figures = {
        "skew_ps": 1e12 * worst(last),
        "skew_final_ps": 1e12 * final,
        "skew_loop_off_ps": 1e12 * float(numpy.mean(skew[off])),
        "settle_margin_ns": 1e9 * margin,
        "vctl_settled_v": vctl,
        "ripple_mv": 1e3 * float(numpy.ptp(wave["v(vctl)"][inside])),
        "path_delay_ps": 1e12 * path_delay(wave, vdd),
        "power_mw": 1e3 * vdd * time_average(time, wave["i(vrx)"], start, stop),
    }
    if settle_time is not None:
        figures["settle_ns"] = 1e9 * settle_time
    try:
        figures["vctl_phase_ps"] = 1e12 * rise_phase(wave, vctl, start, stop)
    except ClockError as error:
        if strict:
            raise
        print(f"clock bench: no vctl phase, {error}", file=sys.stderr)
    if with_tau:
        try:
            tau, residual = fit_tau(times, skew, enable, final, floor=BAND + float(numpy.ptp(last)))
        except ClockError as error:
            print(f"clock bench: no time constant, {error}", file=sys.stderr)
        else:
            figures["tau_ns"], figures["tau_residual"] = 1e9 * tau, residual
    return figures


def settle(workspace, stop=SETTLE_STOP, enable=ENABLE, with_tau=False, strict=True):
    """Closes the loop from its reset level and returns the settled figures, vctl among them."""
    vdd = workspace.corner.vdd
    step = MAX_STEP if with_tau else SETTLE_STEP
    wave = simulate(workspace, "clock_settle", stop, enable=enable, max_step=step)
    return settled(wave, vdd, enable, with_tau, strict)


def gain(workspace, vctl, step=GAIN_STEP, lead=16 * T, segment=8 * T):
    """Control gain at vctl from one run with the bench driving vctl a step below, then above.

    The receiver takes the whole lead to settle from its operating point, and a few cycles
    after the step.
    """
    vdd = workspace.corner.vdd
    stop = lead + segment
    points = [(0, vctl - step), (lead, vctl - step), (lead + 100e-12, vctl + step), (stop, vctl + step)]
    wave = simulate(workspace, "clock_gain", stop, enable=0.0, vctl=points)
    times, skew = edge_skews(wave, vdd)
    low = skew[(times > lead - 6 * T) & (times < lead)]
    high = skew[times > stop - 6 * T]
    if low.size < 3 or high.size < 3:
        raise ClockError("too few cycles in a gain segment")
    return loop_gain(float(numpy.mean(low)), float(numpy.mean(high)), step)


def ramp(workspace):
    """Settles at the low supply, ramps to the high one, and measures the loop-off skew at both."""
    figures = {}
    supply = [(0, RAMP_LOW), (RAMP_START, RAMP_LOW), (RAMP_START + RAMP_TIME, RAMP_HIGH),
              (RAMP_START + RAMP_TIME + RAMP_TAIL, RAMP_HIGH)]
    wave = simulate(workspace, "ramp_on", supply[-1][0], vdd=supply, enable=2e-9, max_step=RAMP_STEP)
    times, skew = edge_skews(wave, None)
    during = (times >= RAMP_START) & (times <= RAMP_START + RAMP_TIME)
    if numpy.count_nonzero(during) < 100:
        raise ClockError("too few cycles in the supply ramp")
    figures["skew_ps"] = 1e12 * worst(skew[during])
    figures["skew_before_ps"] = 1e12 * float(numpy.mean(skew[(times > RAMP_START - 10 * T) & (times < RAMP_START)]))

    hold = OFF_HOLD
    supply = [(0, RAMP_LOW), (hold, RAMP_LOW), (hold + 2e-9, RAMP_HIGH), (2 * hold + 2e-9, RAMP_HIGH)]
    wave = simulate(workspace, "ramp_off", supply[-1][0], vdd=supply, max_step=HOLD_STEP)
    times, skew = edge_skews(wave, None)
    low = skew[(times > hold - 6 * T) & (times < hold)]
    high = skew[times > 2 * hold + 2e-9 - 6 * T]
    if low.size < 3 or high.size < 3:
        raise ClockError("too few cycles at a supply end")
    figures["skew_off_low_ps"] = 1e12 * float(numpy.mean(low))
    figures["skew_off_high_ps"] = 1e12 * float(numpy.mean(high))
    return figures


def pump_currents(sweep_a, sweep_b):
    """Up and down currents over the vctl grid from the two steering states.

    Each sweep is (vctl, current into vctl). The state that charges vctl gives the up
    current and the one that discharges it the down current, whichever steering it is.
    """
    (grid_a, current_a), (grid_b, current_b) = (numpy.asarray(part, dtype=float) for part in (sweep_a, sweep_b))
    if grid_a.shape != grid_b.shape or grid_a.size < 2 or not numpy.allclose(grid_a, grid_b):
        raise ClockError("the pump sweeps cover different vctl grids")
    if not (numpy.all(numpy.isfinite(current_a)) and numpy.all(numpy.isfinite(current_b))):
        raise ClockError("a pump current is not finite")
    if numpy.all(current_a > 0) and numpy.all(current_b < 0):
        return grid_a, current_a, -current_b
    if numpy.all(current_b > 0) and numpy.all(current_a < 0):
        return grid_a, current_b, -current_a
    raise ClockError("the two steering states do not give one charging and one discharging current")


def mismatch_pct(up, down):
    """Up less down over their mean, in percent."""
    up, down = numpy.asarray(up, dtype=float), numpy.asarray(down, dtype=float)
    return 200 * (up - down) / (up + down)


def pump_balance(ws, vctl):
    """Pump currents at vctl and the worst mismatch over the vctl range, from two DC sweeps."""
    ws.run("pump", pump_deck(ws, "pump"))
    sweeps = []
    for state in "ab":
        path = ws.folder / f"pump_{state}.txt"
        try:
            data = numpy.loadtxt(path, skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise spice.SpiceError(f"pump: unreadable sweep table ({error})") from None
        if data.shape[1] != 4:
            raise spice.SpiceError("pump: the sweep table does not match its probes")
        clk, clkb = data[:, 2], data[:, 3]
        if not (numpy.all(numpy.abs(clk - clkb) > 0.5 * ws.corner.vdd)):
            raise ClockError(f"the static clock leaves the replica outputs undecided in steering state {state}")
        sweeps.append((data[:, 0], data[:, 1]))
    grid, up, down = pump_currents(*sweeps)
    if not (grid[0] <= vctl <= grid[-1]):
        raise ClockError(f"the settled vctl {vctl:.3f} V lies outside the pump sweep")
    up_at, down_at = float(numpy.interp(vctl, grid, up)), float(numpy.interp(vctl, grid, down))
    return {
        "pump_up_ua": 1e6 * up_at,
        "pump_down_ua": 1e6 * down_at,
        "pump_mismatch_pct": abs(float(mismatch_pct(up_at, down_at))),
        "pump_mismatch_range_pct": worst(mismatch_pct(up, down)),
    }


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------
def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m indar.clock_bench")
    parser.add_argument("bench", choices=["clock", "settle", "ramp"])
    parser.add_argument("--corner")
    parser.add_argument("--folder")
    parser.add_argument("--fixtures", default="", help="leaves taken from their schematics around the given cells")
    arguments = parser.parse_args(argv)
    try:
        fixtures = [leaf for leaf in arguments.fixtures.split(",") if leaf]
        ws = spice.Workspace(arguments.corner, arguments.folder, fixtures=fixtures)
        if arguments.bench == "clock":
            # A measurement that fails here leaves its figures out, and a loop that settles
            # late prints a negative margin, so that their rows fail while the skew rows
            # still judge the run.
            figures = settle(ws, with_tau=True, strict=False)
            try:
                figures["gain_ps_per_mv"] = 1e9 * gain(ws, figures["vctl_settled_v"])
            except ClockError as error:
                print(f"clock bench: no loop gain, {error}", file=sys.stderr)
            try:
                figures.update(pump_balance(ws, figures["vctl_settled_v"]))
            except ClockError as error:
                print(f"clock bench: no pump currents, {error}", file=sys.stderr)
        elif arguments.bench == "settle":
            figures = settle(ws, stop=MISMATCH_STOP, strict=False)
        else:
            figures = ramp(ws)
    except (spice.SpiceError, ClockError, OSError) as error:
        print(f"clock bench failed: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
