# ----------------------------------------------------------------------------
# lane.py : transistor lane run on the codes trained on the model
# ----------------------------------------------------------------------------
import argparse
import os
import sys
import time
from pathlib import Path

import numpy

from . import aperture, clkpi_bench, ctle_bench, measure, model, noise, sampling, spice, symbols, training
from .model import EDGE, UI

PREAMBLE, COMPARED, TRAILING = 16, 64, 16
SYMBOLS = PREAMBLE + COMPARED + TRAILING
WINDOW = (PREAMBLE, PREAMBLE + COMPARED)
PERIOD = training.stream_levels()
BIT_RATE = 2 / UI
T = 2 * UI
START = 4e-9                # first symbol at the transmitter, after the clocks start
SLICERS = [(phase, index) for phase in "eo" for index in range(3)]
MAX_STEP = 10e-12           # ngspice caps the step at the print step when no maximum is given
RELEASE = 6e-9              # vctl held until the replica clock has run a few cycles
AC_POINTS, AC_STEP = 1024, 20e6
CLOCK_SIDE = {"ckpad_p", "ckpad_n", "ckt_p", "ckt_n", "ck_p", "ck_n", "clk", "clkb", "div_e", "div_o", "clk320", "vctl",
              *(f"q{phase}{index}_{half}" for phase in "eo" for index in range(3) for half in range(2))}
BOOSTS = range(8)
SKEW = model.SKEW_LIMIT      # sampling window of the model bench, which runs no clock loop
RATE_LIMIT = -12.0          # log10 of the error rate that the timing margin holds
BATHTUB = numpy.arange(-128, 129) * UI / 128
LANE_SEED = 21
DAC_PROBE = (-100, 0, 100)

# channel of each route
ROUTES = {
    "long":  ("channel/long_fit.sp",  "channel_long_fit"),
    "short": ("channel/short_fit.sp", "channel_short_fit"),
}

# supply tap of each block group in the lane
TAPS = {
    "ctle":   "i(v.xl.vtap_ctle)",
    "slicer": "i(v.xl.vtap_slicer)",
    "sdac":   "i(v.xl.vtap_sdac)",
    "demux":  "i(v.xl.vtap_demux)",
    "clkpi":  "i(v.xl.vtap_clkpi)",
    "clkrx":  "i(v.xl.vtap_clkrx)",
    "bias":   "i(v.xl.vtap_bias)",
}


def sent_stream():
    bits = symbols.prbs7(2 * SYMBOLS)
    return bits, symbols.bits_to_levels(bits)


# ----------------------------------------------------------------------------
# Lane deck
# ----------------------------------------------------------------------------
def lane_instance(boost, codes, phase=0, boost_nets=None):
    """The lane instance line with control pins tied to the rails as the logic would drive them,
    the phase code in Gray code."""
    pins = ["pad_p pad_n ckpad_p ckpad_n iref vdd 0"]
    pins += boost_nets or ["vdd" if (boost >> bit) & 1 else "0" for bit in range(3)]
    pins += ["vdd" if (sampling.gray(phase) >> bit) & 1 else "0" for bit in range(6)]
    for code in codes:
        word = code & 0xFF
        pins += ["vdd" if (word >> bit) & 1 else "0" for bit in range(8)]
    pins += [f"q{phase}{index}_{half}" for phase, index in SLICERS for half in range(2)]
    pins += ["clk320 vctl vdd 0 lane"]
    return "xl " + " ".join(pins)


def channel_lines(route, ends="chin_p chin_n pad_p pad_n"):
    netlist, subcircuit = ROUTES[route]
    return f".include {spice.ROOT / netlist}", f"xch {ends} {subcircuit}"


def bench_sources(levels, clock_delay, vctl, route="long"):
    """Transmitter, clock, reference current and supply of the bench.

    clock_delay is the time of the bench clock's rising differential zero crossing, modulo T,
    and vctl the clock bench's settled mean with the delay from that crossing to the rise of
    the settled vctl through its mean.
    """
    amplitude = model.level_volts(levels)
    points = [(0.0, 0.0)]
    for index, value in enumerate(amplitude):
        edge = START + index * UI
        points += [(edge - EDGE / 2, points[-1][1]), (edge + EDGE / 2, value)]
    positive = " ".join(f"{time:.5e} {0.6 + value / 2:.6f}" for time, value in points)
    negative = " ".join(f"{time:.5e} {0.6 - value / 2:.6f}" for time, value in points)
    half = T / 2 - EDGE

    rising = (clock_delay - EDGE / 2) % T
    clock, first = ((0.6, 1.0), rising) if rising <= T / 2 else ((1.0, 0.6), rising - T / 2)

    # Until the replica clock runs, the pump steers one way and moves vctl by tens of mV,
    # which the loop then removes over the compared symbols. vctl is therefore held at its
    # settled mean and let go at the point of the cycle where the settled vctl rises through it.
    volts, phase = vctl
    release = clock_delay + phase + T * numpy.ceil((RELEASE - clock_delay - phase) / T)
    return f"""
* bench transmitter, 50 ohm per side, 100 nF coupling
vtxp txp 0 pwl({positive})
vtxn txn 0 pwl({negative})
{spice.transmitter('chin_p', 'chin_n')}
{channel_lines(route)[1]}

* bench clock, 0.4 Vppd, 50 ohm a side
vckp ckp 0 pulse({clock[0]} {clock[1]} {first:.5e} {EDGE:.5e} {EDGE:.5e} {half:.5e} {T:.5e})
vckn ckn 0 pulse({clock[1]} {clock[0]} {first:.5e} {EDGE:.5e} {EDGE:.5e} {half:.5e} {T:.5e})
rckp ckp ckpad_p 50
rckn ckn ckpad_n 50

* reference current and supply
iref vdd iref 50u
rref vdd iref 1meg
vdd  vdd 0 {{vdd}}

* vctl held until {1e9 * release:.3f} ns
vhold vctl_hold 0 {volts:.5f}
shold vctl_hold vctl vctl_free 0 vctl_switch
vfree vctl_free 0 pwl(0 1 {release:.5e} 1 {release + 1e-12:.5e} 0)
.model vctl_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
"""


