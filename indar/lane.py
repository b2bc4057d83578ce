# ----------------------------------------------------------------------------
# lane.py : model training and the transistor lane run
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy

from . import measure, model, spice, symbols
from .model import UI

PREAMBLE, COMPARED, TRAILING = 16, 64, 16
SYMBOLS = PREAMBLE + COMPARED + TRAILING
WINDOW = (PREAMBLE, PREAMBLE + COMPARED)
BIT_RATE = 2 / UI
T = 2 * UI
START = 4e-9                # first symbol at the transmitter, after the clocks start
CLOCK_EDGE = 60e-12
CHANNEL = "channel/long_fit.sp"
SLICERS = [(phase, index) for phase in "eo" for index in range(3)]
AC_POINTS, AC_STEP = 1024, 20e6


def sent_stream():
    bits = symbols.prbs7(2 * SYMBOLS)
    return bits, symbols.bits_to_levels(bits)


# ----------------------------------------------------------------------------
# Lane deck
# ----------------------------------------------------------------------------
def lane_instance(boost, codes, boost_nets=None):
    """The lane instance line with control pins tied to the rails as the logic would drive them."""
    pins = ["pad_p pad_n ckpad_p ckpad_n iref vdd 0"]
    pins += boost_nets or ["vdd" if (boost >> bit) & 1 else "0" for bit in range(3)]
    for code in codes:
        word = code & 0xFF
        pins += ["vdd" if (word >> bit) & 1 else "0" for bit in range(8)]
    pins += [f"q{phase}{index}_{half}" for phase, index in SLICERS for half in range(2)]
    pins += ["clk320 vctl vdd 0 lane"]
    return "xl " + " ".join(pins)


def bench_sources(ws, levels, clock_delay, vctl):
    """Transmitter, clock, reference current and supply of the bench.

    clock_delay is the time of the bench clock's rising differential zero crossing, modulo T.
    """
    amplitude = model.level_volts(levels)
    points = [(0.0, 0.0)]
    for index, value in enumerate(amplitude):
        edge = START + index * UI
        points += [(edge - model.RISE / 2, points[-1][1]), (edge + model.RISE / 2, value)]
    positive = " ".join(f"{time:.5e} {0.6 + value / 2:.6f}" for time, value in points)
    negative = " ".join(f"{time:.5e} {0.6 - value / 2:.6f}" for time, value in points)
    half = T / 2 - CLOCK_EDGE

    # The clock runs from the first half period, because a longer static phase at the
    # start pumps vctl away from its settled value and the loop then takes 3 tau to return.
    rising = (clock_delay - CLOCK_EDGE / 2) % T
    clock, first = ((0.6, 1.0), rising) if rising <= T / 2 else ((1.0, 0.6), rising - T / 2)
    return f"""
* bench transmitter, 50 ohm per side, 100 nF coupling
vtxp txp 0 pwl({positive})
vtxn txn 0 pwl({negative})
rtxp txp txp_r 50
rtxn txn txn_r 50
cacp txp_r chin_p 100n
cacn txn_r chin_n 100n
xch  chin_p chin_n pad_p pad_n channel_long_fit

* bench clock, 0.4 Vppd at the matched pads around 0.8 V, 60 ps edges, 50 ohm per side
vckp ckp 0 pulse({clock[0]} {clock[1]} {first:.5e} {CLOCK_EDGE:.5e} {CLOCK_EDGE:.5e} {half:.5e} {T:.5e})
vckn ckn 0 pulse({clock[1]} {clock[0]} {first:.5e} {CLOCK_EDGE:.5e} {CLOCK_EDGE:.5e} {half:.5e} {T:.5e})
rckp ckp ckpad_p 50
rckn ckn ckpad_n 50

* reference current and supply
iref vdd iref 50u
rref vdd iref 1meg
vdd  vdd 0 {{vdd}}
.ic v(vctl)={vctl:.5f}
"""


def output_loads():
    return "\n".join(f"cl{phase}{index}{half} q{phase}{index}_{half} 0 5f" for phase, index in SLICERS for half in range(2))


def lane_deck(ws, levels, boost, codes, clock_delay, vctl, stop):
    probes = ["v(xl.slc_p)", "v(xl.slc_n)", "v(xl.clk_s)", "v(xl.clkb_s)", "v(clk320)", "v(xl.div_e)", "v(xl.div_o)",
              "i(vdd)", "v(vctl)", *(f"v(xl.d{phase}{index})" for phase, index in SLICERS),
              *(f"v(q{phase}{index}_{half})" for phase, index in SLICERS for half in range(2))]
    return f"""INDAR lane, long channel, PRBS7
{ws.preamble(with_lane=True)}.include {spice.ROOT / CHANNEL}
{bench_sources(ws, levels, clock_delay, vctl)}
{lane_instance(boost, codes)}
{output_loads()}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save {' '.join(probes)}
tran 4p {stop:.5e}
wrdata lane.txt {' '.join(probes)}
.endc
.end
"""


def ac_deck(ws, boosts):
    """Small-signal transfer from the transmitter EMF to the slicer inputs at each boost."""
    lines = [f"INDAR lane small-signal transfer\n{ws.preamble(with_lane=True)}.include {spice.ROOT / CHANNEL}",
             "vtxp txp 0 dc 0.6 ac 0.5", "vtxn txn 0 dc 0.6 ac 0.5 180",
             "rtxp txp txp_r 50", "rtxn txn txn_r 50", "cacp txp_r chin_p 100n", "cacn txn_r chin_n 100n",
             "xch chin_p chin_n pad_p pad_n channel_long_fit",
             "vckp ckpad_p 0 0.7", "vckn ckpad_n 0 0.9",
             "iref vdd iref 50u", "rref vdd iref 1meg", "vdd vdd 0 {vdd}",
             "vb0 b0 0 0", "vb1 b1 0 0", "vb2 b2 0 0",
             lane_instance(0, [0] * 6, boost_nets=["b0", "b1", "b2"]), output_loads(), ".control", "set wr_singlescale"]
    for boost in boosts:
        for bit in range(3):
            lines.append(f"alter vb{bit} dc = {ws.corner.vdd if (boost >> bit) & 1 else 0}")
        lines += [f"ac lin {AC_POINTS} {AC_STEP:g} {AC_POINTS * AC_STEP:g}",
                  f"let hre = real(v(xl.slc_p) - v(xl.slc_n))", f"let him = imag(v(xl.slc_p) - v(xl.slc_n))",
                  f"wrdata ac_{boost}.txt hre him"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_deck(ws, codes):
    """DAC outputs at a few codes, with vcm from the CTLE replica as in the lane."""
    ties = [f"xdac{index} {' '.join('vdd' if ((code & 0xFF) >> bit) & 1 else '0' for bit in range(8))} vcm rp{index} rn{index} vdd 0 nb{index} sdac"
            for index, code in enumerate(codes)]
    return f"""INDAR DAC transfer
{ws.preamble()}
vdd vdd 0 {{vdd}}
vip ip 0 0.8
vin in 0 0.8
iref vdd iref 50u
rref vdd iref 1meg
xbias iref vdd 0 nbc nbk nb0 nb1 nb2 nbx nby nbz bias
xctle ip in op on vcm 0 0 0 0 vdd 0 nbc ctle
{chr(10).join(ties)}
.control
op
{chr(10).join(f'print v(rp{index})-v(rn{index})' for index in range(len(codes)))}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Training on the model
# ----------------------------------------------------------------------------
def read_transfer(path):
    data = spice.read_table(path)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def train(ws, levels):
    boosts = list(range(8))
    ws.run("lane_ac", ac_deck(ws, boosts))
    responses = {}
    for boost in boosts:
        frequency, transfer = read_transfer(ws.folder / f"ac_{boost}.txt")
        responses[boost] = model.pulse_response(frequency, transfer)
    plans = {boost: model.best_phase(*responses[boost], levels, WINDOW) for boost in boosts}
    boost = max(boosts, key=lambda key: plans[key]["eye"])
    plan = dict(plans[boost], boost=boost, response=responses[boost])

    probe = [-100, 0, 100]
    _, text = ws.run("lane_dac", dac_deck(ws, probe))
    outputs = [float(value) for value in _printed(text, len(probe))]
    lsb = (outputs[2] - outputs[0]) / 200
    offset = outputs[1]
    plan["lsb"], plan["dac_offset"] = lsb, offset
    plan["dac_low"], plan["dac_high"] = offset - 128 * lsb, offset + 127 * lsb
    plan["codes"] = [model.dac_code(threshold, lsb, offset) for threshold in plan["thresholds"]] * 2

    time, response = plan["response"]
    plan["worst_eye"] = model.worst_eye(model.cursors(time, response, plan["tau"]))
    plan["eye_early"] = model.eye_at(time, response, levels, WINDOW, plan["tau"] - UI / 16)[0].min()
    plan["eye_late"] = model.eye_at(time, response, levels, WINDOW, plan["tau"] + UI / 16)[0].min()
    return plan


def _printed(text, count):
    found = [line.split("=")[1].strip() for line in text.splitlines() if line.strip().startswith("v(rp")]
    if len(found) != count:
        raise spice.SpiceError(f"the DAC deck printed {len(found)} of {count} outputs")
    return found


# ----------------------------------------------------------------------------
# Transistor run and its measurements
# ----------------------------------------------------------------------------
def run_lane(ws, levels, plan, clock):
    """The whole transistor lane; returns the table of probed waveforms."""
    sampling = START + plan["tau"] - clock["path_delay_ps"] * 1e-12
    clock_delay = sampling % T
    stop = START + SYMBOLS * UI + 3e-9 + 2 * 4 * UI
    ws.run("lane_tran", lane_deck(ws, levels, plan["boost"], plan["codes"], clock_delay, clock["vctl_settled_v"], stop))
    path = ws.folder / "lane.txt"
    with open(path) as handle:
        names = handle.readline().split()
    data = spice.read_table(path, header=True) if names else None
    if data is None or data.shape[1] != len(names):
        raise spice.SpiceError("the lane table has no header or its columns do not match")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def sampling_points(wave, levels, vdd):
    """Rising clock edges at the slicers, their phase (0 even, 1 odd) and the symbol each samples."""
    time = wave["time"]
    instants, phases = [], []
    for phase, clock in enumerate(("v(xl.clk_s)", "v(xl.clkb_s)")):
        found = measure.crossings(time, wave[clock], vdd / 2, rising=True)
        found = found[(found > START) & (found < time[-1] - UI)]
        instants.append(found)
        phases.append(numpy.full(found.size, phase))
    instants, phases = numpy.concatenate(instants), numpy.concatenate(phases)
    order = numpy.argsort(instants)
    instants, phases = instants[order], phases[order]
    values = measure.sample(time, wave["v(xl.slc_p)"] - wave["v(xl.slc_n)"], instants)
    symbol = numpy.arange(instants.size) + measure.align_samples(values, levels, search=SYMBOLS // 2)
    return instants, phases, symbol


def phase_eyes(wave, levels, sampling, offset=0.0):
    """Eye heights of each phase over the compared symbols, and each phase's sampling delay."""
    instants, phases, symbol = sampling
    differential = wave["v(xl.slc_p)"] - wave["v(xl.slc_n)"]
    heights, taus = [], []
    for phase in (0, 1):
        inside = (phases == phase) & (symbol >= WINDOW[0]) & (symbol < WINDOW[1])
        if inside.sum() < COMPARED // 2 - 1:
            raise measure.MeasureError(f"phase {phase} sampled {inside.sum()} compared symbols")
        values = measure.sample(wave["time"], differential, instants[inside] + offset)
        heights.append(measure.eye_heights(values, levels[symbol[inside]]))
        taus.append(float(numpy.mean(instants[inside] - START - symbol[inside] * UI)))
    return heights, taus


def analyse(wave, levels, bits, plan, vdd):
    time = wave["time"]
    half = vdd / 2
    figures = {}

    # words at the rising edges of clk320
    edges = measure.crossings(time, wave["v(clk320)"], half, rising=True)
    edges = edges[edges > START]
    decision = {(phase, index, part): measure.sample(time, wave[f"v(q{phase}{index}_{part})"], edges) > half
                for phase, index in SLICERS for part in range(2)}
    even = numpy.array([[[decision[("e", index, part)][cycle] for part in range(2)] for index in range(3)] for cycle in range(edges.size)])
    odd = numpy.array([[[decision[("o", index, part)][cycle] for part in range(2)] for index in range(3)] for cycle in range(edges.size)])
    received = measure.thermometer_bits(measure.demux_thermometer(even, odd))
    figures.update(measure.compare(bits, received, 2 * WINDOW[0], 2 * COMPARED, search=40))

    # eye at the slicer inputs, each phase at its own sampling instants
    sampling = sampling_points(wave, levels, vdd)
    heights, taus = phase_eyes(wave, levels, sampling)
    transistor_eye = min(min(row) for row in heights)
    figures["eye_height_mv"] = 1e3 * transistor_eye
    figures["eye_even_mv"] = 1e3 * min(heights[0])
    figures["eye_odd_mv"] = 1e3 * min(heights[1])

    # model on the same symbols at the same instants
    response_time, response = plan["response"]
    model_eye = min(model.eye_at(response_time, response, levels, WINDOW, tau)[0].min() for tau in taus)
    figures["model_eye_mv"] = 1e3 * model_eye
    figures["model_eye_error_pct"] = 100 * abs(model_eye - transistor_eye) / abs(transistor_eye)
    figures["sampling_skew_ps"] = 1e12 * (taus[1] - taus[0])

    # energy over the compared symbols
    start, stop = START + WINDOW[0] * UI, START + WINDOW[1] * UI
    figures["vctl_drift_mv"] = 1e3 * float(numpy.diff(measure.sample(time, wave["v(vctl)"], [start, stop]))[0])
    figures["energy_pj_per_bit"] = 1e12 * measure.energy_per_bit(time, wave["i(vdd)"], vdd, start, stop, BIT_RATE)

    # demultiplexer capture margins
    setups, holds = [], []
    for phase, index in SLICERS:
        data = numpy.concatenate([measure.crossings(time, wave[f"v(xl.d{phase}{index})"], half, rising) for rising in (True, False)])
        ck = "v(xl.div_e)" if phase == "e" else "v(xl.div_o)"
        capture = numpy.concatenate([measure.crossings(time, wave[ck], half, rising) for rising in (True, False)])
        keep = lambda edges: edges[(edges > start) & (edges < stop)]
        setup, hold = measure.setup_hold(keep(data), keep(capture))
        setups.append(setup)
        holds.append(hold)
    figures["demux_setup_ps"] = 1e12 * min(setups)
    figures["demux_hold_ps"] = 1e12 * min(holds)
    return figures


# ----------------------------------------------------------------------------
# Eye plot
# ----------------------------------------------------------------------------
def plot_eye(wave, plan, vdd, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    time = wave["time"]
    differential = 1e3 * (wave["v(xl.slc_p)"] - wave["v(xl.slc_n)"])
    figure, axis = pyplot.subplots(figsize=(6, 4), dpi=100)
    for phase, clock, colour in (("even", "v(xl.clk_s)", "tab:blue"), ("odd", "v(xl.clkb_s)", "tab:orange")):
        instants = measure.crossings(time, wave[clock], vdd / 2, rising=True)
        instants = instants[(instants > START + WINDOW[0] * UI) & (instants < START + WINDOW[1] * UI)]
        for instant in instants:
            grid = numpy.linspace(instant - UI, instant + UI, 161)
            axis.plot(1e12 * (grid - instant), numpy.interp(grid, time, differential), color=colour, lw=0.4, alpha=0.5)
        axis.plot([], [], color=colour, label=f"{phase} phase")
    axis.axvline(0, color="k", lw=0.8, ls="--")
    axis.set_xlabel("time from the slicer clock edge (ps)")
    axis.set_ylabel("slicer input, differential (mV)")
    axis.set_title(f"Long route at the slicer inputs, {corner}, transistor lane")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def plot_margin(wave, levels, plan, vdd, path, corner):
    """Smallest eye against the sampling offset, transistors and model on the same symbols."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    sampling = sampling_points(wave, levels, vdd)
    _, taus = phase_eyes(wave, levels, sampling)
    response_time, response = plan["response"]
    offsets = numpy.arange(-12, 13) * UI / 32
    transistor, linear = [], []
    for offset in offsets:
        heights, _ = phase_eyes(wave, levels, sampling, offset)
        transistor.append(1e3 * min(min(row) for row in heights))
        linear.append(1e3 * min(model.eye_at(response_time, response, levels, WINDOW, tau + offset)[0].min() for tau in taus))
    figure, axis = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(1e12 * offsets, transistor, "o-", ms=3, label="transistor lane")
    axis.plot(1e12 * offsets, linear, "s--", ms=3, label="link model, same symbols")
    axis.axhline(45, color="k", lw=0.8, ls=":")
    axis.set_ylim(bottom=min(-50, min(transistor + linear)))
    axis.set_xlabel("sampling offset from the trained phase (ps)")
    axis.set_ylabel("smallest eye height (mV)")
    axis.set_title(f"Long route margin scan, {corner}")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m indar.lane")
    parser.add_argument("--model-only", action="store_true")
    parser.add_argument("--corner")
    parser.add_argument("--folder")
    parser.add_argument("--plot")
    parser.add_argument("--margin-plot")
    arguments = parser.parse_args(argv)

    from . import clock_bench

    ws = spice.Workspace(arguments.corner, arguments.folder)
    bits, levels = sent_stream()
    clock = clock_bench.settle(ws)
    plan = train(ws, levels)

    model_figures = {"eye_height_mv": 1e3 * plan["eye"], "worst_eye_mv": 1e3 * plan["worst_eye"],
                     "eye_early_mv": 1e3 * plan["eye_early"], "eye_late_mv": 1e3 * plan["eye_late"],
                     "phase_ps": 1e12 * plan["tau"], "boost": plan["boost"],
                     "dac_lsb_mv": 1e3 * plan["lsb"], "dac_low_mv": 1e3 * plan["dac_low"], "dac_high_mv": 1e3 * plan["dac_high"],
                     **{f"code{index}": code for index, code in enumerate(plan["codes"])},
                     "vctl_settled_v": clock["vctl_settled_v"], "clock_path_ps": clock["path_delay_ps"]}
    if arguments.model_only:
        report(model_figures)
        return 0
    report({f"model_{name}" if not name.startswith(("code", "vctl", "clock", "dac")) else name: value
            for name, value in model_figures.items() if name != "eye_height_mv"})

    wave = run_lane(ws, levels, plan, clock)
    figures = analyse(wave, levels, bits, plan, ws.corner.vdd)
    report(figures)
    if arguments.plot:
        plot_eye(wave, plan, ws.corner.vdd, arguments.plot, ws.corner.name)
    if arguments.margin_plot:
        plot_margin(wave, levels, plan, ws.corner.vdd, arguments.margin_plot, ws.corner.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