def output_loads():
    return "\n".join(f"cl{phase}{index}{half} q{phase}{index}_{half} 0 5f" for phase, index in SLICERS for half in range(2))


def lane_deck(ws, levels, boost, codes, phase, clock_delay, vctl, stop, route="long"):
    probes = ["v(xl.slc_p)", "v(xl.slc_n)", "v(xl.clk_s)", "v(xl.clkb_s)", "v(clk320)", "v(xl.div_e)", "v(xl.div_o)",
              "i(vdd)", *TAPS.values(), "v(vctl)", *(f"v(xl.d{phase}{index})" for phase, index in SLICERS),
              *(f"v(q{phase}{index}_{half})" for phase, index in SLICERS for half in range(2))]
    return f"""INDAR lane, {route} channel, PRBS7
{ws.preamble(with_lane=True, merged=True)}{channel_lines(route)[0]}
{bench_sources(levels, clock_delay, vctl, route)}
{lane_instance(boost, codes, phase)}
{output_loads()}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save {' '.join(probes)}
tran {MAX_STEP:.3e} {stop:.5e} 0 {MAX_STEP:.3e}
wrdata lane.txt {' '.join(probes)}
.endc
.end
"""


def data_path():
    """The lane less its clock side and demultiplexers, as subcircuit lane_data with the slicer
    clocks as pins.

    The whole lane's operating point took about 12 s of every .ac run, most of it in the
    clock receiver and the latches behind it. The data path's transfer needs none of them,
    so the clock side is dropped and the slicer clocks are held where the whole lane's
    static bench clock leaves them (clk low, clkb high).
    """
    text = (spice.ROOT / "circuits/lane.sp").read_text()
    kept = []
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0][0].lower() in "xrcv" and CLOCK_SIDE & set(words[1:]):
            continue
        kept.append(line)
    body = "\n".join(kept)
    return body.replace(".subckt lane ", ".subckt lane_data clk_s clkb_s ", 1).replace(".ends lane", ".ends lane_data")


def ac_name(route, boost, supply=None):
    return f"ac_{route}_{boost}" + (f"_{round(1e3 * supply)}mv" if supply is not None else "")


def ac_deck(ws, boosts, route, supplies=None):
    """Small-signal transfer from the transmitter EMF to the slicer inputs at each boost, and
    at each of the given supplies in place of the corner's."""
    include, channel = channel_lines(route)
    instance = lane_instance(0, [0] * 6, boost_nets=["b0", "b1", "b2"])
    instance = "xl clk_low clk_high " + instance[len("xl "):].removesuffix(" lane") + " lane_data"
    lines = [f"INDAR lane small-signal transfer, {route} route\n{ws.preamble()}{data_path()}\n{include}",
             "vtxp txp 0 dc 0.6 ac 0.5", "vtxn txn 0 dc 0.6 ac 0.5 180",
             spice.transmitter("chin_p", "chin_n"),
             channel,
             "vclo clk_low 0 0", "vchi clk_high 0 {vdd}",
             "iref vdd iref 50u", "rref vdd iref 1meg", "vdd vdd 0 {vdd}",
             "vb0 b0 0 0", "vb1 b1 0 0", "vb2 b2 0 0",
             instance, ".control", "set wr_singlescale"]
    for boost in boosts:
        for supply in supplies or [None]:
            volts = ws.corner.vdd if supply is None else supply
            if supply is not None:
                lines += [f"alter vdd dc = {volts}", f"alter vchi dc = {volts}"]
            for bit in range(3):
                lines.append(f"alter vb{bit} dc = {volts if (boost >> bit) & 1 else 0}")
            lines += [f"ac lin {AC_POINTS} {AC_STEP:g} {AC_POINTS * AC_STEP:g}",
                      f"let hre = real(v(xl.slc_p) - v(xl.slc_n))", f"let him = imag(v(xl.slc_p) - v(xl.slc_n))",
                      f"wrdata {ac_name(route, boost, supply)}.txt hre him"]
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
xbias iref vdd 0 nbc nbk nb0 nb1 nb2 nbx nby nbz nbpi bias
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


def dac_output(ws):
    """Step and code-0 offset of the DAC's own output, from three codes."""
    _, text = ws.run("lane_dac", dac_deck(ws, DAC_PROBE))
    low, middle, high = (float(value) for value in _printed(text, len(DAC_PROBE)))
    lsb = (high - low) / (DAC_PROBE[-1] - DAC_PROBE[0])
    return {"lsb": lsb, "offset": middle, "low": middle - 128 * lsb, "high": middle + 127 * lsb}


def compression(ws, boost):
    """The CTLE's large-signal curve at a boost, from a staircase straight into the pads and
    the same deck's .ac for the linear value of each level.

    The channel is left out, because its slow tail made each level depend on the ones before
    it (5.6 mV between the inner levels of the long route at tt) where the curve must be static.
    One curve serves both routes, because the boost capacitors leave the settled levels alone
    (boost 2 and 6 gave the same means within 0.02 mV at tt).
    """
    ws.run("stair", ctle_bench.tran_deck(ws, ws.corner.vdd, False, boost, name="stair", grid=(AC_POINTS, AC_STEP)))
    table = ctle_bench.load_table(ws.folder / "stair.txt", 2)
    _, starts = ctle_bench.staircase()
    means = numpy.array(ctle_bench.level_means(table[:, 0], table[:, 1], starts, ctle_bench.HOLD))
    frequency, gain = ctle_bench.transfer(ctle_bench.load_table(ws.folder / "stair_ac.txt", 3))
    return model.Compression(ctle_bench.linear_levels(frequency, gain), means)


def at_instant(plan, instant, levels):
    """A plan's eyes, periodic levels and thresholds at a sampling instant."""
    time, response = plan["response"]
    curve = plan["curve"]
    moved = dict(plan, tau=instant)
    moved["eye"] = model.eye_at(time, response, levels, WINDOW, instant, curve)[0].min()
    moved["worst_eye"] = model.worst_eye(model.cursors(time, response, instant), curve=curve)
    moved["eye_early"] = model.eye_at(time, response, levels, WINDOW, instant - SKEW, curve)[0].min()
    moved["eye_late"] = model.eye_at(time, response, levels, WINDOW, instant + SKEW, curve)[0].min()
    moved["period"] = curve(model.periodic_received(PERIOD, time, response, instant))
    heights, middles = model.pattern_eye(moved["period"], PERIOD)
    moved["period_eye"], moved["period_thresholds"] = heights.min(), middles
    return moved


def route_plans(ws, route, levels, boosts, curve):
    """Pulse response, the model's optimum and the eyes there of one route at the given boosts.

    The curve serves every boost, because the boost capacitors leave the settled levels alone.
    """
    ws.run(f"lane_ac_{route}", ac_deck(ws, boosts, route))
    plans = {}
    for boost in boosts:
        frequency, transfer = read_transfer(ws.folder / f"{ac_name(route, boost)}.txt")
        time, response = model.pulse_response(frequency, transfer)
        best = model.best_phase(time, response, levels, WINDOW, curve=curve)
        plans[boost] = at_instant(dict(best, response=(time, response), curve=curve), best["tau"], levels)
    return plans


def placed(plan, instant, levels):
    """The instant moved by whole unit intervals to the symbol that it samples best: of the
    instant nearest the optimum and those a UI either side, the one with the largest eye on the
    lane's symbols.

    An instant on the long route's late plateau, more than half a UI after the optimum, still
    samples the symbol before the one whose optimum lies nearest.
    """
    time, response = plan["response"]
    centre = sampling.nearest(instant, plan["tau"])
    return max((centre - UI, centre, centre + UI),
               key=lambda candidate: model.eye_at(time, response, levels, WINDOW, candidate, plan["curve"])[0].min())


def plan_waveform(plan):
    """The compressed slicer input of the periodic stream on the UI/64 grid, made once a plan."""
    if "waveform" not in plan:
        time, response = plan["response"]
        plan["waveform"] = sampling.waveform(time, response, PERIOD, plan["curve"])
    return plan["waveform"]


def supply_paths(ws, route, boost, vctl):
    """The clock path to clkb with the interpolator at code 0, and the peak of the route's pulse
    response, at the two supplies of the drift."""
    supplies = sampling.drift_supplies(ws.corner.vdd)
    ws.run(f"lane_ac_{route}_supply", ac_deck(ws, [boost], route, supplies))
    paths = {"clock": [], "data": [], "supplies": supplies}
    for supply in supplies:
        frequency, transfer = read_transfer(ws.folder / f"{ac_name(route, boost, supply)}.txt")
        paths["data"].append(sampling.peak_time(*model.pulse_response(frequency, transfer)))
        paths["clock"].append(sampling.clkb_path(ws, 0, supply, vctl, f"clock_path_{round(1e3 * supply)}mv"))
    return paths


def phase_terms(ws, clock, aperture):
    """The instant of every phase code: the settled clock path from the pads with the
    interpolator at code 0 and the interpolator's phase of each code against code 0."""
    phases = dict(enumerate(clkpi_bench.phase_run(ws)["phases"]))
    instants = sampling.instants(0.0, 1e-12 * clock["pad_path_ps"], phases, aperture)
    return {"clock": clock, "phases": phases, "instants": instants}


def phase_figures(phase, plan):
    """The clock path and phase steps behind the instants, the code nearest the model's optimum,
    and the supply drift where it was run."""
    clock, instants = phase["clock"], phase["instants"]
    steps = numpy.diff(numpy.append(instants, instants[0] + T))
    offsets = sampling.wrap(instants - plan["tau"], UI)
    figures = {"clock_path_ps": clock["pad_path_ps"], "clock_path_clkb_ps": clock["pad_path_clkb_ps"],
               "clock_pad_lag_ps": clock["pad_lag_ps"], "clock_skew_code0_ps": clock["skew_final_ps"],
               "phase_step_max_ps": 1e12 * steps.max(), "phase_step_min_ps": 1e12 * steps.min(),
               "optimum_code": int(numpy.argmin(numpy.abs(offsets[:sampling.CODES // 2]))),
               "optimum_code_offset_ps": 1e12 * offsets[int(numpy.argmin(numpy.abs(offsets[:sampling.CODES // 2])))]}
    if "supply_paths" in phase:
        paths = phase["supply_paths"]
        moved = sampling.drift(*paths["clock"], *paths["data"], step=paths["supplies"][1] - paths["supplies"][0])
        figures.update({"drift_supply_low_v": paths["supplies"][0], "drift_supply_high_v": paths["supplies"][1],
                        "clock_drift_ps_per_100mv": 1e12 * moved["clock"], "data_drift_ps_per_100mv": 1e12 * moved["data"],
                        "phase_drift_ps_per_100mv": 1e12 * moved["phase"]})
    return figures


def timing(plan, levels, sigma, jitter, skew):
    """Eye margins, error-rate estimate and timing margin of a plan.

    The estimate runs on the periodic stream with the thresholds at the eye centres of the
    trained phase. The timing margin is the width over which it stays below 1e-12, less the
    sampling window of +-skew.
    """
    time, response = plan["response"]
    tau, curve = plan["tau"], plan["curve"]
    rate = lambda shift: model.rate_at(time, response, PERIOD, tau + shift, plan["period_thresholds"], sigma, jitter, curve)
    rates = numpy.array([rate(shift) for shift in BATHTUB])
    early, late = model.open_width(BATHTUB, rates, RATE_LIMIT)
    figures = {"rates": rates, "open_early": early, "open_late": late,
               "margin_ui": (early + late - 2 * skew) / UI,
               "estimate": max(rate(-skew), rate(0.0), rate(skew))}
    for name, floor in (("45", 45e-3), ("zero", 0.0)):
        figures[f"early_{name}"], figures[f"late_{name}"] = model.margins(time, response, levels, WINDOW, tau, floor, curve)
    return figures


def model_codes(plan, dac):
    """DAC codes nearest the model's eye centres on the periodic stream, both phases."""
    return [model.dac_code(threshold, dac["lsb"], dac["offset"]) for threshold in plan["period_thresholds"]] * 2


def link_fields(plans, dac):
    """The route's part of the training link: sampled levels at every boost and the DAC transfer."""
    return {"levels": {boost: plan["period"] for boost, plan in plans.items()},
            "lsb": numpy.full(len(SLICERS), dac["lsb"]),
            "dac_offset": numpy.full(len(SLICERS), dac["offset"])}


def rtl_training(ws, route, plans, dac, offset, seed, name, sigma, instants, levels, pad=0.0, boosts=(), rewrite=None):
    """Offset calibration, phase training and threshold search of the logic on the model's link,
    with the slicer-input noise sigma from .noise; the waveform is given at the boosts listed.
    With rewrite, BOOST is written with that value after ready and the result is the retraining's.

    The eye centres that the codes are judged against are those at the trained instant.
    """
    fields = link_fields(plans, dac)
    offsets = numpy.full(len(SLICERS), offset)
    waveforms = {boost: plan_waveform(plans[boost]) for boost in boosts}
    link = training.Link(**fields, slicer_offset=offsets, noise=sigma, seed=seed, waveform=waveforms,
                         instants=numpy.asarray(instants), pad=pad)
    result = training.train(link, route, ws.folder / "logic" / name, rewrite=rewrite)
    boost = result["boost"]
    if boost not in waveforms:
        raise RuntimeError(f"the logic drove boost {boost} on the {route} route, where the link holds no waveform")
    sample = placed(plans[boost], instants[result["phase"]] + pad, levels)
    trained = training.Link({boost: sampling.stream_samples(waveforms[boost], sample)}, fields["lsb"],
                            fields["dac_offset"], offsets, sigma, seed)
    result["centres"], _ = training.eye_centres(trained, boost)
    result["flags"] = sum(result["timeout"]) + sum(result["search_fail"])
    result["failures"] = max(result["flags"], int(not result["ready"]))
    return result


def _printed(text, count):
    found = [line.split("=")[1].strip() for line in text.splitlines() if line.strip().startswith("v(rp")]
    if len(found) != count:
        raise spice.SpiceError(f"the DAC deck printed {len(found)} of {count} outputs")
    return found


# ----------------------------------------------------------------------------
# Transistor run and its measurements
# ----------------------------------------------------------------------------
def run_lane(ws, levels, plan, clock, route="long"):
    """The whole transistor lane at the trained codes, its bench clock crossing the pads at the
    start of every even symbol; returns the table of probed waveforms."""
    clock_delay = sampling.bench_clock_delay(START, 1e-12 * clock["pad_lag_ps"])
    stop = START + SYMBOLS * UI + 3e-9 + 2 * 4 * UI
    vctl = (clock["vctl_settled_v"], 1e-12 * clock["vctl_phase_ps"])
    ws.run("lane_tran", lane_deck(ws, levels, plan["boost"], plan["codes"], plan["phase"], clock_delay, vctl, stop, route))
    return read_wave(ws.folder / "lane.txt")


def instant_error(wave, vdd, expected, aperture):
    """The even slicers' sampling instant, one aperture delay after each rise of clk at the
    slicers over the compared symbols, against the start of an even symbol at the transmitter:
    its mean less the expected instant, modulo a period, and the instant itself."""
    edges = measure.crossings(wave["time"], wave["v(xl.clk_s)"], vdd / 2, rising=True)
    edges = edges[(edges >= START + WINDOW[0] * UI) & (edges <= START + WINDOW[1] * UI)]
    if edges.size < COMPARED // 4:
        raise measure.MeasureError(f"{edges.size} rising edges of clk over the compared symbols")
    error = float(numpy.mean(sampling.wrap(edges + aperture - START - expected, T)))
    return error, (expected + error) % T


def read_wave(path):
    """The lane's probed waveforms by name, from its wrdata table."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
    except OSError as error:
        raise spice.SpiceError(f"no lane table: {error}") from None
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


def compared(sampling, phase):
    """Which sampling points of a phase fall on the compared symbols."""
    _, phases, symbol = sampling
    inside = (phases == phase) & (symbol >= WINDOW[0]) & (symbol < WINDOW[1])
    if inside.sum() < COMPARED // 2 - 1:
        raise measure.MeasureError(f"phase {phase} sampled {inside.sum()} compared symbols")
    return inside


def phase_eyes(wave, levels, sampling, offset=0.0):
    """Eye heights and centres of each phase over the compared symbols, sampled offset after
    each clock edge, and each phase's sampling delay after the symbol start."""
    instants, _, symbol = sampling
    differential = wave["v(xl.slc_p)"] - wave["v(xl.slc_n)"]
    heights, taus, centres = [], [], []
    for phase in (0, 1):
        inside = compared(sampling, phase)
        values = measure.sample(wave["time"], differential, instants[inside] + offset)
        heights.append(measure.eye_heights(values, levels[symbol[inside]]))
        centres.append(model.pattern_eye(values, levels[symbol[inside]])[1])
        taus.append(float(numpy.mean(instants[inside] + offset - START - symbol[inside] * UI)))
    return heights, taus, centres


def data_rows(decisions):
    """The logic's twelve data inputs, one row a clk320 cycle.

    decisions maps (phase, slicer, half) to the sampled output of net q{phase}{slicer}_{half}.
    Bit 3 s + slicer carries slot s = 2 half + odd, so the slots run in time order.
    """
    names = [(phase, index, half) for phase, index in SLICERS for half in range(2)]
    if sorted(decisions) != sorted(names):
        raise measure.MeasureError("the data rows need all twelve demultiplexer outputs")
    cycles = {len(decisions[name]) for name in names}
    if len(cycles) != 1:
        raise measure.MeasureError("the demultiplexer outputs differ in length")
    rows = numpy.zeros((cycles.pop(), 12), dtype=int)
    for phase, index, half in names:
        slot = 2 * half + (phase == "o")
        rows[:, 3 * slot + index] = numpy.asarray(decisions[(phase, index, half)], dtype=int)
    return rows


def compared_rows(shift_bits):
    """Rows that hold the first and the last compared symbol, for a received stream shifted by shift_bits."""
    first = WINDOW[0] + shift_bits // 2
    return first // 4, (first + COMPARED - 1) // 4


def rtl_check(rows, shift_bits, folder):
    """The logic's checker over the words that hold the compared symbols, read only in lock.

    Without prbs_lock after the last of those words, or with CHECKED other than their number,
    rx_errors counts every bit of them as wrong. rx_count is ERRORS as read.
    """
    first, last = compared_rows(shift_bits)
    check = training.check_words(rows, first, last, folder)
    in_lock = bool(check["lock"]) and check["checked"] == check["words"]
    return {"rx_errors": check["errors"] if in_lock else 32 * check["words"], "rx_count": check["errors"],
            "rx_lock": check["lock"], "rx_checked_words": check["checked"], "rx_words": check["words"],
            "rx_first_row": first, "rx_last_row": last}


def analyse(wave, levels, bits, plan, vdd, dac):
    time = wave["time"]
    half = vdd / 2
    figures = {}

    # words at rising clk320
    edges = measure.crossings(time, wave["v(clk320)"], half, rising=True)
    edges = edges[edges > START]
    decision = {(phase, index, part): measure.sample(time, wave[f"v(q{phase}{index}_{part})"], edges) > half
                for phase, index in SLICERS for part in range(2)}
    even = numpy.array([[[decision[("e", index, part)][cycle] for part in range(2)] for index in range(3)] for cycle in range(edges.size)])
    odd = numpy.array([[[decision[("o", index, part)][cycle] for part in range(2)] for index in range(3)] for cycle in range(edges.size)])
    received = measure.thermometer_bits(measure.demux_thermometer(even, odd))
    figures.update(measure.compare(bits, received, 2 * WINDOW[0], 2 * COMPARED, search=40))
    rows = data_rows(decision)

    # eye at the slicer inputs, at the slicers' aperture after each clock edge
    sampling = sampling_points(wave, levels, vdd)
    heights, taus, centres = phase_eyes(wave, levels, sampling, plan["aperture"])
    transistor_eye = min(min(row) for row in heights)
    figures["eye_height_mv"] = 1e3 * transistor_eye
    figures["eye_even_mv"] = 1e3 * min(heights[0])
    figures["eye_odd_mv"] = 1e3 * min(heights[1])

    # Thresholds against the transistor eye centres, both read one aperture after the edge.
    # Training aims at the periodic stream's centres at the model's phase, so the share by which
    # the model itself puts each phase's compared symbols elsewhere is taken out.
    shares = pattern_shares(plan["period_thresholds"], model_centres(plan, levels, sampling, taus), dac)
    distances = slicer_distances(centres, plan["codes"], dac["aperture_frame"]) - shares
    for index, (distance, share) in enumerate(zip(distances, shares)):
        figures[f"slicer{index}_distance_mv"] = 1e3 * distance
        figures[f"slicer{index}_pattern_mv"] = 1e3 * share
    figures["slicer_distance_mv"] = 1e3 * float(numpy.abs(distances).max())

    # model at the same instants, with the kickback
    response_time, response = plan["response"]
    pull = kickback(dac)
    edge_eye = min(model.eye_at(response_time, response, levels, WINDOW, tau, plan["curve"])[0].min() for tau in taus)
    model_eye = float(model.kicked(edge_eye, pull))
    figures["model_eye_edge_mv"] = 1e3 * edge_eye
    figures["model_eye_mv"] = 1e3 * model_eye
    figures["model_eye_error_pct"] = 100 * abs(model_eye - transistor_eye) / abs(transistor_eye)
    figures["sampling_skew_ps"] = 1e12 * (taus[1] - taus[0])
    figures["sampling_skew_abs_ps"] = abs(figures["sampling_skew_ps"])
    figures["lane_clock_rise_ps"] = 1e12 * numpy.mean([noise.rise_time(time, wave[net], vdd, COMPARED // 2)
                                                       for net in ("v(xl.clk_s)", "v(xl.clkb_s)")])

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
    return figures, rows


# ----------------------------------------------------------------------------
# Block power and skew
# ----------------------------------------------------------------------------
def mean_current(time, current, start, stop):
    """Mean of a current over start to stop, trapezoidal on the simulator's points."""
    time, current = measure.trace(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError("the power window lies outside the run")
    inside = (time >= start) & (time <= stop)
    grid = numpy.concatenate([[start], time[inside], [stop]])
    return float(numpy.trapezoid(numpy.interp(grid, time, current), grid) / (stop - start))


def block_powers(wave, vdd, start, stop):
    """Mean power of each block group from its supply tap, the bench supply's total and the
    rest, in W.

    The rest is what the bench supply gives outside the taps, which is the reference current
    into iref and its 1 Mohm. A tap's current is positive into the block, so a tap read the
    wrong way round shows as a negative power.
    """
    missing = [probe for probe in ("i(vdd)", *TAPS.values()) if probe not in wave]
    if missing:
        raise measure.MeasureError(f"the block powers need every supply tap, {', '.join(missing)} missing")
    time = wave["time"]
    powers = {group: vdd * mean_current(time, wave[probe], start, stop) for group, probe in TAPS.items()}
    powers["total"] = -vdd * mean_current(time, wave["i(vdd)"], start, stop)
    powers["rest"] = powers["total"] - sum(powers[group] for group in TAPS)
    return powers


def power_figures(wave, vdd):
    """Block powers over the compared symbols, in mW."""
    start, stop = START + WINDOW[0] * UI, START + WINDOW[1] * UI
    return {f"power_{group}_mw": 1e3 * value for group, value in block_powers(wave, vdd, start, stop).items()}


def skew_figures(sampling_skew_ps, clock):
    """The clock settle's settled mean skew beside the lane's, and the lane's less it."""
    return {"settle_skew_final_ps": clock["skew_final_ps"], "skew_gap_ps": sampling_skew_ps - clock["skew_final_ps"]}


# ----------------------------------------------------------------------------
# Eye plot
# ----------------------------------------------------------------------------
def draw_eye(axis, wave, vdd, title):
    time = wave["time"]
    differential = 1e3 * (wave["v(xl.slc_p)"] - wave["v(xl.slc_n)"])
    for phase, clock, colour in (("even", "v(xl.clk_s)", "tab:blue"), ("odd", "v(xl.clkb_s)", "tab:orange")):
        instants = measure.crossings(time, wave[clock], vdd / 2, rising=True)
        instants = instants[(instants > START + WINDOW[0] * UI) & (instants < START + WINDOW[1] * UI)]
        for instant in instants:
            grid = numpy.linspace(instant - UI, instant + UI, 161)
            axis.plot(1e12 * (grid - instant), numpy.interp(grid, time, differential), color=colour, lw=0.4, alpha=0.5)
        axis.plot([], [], color=colour, label=f"{phase} phase")
    axis.axvline(0, color="k", lw=0.8, ls="--")
    axis.set_xlabel("time from the slicer clock edge (ps)")
    axis.set_title(title, fontsize=10)
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)


def plot_eyes(waves, vdd, path, corner):
    """The slicer inputs of each route's lane around the clock edges, one panel a route."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(1, len(waves), figsize=(4.5 * len(waves) + 1.5, 4), dpi=90, sharey=True, squeeze=False)
    for axis, (route, wave) in zip(axes[0], waves.items()):
        draw_eye(axis, wave, vdd, f"{route.capitalize()} route, {corner}, transistor lane")
    axes[0][0].set_ylabel("slicer input, differential (mV)")
    figure.tight_layout()
    figure.savefig(path)


def plot_margin(wave, levels, plan, vdd, path, corner, route="long"):
    """Smallest eye against the sampling offset, transistors and model on the same symbols."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    sampling = sampling_points(wave, levels, vdd)
    _, taus, _ = phase_eyes(wave, levels, sampling, plan["aperture"])
    response_time, response = plan["response"]
    offsets = numpy.arange(-12, 13) * UI / 32
    transistor, linear = [], []
    for offset in offsets:
        heights, _, _ = phase_eyes(wave, levels, sampling, plan["aperture"] + offset)
        transistor.append(1e3 * min(min(row) for row in heights))
        linear.append(1e3 * min(model.eye_at(response_time, response, levels, WINDOW, tau + offset, plan["curve"])[0].min() for tau in taus))
    figure, axis = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(1e12 * offsets, transistor, "o-", ms=3, label="transistor lane")
    axis.plot(1e12 * offsets, linear, "s--", ms=3, label="link model, same symbols")
    axis.axhline(45, color="k", lw=0.8, ls=":")
    axis.set_ylim(bottom=min(-50, min(transistor + linear)))
    axis.set_xlabel("sampling offset from the trained phase (ps)")
    axis.set_ylabel("smallest eye height (mV)")
    axis.set_title(f"{route.capitalize()} route margin scan, {corner}")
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


def kickback(dac):
    """The kickback pull of an in-situ DAC transfer, from its steps at the edge and one
    aperture delay later."""
    return model.kickback_pull(dac["lsb"], dac["aperture_frame"]["lsb"])


def block_terms(ws, boosts, curve, rise):
    """The block figures that the model takes: slicer aperture, in-situ DAC transfer and the
    kickback pull read from it, noise at the slicer inputs for each route's boost and clock
    jitter from the bench clock, the clock receiver and the interpolator.

    The DAC's own transfer and the curve's static gain place the windows of the threshold ramp,
    and the rise of the settled clock at the slicers sets the edges of the slicer benches.
    """
    terms = {"dac_output": dac_output(ws), "clock_rise": rise}
    gain = (curve.measured[-1] - curve.measured[0]) / (2 * model.EMF_OUTER)

    # slicer benches clocked with the lane's clock edge
    terms.update(aperture.aperture(ws, terms["clock_rise"]))
    terms["dac"] = aperture.thresholds(ws, boosts["long"], terms["dac_output"], gain, terms["aperture"], terms["clock_rise"])
    terms["kickback"] = kickback(terms["dac"])

    density = noise.slicer_density(ws)
    terms["slicer_noise"] = noise.sampled_noise(density, terms["integration"])
    terms["ctle_noise"] = {route: noise.ctle_noise(ws, boost) for route, boost in boosts.items()}
    terms["sigma"] = {route: float(numpy.hypot(value, terms["slicer_noise"])) for route, value in terms["ctle_noise"].items()}
    terms["clock_noise"] = noise.clock_noise(ws)
    terms["clock_jitter"] = noise.crossing_jitter(terms["clock_noise"], noise.clock_slope())

    # interpolator jitter, from the phase run that also gives the instants
    added = clkpi_bench.jitter(ws)
    terms.update(clkpi_noise=added["noise"], clkpi_slope=added["slope"], clkpi_slope_code=added["slope_code"])
    terms["clkpi_jitter"] = noise.crossing_jitter(added["noise"], added["slope"], bench=0.0)
    terms["jitter"] = float(numpy.hypot(terms["clock_jitter"], terms["clkpi_jitter"]))
    return terms


def term_figures(terms, curve):
    """The printed block figures, with the model's levels against the staircase means."""
    dac = terms["dac"]
    figures = {"dac_lsb_mv": 1e3 * dac["lsb"], "dac_low_mv": 1e3 * dac["low"], "dac_high_mv": 1e3 * dac["high"],
               "dac_offset_mv": 1e3 * dac["offset"], "dac_output_lsb_mv": 1e3 * terms["dac_output"]["lsb"],
               "dac_lsb_aperture_mv": 1e3 * dac["aperture_frame"]["lsb"],
               "dac_offset_aperture_mv": 1e3 * dac["aperture_frame"]["offset"],
               "kickback_pull_pct": 100 * terms["kickback"], "slicer_clock_rise_ps": 1e12 * terms["clock_rise"],
               "aperture_ps": 1e12 * terms["aperture"], "integration_ps": 1e12 * terms["integration"],
               "noise_slicer_mv": 1e3 * terms["slicer_noise"],
               "clock_noise_mv": 1e3 * terms["clock_noise"], "clock_jitter_ps": 1e12 * terms["clock_jitter"],
               "clkpi_noise_mv": 1e3 * terms["clkpi_noise"], "clkpi_slope_min_mv_per_ps": 1e-9 * terms["clkpi_slope"],
               "clkpi_slope_min_code": terms["clkpi_slope_code"], "clkpi_jitter_ps": 1e12 * terms["clkpi_jitter"],
               "jitter_ps": 1e12 * terms["jitter"]}
    for route, value in terms["ctle_noise"].items():
        figures[f"{route}_noise_ctle_mv"] = 1e3 * value
        figures[f"{route}_noise_mv"] = 1e3 * terms["sigma"][route]
    modelled = curve(curve.linear)
    for index in range(4):
        figures[f"level{index}_mv"] = 1e3 * curve.measured[index]
        figures[f"model_level{index}_mv"] = 1e3 * modelled[index]
    figures["level_error_pct"] = 100 * curve.error
    return figures


def timing_figures(prefix, plan, margins, sigma, jitter, skew):
    return {f"{prefix}eye_height_mv": 1e3 * plan["eye"], f"{prefix}eye_early_mv": 1e3 * plan["eye_early"],
            f"{prefix}eye_late_mv": 1e3 * plan["eye_late"], f"{prefix}worst_eye_mv": 1e3 * plan["worst_eye"],
            f"{prefix}phase_ps": 1e12 * plan["tau"],
            f"{prefix}margin_early_45_ps": 1e12 * margins["early_45"], f"{prefix}margin_late_45_ps": 1e12 * margins["late_45"],
            f"{prefix}margin_early_zero_ps": 1e12 * margins["early_zero"], f"{prefix}margin_late_zero_ps": 1e12 * margins["late_zero"],
            f"{prefix}timing_margin_ui": margins["margin_ui"], f"{prefix}ber_estimate_log10": margins["estimate"],
            f"{prefix}noise_sigma_mv": 1e3 * sigma, f"{prefix}jitter_sigma_ps": 1e12 * jitter, f"{prefix}skew_window_ps": 1e12 * skew}


def slicer_distances(centres, codes, dac):
    """Each slicer's threshold, from its code and the in-situ transfer, less its transistor eye centre."""
    centres = numpy.asarray(centres, dtype=float).reshape(-1)
    if centres.size != len(SLICERS) or len(codes) != len(SLICERS):
        raise measure.MeasureError("the distances need a code and an eye centre for each of the six slicers")
    thresholds = dac["offset"] + numpy.asarray(codes, dtype=float) * dac["lsb"]
    return thresholds - centres


def model_centres(plan, levels, sampling, taus):
    """The model's eye centres of each phase on the compared symbols, at each phase's own instant."""
    time, response = plan["response"]
    _, _, symbol = sampling
    centres = []
    for phase, tau in enumerate(taus):
        chosen = symbol[compared(sampling, phase)]
        values = plan["curve"](model.received(levels, time, response, tau))[chosen]
        centres.append(model.pattern_eye(values, levels[chosen])[1])
    return numpy.array(centres)


def pattern_shares(targets, centres, dac):
    """How far the training's targets lie from the model's own eye centres on the lane's symbols
    and instants, moved by the kickback into the frame one aperture delay after the edge; each
    phase's three targets are those of the periodic stream at the model's phase."""
    targets = numpy.asarray(targets, dtype=float)
    centres = numpy.asarray(centres, dtype=float)
    if targets.shape != (3,) or centres.shape != (2, 3):
        raise measure.MeasureError("the shares need three targets and three model centres a phase")
    return model.kicked(targets[None, :] - centres, kickback(dac)).reshape(-1)


def stage(label, name, begun):
    """A line as a stage starts, to stderr and to the file that INDAR_STAGES names.

    signoff keeps a bench's stdout and stderr in its log until the bench ends, so make
    passes its own stderr here to show the stages as they start. The line holds no '=',
    because signoff reads every 'name = number' line of that log as a figure.
    """
    minutes, seconds = divmod(int(time.monotonic() - begun), 60)
    line = f"{label}: {name}, {minutes} min {seconds:02d} s"
    print(line, file=sys.stderr, flush=True)
    target = os.environ.get("INDAR_STAGES")
    if target:
        try:
            with open(target, "a") as handle:
                print(line, file=handle)
        except OSError as error:
            print(f"{label}: no stage line to {target} ({error.strerror})", file=sys.stderr, flush=True)


def main(argv=None):
    begun = time.monotonic()
    parser = argparse.ArgumentParser(prog="python3 -m indar.lane")
    parser.add_argument("--corner")
    parser.add_argument("--folder")
    parser.add_argument("--plot")
    parser.add_argument("--margin-plot")
    parser.add_argument("--route", choices=sorted(ROUTES), default="long", help="route of the transistor lane")
    parser.add_argument("--eye-plot", help="draw the eyes of two lane runs, long and short, into this file")
    parser.add_argument("--runs", nargs=2, metavar=("LONG", "SHORT"), help="with --eye-plot, the two runs' folders")
    arguments = parser.parse_args(argv)

    # eyes of two finished runs
    if arguments.eye_plot:
        if not arguments.runs:
            parser.error("--eye-plot needs --runs LONG SHORT")
        corner = spice.current_corner(arguments.corner)
        waves = {route: read_wave(Path(folder) / "lane.txt") for route, folder in zip(("long", "short"), arguments.runs)}
        plot_eyes(waves, corner.vdd, arguments.eye_plot, corner.name)
        return 0

    ws = spice.Workspace(arguments.corner, arguments.folder)
    label = f"lane {arguments.route} {ws.corner.name}"
    bits, levels = sent_stream()
    settings = training.reset_boosts(ws.folder / "logic" / "settings")

    # Phase and thresholds trained on the model; the curve and the DAC transfer are the long
    # boost's for both routes, as in the model bench.
    route = arguments.route
    stage(label, "clock settle at code 0", begun)
    start = sampling.settle(ws, 0, "clock_settle_code0")

    stage(label, "block benches", begun)
    curve = compression(ws, settings["long"])
    terms = block_terms(ws, settings, curve, start["rise"])
    dac = terms["dac"]
    phase = phase_terms(ws, start, terms["aperture"])
    plans = route_plans(ws, route, levels, [settings[route]], curve)

    stage(label, "training", begun)
    result = rtl_training(ws, route, plans, dac, 0.0, LANE_SEED, route, terms["sigma"][route], phase["instants"], levels,
                          0.0, [settings[route]])
    boost, code = result["boost"], result["phase"]
    expected = phase["instants"][code]
    plan = at_instant(plans[boost], placed(plans[boost], expected, levels), levels)
    plan.update(boost=boost, codes=result["codes"], phase=code, aperture=terms["aperture"])

    # clock settle at the trained code, whose value and ripple phase start the lane's loop
    stage(label, f"clock settle at code {code}", begun)
    clock = sampling.settle(ws, code, "clock_settle")
    skew = 1e-12 * clock["skew_ps"]
    try:
        estimate = timing_figures("model_", plan, timing(plan, levels, terms["sigma"][route], terms["jitter"], skew),
                                  terms["sigma"][route], terms["jitter"], skew)
    except ValueError as error:
        print(f"lane: no error-rate estimate at the trained phase, {error}", file=sys.stderr)
        estimate = {"model_eye_height_mv": 1e3 * plan["eye"]}
    report({"training_failures": result["failures"], "ready": int(result["ready"]), "training_cycles": result["cycles"],
            "boost": boost, "phase_code": code, "phase_fail": int(result["phase_fail"]), "phase_width": result["phase_width"],
            "phase_cycles": result["phase_cycles"], "model_instant_ps": 1e12 * (expected % T),
            "model_optimum_offset_ps": 1e12 * (plan["tau"] - plans[boost]["tau"]),
            **estimate,
            **term_figures(terms, curve),
            **phase_figures(phase, plans[boost]),
            **{f"code{index}": value for index, value in enumerate(result["codes"])},
            **{f"model_code{index}": value for index, value in enumerate(model_codes(plan, dac))},
            "vctl_settled_v": clock["vctl_settled_v"], "clock_path_trained_ps": clock["pad_path_ps"]})

    # transistor run, word check, sampling instant, block power and skew against the settle
    stage(label, "transient", begun)
    wave = run_lane(ws, levels, plan, clock, route)

    stage(label, "analysis", begun)
    figures, rows = analyse(wave, levels, bits, plan, ws.corner.vdd, dac)
    figures.update(rtl_check(rows, figures["shift_bits"], ws.folder / "logic" / "check"))
    error, instant = instant_error(wave, ws.corner.vdd, expected, terms["aperture"])
    figures.update({"sampling_instant_ps": 1e12 * instant, "instant_error_ps": 1e12 * error,
                    "instant_error_abs_ps": 1e12 * abs(error)})
    figures.update(power_figures(wave, ws.corner.vdd))
    figures.update(skew_figures(figures["sampling_skew_ps"], clock))
    report(figures)
    if arguments.plot:
        plot_eyes({route: wave}, ws.corner.vdd, arguments.plot, ws.corner.name)
    if arguments.margin_plot:
        plot_margin(wave, levels, plan, ws.corner.vdd, arguments.margin_plot, ws.corner.name, route)
    stage(label, "done", begun)
    return 0


if __name__ == "__main__":
    sys.exit(main())
