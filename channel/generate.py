#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# generate.py : ladder and fitted netlists of the bench channels
# ----------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.optimize import brentq, nnls

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from indar.model import EDGE, UI as UNIT_INTERVAL  # noqa: E402

LIGHT = 299792458.0
IMPEDANCE = 50.0
TARGET_FREQUENCY = 640e6

# Skin impedance (1 + j) k sqrt(f) and constant loss tangent are both fitted
# from 30 MHz to 5 GHz, which holds the pulse spectrum that matters.
FIT_BAND = (30e6, 5e9)
SKIN_CORNERS = numpy.geomspace(10.7e6, 13.9e9, 4)
DIELECTRIC_CORNERS = numpy.geomspace(37e6, 4.1e9, 3)

# Rational fit: the T line takes most of the delay, because the rest of S21 must stay
# causal for the fit. With the whole delay taken out the fit missed the pulse by 2% to 4%.
@dataclass(frozen=True)
class FitSetting:
    delay_share: float        # of the line delay, carried by the T line
    top: float                # Hz, highest fitted frequency
    real_poles: int
    complex_pairs: int


FIT_POINTS = 300
FIT_ROUNDS = 8
FITS = {
    "short": FitSetting(0.80, 15e9, 6, 16),
    "long":  FitSetting(0.85, 10e9, 6, 12),
}


class ChannelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Route:
    name: str
    title: str
    length: float             # m
    permittivity: float       # effective, at 640 MHz
    loss_tangent: float
    dc_resistance: float      # ohm/m, trace and return
    target_db: float          # loss at 640 MHz
    segments: int
    station: int              # segments whose loss is lumped together


# ----------------------------------------------------------------------------
# Routes
# ----------------------------------------------------------------------------
# Short: 20 um x 12 um fine-line package trace on build-up film.
# Long: 75 um x 18 um FR4 stripline.
# The fitted skin coefficient k covers the return path and copper roughness.
# Every segment holds its own L and C, but the skin and dielectric networks
# of three segments sit together in the middle one. This cuts the unknowns
# by more than half and leaves the pulse response within 2.1% of the
# distributed line, because the stations lie 38 ps and 59 ps apart.
ROUTES = {
    "short": Route("short", "package route", 0.05, 3.4, 0.015, 72.0, 3.0, 24,  3),
    "long":  Route("long",  "board route",   0.40, 4.0, 0.020, 12.7, 8.0, 135, 3),
}


# ----------------------------------------------------------------------------
# Shape networks
# ----------------------------------------------------------------------------
def skin_resistances():
    """Resistances of the parallel R-L sections for k = 1 ohm/m/sqrt(Hz)."""
    frequency = numpy.geomspace(*FIT_BAND, 300)
    section = skin_section_response(frequency)
    target = (1 + 1j) * numpy.sqrt(frequency)
    weighted = section / numpy.abs(target)[:, None]
    matrix = numpy.vstack([weighted.real, weighted.imag])
    goal = numpy.concatenate([(target / numpy.abs(target)).real, (target / numpy.abs(target)).imag])
    resistance, _ = nnls(matrix, goal)
    return resistance


def skin_section_response(frequency):
    ratio = 1j * numpy.asarray(frequency)[:, None] / SKIN_CORNERS
    return ratio / (1 + ratio)


def dielectric_capacitances():
    """Capacitances of the series R-C branches for C = 1 F/m and tan d = 1."""
    frequency = numpy.geomspace(*FIT_BAND, 300)
    conductance = dielectric_branch_response(frequency).real / (2 * numpy.pi * frequency[:, None])
    capacitance, _ = nnls(conductance, numpy.ones_like(frequency))
    return capacitance


def dielectric_branch_response(frequency):
    """Admittance of each branch per farad."""
    omega = 2 * numpy.pi * numpy.asarray(frequency)[:, None]
    return 1j * omega / (1 + 1j * omega / (2 * numpy.pi * DIELECTRIC_CORNERS))


SKIN_SHAPE = skin_resistances()
DIELECTRIC_SHAPE = dielectric_capacitances()


# ----------------------------------------------------------------------------
# Segment elements
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Segment:
    resistance: float
    inductance: float
    skin_resistance: tuple
    skin_inductance: tuple
    capacitance: float
    dielectric_resistance: tuple
    dielectric_capacitance: tuple


def segment(route, skin):
    """Element values of one ladder segment for skin coefficient k (ohm/m/sqrt(Hz))."""
    step = route.length / route.segments
    delay = numpy.sqrt(route.permittivity) / LIGHT
    inductance = IMPEDANCE * delay
    capacitance = delay / IMPEDANCE

    skin_resistance = skin * SKIN_SHAPE
    skin_inductance = skin_resistance / (2 * numpy.pi * SKIN_CORNERS)

    # Debye branches raise the low-frequency capacitance, so the plain
    # capacitor is reduced to hold the line capacitance at 640 MHz.
    branch_capacitance = capacitance * route.loss_tangent * DIELECTRIC_SHAPE
    held = numpy.sum(branch_capacitance / (1 + (TARGET_FREQUENCY / DIELECTRIC_CORNERS) ** 2))
    branch_resistance = 1 / (2 * numpy.pi * DIELECTRIC_CORNERS * branch_capacitance)

    return Segment(route.dc_resistance * step, inductance * step,
                   tuple(skin_resistance * step), tuple(skin_inductance * step),
                   (capacitance - held) * step,
                   tuple(branch_resistance / step), tuple(branch_capacitance * step))


def series_impedance(cell, frequency, share=1):
    """Series branch with the loss of share segments and the inductance of one."""
    omega = 2 * numpy.pi * numpy.asarray(frequency, dtype=float)
    impedance = share * cell.resistance + 1j * omega * cell.inductance
    for resistance, inductance in zip(cell.skin_resistance, cell.skin_inductance):
        impedance = impedance + share * resistance * 1j * omega * inductance / (resistance + 1j * omega * inductance)
    return impedance


def shunt_admittance(cell, frequency, share=1):
    """Shunt branch with the dielectric loss of share segments and the capacitance of one."""
    omega = 2 * numpy.pi * numpy.asarray(frequency, dtype=float)
    admittance = 1j * omega * cell.capacitance
    for resistance, capacitance in zip(cell.dielectric_resistance, cell.dielectric_capacitance):
        admittance = admittance + share * 1j * omega * capacitance / (1 + 1j * omega * resistance * capacitance)
    return admittance


def is_station(route, index):
    """Whether segment index (from 0) carries the loss of its group."""
    return index % route.station == route.station // 2


# ----------------------------------------------------------------------------
# Ladder transfer
# ----------------------------------------------------------------------------
def ladder_chain(route, skin, frequency):
    """ABCD matrix of one side of the ladder, one 2x2 block a frequency."""
    if route.segments % route.station:
        raise ChannelError(f"{route.name}: {route.segments} segments do not split into groups of {route.station}")
    cell = segment(route, skin)
    one = numpy.ones(numpy.shape(frequency), dtype=complex)
    zero = numpy.zeros_like(one)

    def series(impedance):
        return numpy.array([[one, impedance], [zero, one]]).transpose(2, 0, 1)

    def shunt(admittance):
        return numpy.array([[one, zero], [admittance, one]]).transpose(2, 0, 1)

    plain = series(series_impedance(cell, frequency, share=0))
    lossy = series(series_impedance(cell, frequency, share=route.station))
    capacitor = shunt_admittance(cell, frequency, share=0)
    dielectric = shunt_admittance(cell, frequency, share=route.station) - capacitor

    chain = shunt(capacitor / 2)
    for index in range(route.segments):
        last = index == route.segments - 1
        admittance = capacitor / 2 if last else capacitor
        if is_station(route, index):
            chain = chain @ lossy @ shunt(admittance + dielectric)
        else:
            chain = chain @ plain @ shunt(admittance)
    return chain


def ladder_s21(route, skin, frequency):
    """S21 of one side with 50 ohm ports, from the ladder's own elements."""
    chain = ladder_chain(route, skin, frequency)
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    return 2 / (a + b / IMPEDANCE + c * IMPEDANCE + d)


def ladder_s(route, skin, frequency):
    """Two-port S matrix of one side with 50 ohm ports; the ladder is reciprocal."""
    chain = ladder_chain(route, skin, frequency)
    a, b, c, d = chain[:, 0, 0], chain[:, 0, 1], chain[:, 1, 0], chain[:, 1, 1]
    denominator = a + b / IMPEDANCE + c * IMPEDANCE + d
    s11 = (a + b / IMPEDANCE - c * IMPEDANCE - d) / denominator
    s22 = (-a + b / IMPEDANCE - c * IMPEDANCE + d) / denominator
    s21 = 2 / denominator
    return numpy.array([[s11, s21], [s21, s22]]).transpose(2, 0, 1)


def line_s21(route, skin, frequency):
    """S21 of the distributed line with the same per-metre networks."""
    cell = segment(route, skin)
    step = route.length / route.segments
    impedance = series_impedance(cell, frequency) / step
    admittance = shunt_admittance(cell, frequency) / step
    propagation = numpy.sqrt(impedance * admittance) * route.length
    characteristic = numpy.sqrt(impedance / admittance)
    a = d = numpy.cosh(propagation)
    b = characteristic * numpy.sinh(propagation)
    c = numpy.sinh(propagation) / characteristic
    return 2 / (a + b / IMPEDANCE + c * IMPEDANCE + d)


def loss_db(s21):
    """Insertion loss in dB (positive) of complex S21 values."""
    magnitude = numpy.abs(numpy.asarray(s21, dtype=complex))
    if magnitude.size == 0 or not numpy.all(numpy.isfinite(magnitude)) or numpy.any(magnitude <= 0):
        raise ChannelError("S21 is empty, zero or not finite")
    return -20 * numpy.log10(magnitude)


def fit_skin(route):
    """Skin coefficient that puts the ladder's loss at 640 MHz on target."""
    def miss(skin):
        return loss_db(ladder_s21(route, skin, [TARGET_FREQUENCY]))[0] - route.target_db
    return brentq(miss, 1e-9, 1.0, xtol=1e-12)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def netlist(route):
    skin = fit_skin(route)
    cell = segment(route, skin)
    name = f"channel_{route.name}"
    delay = route.length * numpy.sqrt(route.permittivity) / LIGHT
    loss = loss_db(ladder_s21(route, skin, [0.0, TARGET_FREQUENCY]))
    rule = "* " + "-" * 76

    lines = [rule, f"* {route.name}.sp : {route.title} channel, RLGC ladder", rule,
             "* Generated by channel/generate.py (do not edit).", "*",
             f"* length {route.length * 100:.0f} cm, eps_eff {route.permittivity}, tan d {route.loss_tangent},"
             f" Rdc {route.dc_resistance} ohm/m, skin k {skin * 1e3:.4f} mohm/m/sqrt(Hz)",
             f"* {route.segments} segments of {delay / route.segments * 1e12:.1f} ps, loss lumped every"
             f" {route.station} segments, delay {delay * 1e12:.0f} ps",
             f"* loss {loss[0]:.3f} dB at DC and {loss[1]:.3f} dB at 640 MHz", ""]

    share = route.station
    lines += [f".subckt {name}_station a b",
              f"rdc  a  s0  {cell.resistance * share:.6e}",
              f"lext s0 s1  {cell.inductance:.6e}"]
    for index, (resistance, inductance) in enumerate(zip(cell.skin_resistance, cell.skin_inductance), 1):
        right = "b" if index == len(cell.skin_resistance) else f"s{index + 1}"
        lines += [f"rs{index}  s{index} {right:3s} {resistance * share:.6e}",
                  f"ls{index}  s{index} {right:3s} {inductance * share:.6e}"]
    lines += [".ends", "", f".subckt {name}_dielectric a"]
    for index, (resistance, capacitance) in enumerate(zip(cell.dielectric_resistance,
                                                          cell.dielectric_capacitance), 1):
        lines += [f"rd{index}  a  d{index}  {resistance / share:.6e}",
                  f"cd{index}  d{index} 0   {capacitance * share:.6e}"]
    lines += [".ends", "", f".subckt {name} in_p in_n out_p out_n"]

    for side in ("p", "n"):
        nodes = [f"in_{side}", *(f"{side}{index}" for index in range(1, route.segments)), f"out_{side}"]
        lines.append(f"c{side}0    {nodes[0]:6s} 0      {cell.capacitance / 2:.6e}")
        for index in range(route.segments):
            left, right = nodes[index], nodes[index + 1]
            number = index + 1
            if is_station(route, index):
                lines.append(f"x{side}s{number:<3d} {left:6s} {right:6s} {name}_station")
            else:
                lines.append(f"l{side}{number:<4d} {left:6s} {right:6s} {cell.inductance:.6e}")
            capacitance = cell.capacitance / 2 if number == route.segments else cell.capacitance
            lines.append(f"c{side}{number:<4d} {right:6s} 0      {capacitance:.6e}")
            if is_station(route, index):
                lines.append(f"x{side}d{number:<3d} {right:6s} {name}_dielectric")
    lines += [".ends", ""]
    return "\n".join(lines), skin


def write_all(folder=HERE):
    fits = {}
    for route in ROUTES.values():
        text, skin = netlist(route)
        (Path(folder) / f"{route.name}.sp").write_text(text)
        (Path(folder) / f"{route.name}_fit.sp").write_text(fit_netlist(route))
        fits[route.name] = skin
    return fits


# ----------------------------------------------------------------------------
# Rational fit beside the ladder
# ----------------------------------------------------------------------------
def line_delay(route):
    return route.length * numpy.sqrt(route.permittivity) / LIGHT


def fit_frequencies(route):
    return numpy.concatenate([[0.0], numpy.geomspace(1e6, FITS[route.name].top, FIT_POINTS)])


def vector_fit(route):
    """Vector fit of one ladder side with part of its delay taken out of S21.

    The T line goes at the input, so S22 holds as fitted and S11 gains the line's
    round trip. The bench sources are matched, so nothing returns to the input.
    """
    import warnings
    import skrf

    setting = FITS[route.name]
    frequency = fit_frequencies(route)
    delay = setting.delay_share * line_delay(route)
    matrix = ladder_s(route, fit_skin(route), frequency)
    advance = numpy.exp(2j * numpy.pi * frequency * delay)
    matrix[:, 1, 0] *= advance
    matrix[:, 0, 1] *= advance
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=matrix, z0=IMPEDANCE)

    # The constants take up what is left of the DC point, because a DC error of 1e-5 in S
    # is a shunt conductance of about 1e-5 S, which pulls the floating channel's common
    # mode away from the receiver termination. The delayed S21 beside the raw reflections
    # is slightly active at low frequency, and enforcing passivity moves the DC point
    # again, so the two steps alternate until both hold.
    fit = skrf.vectorFitting.VectorFitting(network)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fit.vector_fit(n_poles_real=setting.real_poles, n_poles_cmplx=setting.complex_pairs, init_pole_spacing="log")
        for _ in range(FIT_ROUNDS):
            for index, response in enumerate(matrix[0].reshape(-1)):
                row, column = divmod(index, 2)
                fit.constant_coeff[index] += response.real - fit.get_model_response(row, column, [0.0])[0].real
            if fit.is_passive():
                break
            fit.passivity_enforce(n_samples=2000, f_max=setting.top)
    if not fit.is_passive():
        raise ChannelError(f"{route.name}: the rational fit is not passive after {FIT_ROUNDS} rounds")
    if shunt_conductance(fit) > 1e-12:
        raise ChannelError(f"{route.name}: the rational fit leaks {shunt_conductance(fit):.2e} S to ground at DC")
    return fit, delay


def shunt_conductance(fit):
    """Largest conductance from a port to ground at DC; zero for a series channel."""
    matrix = numpy.array([[fit.get_model_response(row, column, [0.0])[0] for column in range(2)] for row in range(2)])
    admittance = (numpy.eye(2) - matrix) @ numpy.linalg.inv(numpy.eye(2) + matrix) / IMPEDANCE
    return float(numpy.max(numpy.abs(admittance.sum(axis=1).real)))


def fit_s21(fit, delay, frequency):
    """S21 of the fitted side with its T line."""
    frequency = numpy.asarray(frequency, dtype=float)
    return fit.get_model_response(1, 0, frequency) * numpy.exp(-2j * numpy.pi * frequency * delay)


def fit_netlist(route, fitted=None):
    fit, delay = fitted or vector_fit(route)
    setting = FITS[route.name]
    name = f"channel_{route.name}_fit"
    rule = "* " + "-" * 76
    with tempfile.TemporaryDirectory(prefix="channel_fit_") as scratch:
        path = Path(scratch) / "shape.sp"
        fit.write_spice_subcircuit_s(str(path), fitted_model_name=f"{name}_shape")
        shape = [line for line in path.read_text().splitlines() if not line.startswith("* ")]
    loss = loss_db(fit_s21(fit, delay, [0.0, TARGET_FREQUENCY]))
    real = int(numpy.sum(numpy.imag(fit.poles) == 0))

    lines = [rule, f"* {route.name}_fit.sp : {route.title} channel, rational fit", rule,
             "* Generated by channel/generate.py (do not edit).", "*",
             f"* Vector fit of the ladder channel_{route.name} from DC to {setting.top / 1e9:g} GHz,"
             f" {real} real poles and {fit.poles.size - real} complex pairs,",
             f"* behind a lossless T line of {delay * 1e12:.1f} ps ({setting.delay_share:.0%} of the line delay)",
             f"* loss {loss[0]:.3f} dB at DC and {loss[1]:.3f} dB at 640 MHz", "",
             *shape, "",
             f".subckt {name} in_p in_n out_p out_n",
             f"tp  in_p 0 mid_p 0 z0={IMPEDANCE:g} td={delay:.6e} rel=10",
             f"tn  in_n 0 mid_n 0 z0={IMPEDANCE:g} td={delay:.6e} rel=10",
             f"xp  mid_p out_p {name}_shape",
             f"xn  mid_n out_n {name}_shape",
             ".ends", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------
def run_deck(folder, name, deck):
    """Runs one deck in batch mode with one thread and returns its log."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\nset numdgt=12\n")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*(Error|Fatal)|aborted|Timestep too small", log, re.M | re.I):
        raise ChannelError(f"{name}: ngspice failed, see {folder / name}.sp\n{log[-2000:]}")
    return log


def read_columns(path, columns):
    """A wrdata table, checked for its row and column count."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"{path} was not written")
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ChannelError(f"{path} holds a line that is not numbers: {error}") from None
    if data.shape[0] < 1 or data.shape[1] != columns or not numpy.all(numpy.isfinite(data)):
        raise ChannelError(f"{path} holds no table of {columns} columns")
    return data


def bench(channel_file, subckt):
    """Differential source and load, 50 ohm per side, unit emf."""
    return (f"* {subckt} with 50 ohm ports\n"
            f".include {Path(channel_file).resolve()}\n"
            f"rsp srcp inp {IMPEDANCE}\nrsn srcn inn {IMPEDANCE}\n"
            f"xchannel inp inn outp outn {subckt}\n"
            f"rlp outp 0 {IMPEDANCE}\nrln outn 0 {IMPEDANCE}\n")


def ac_response(channel_file, subckt, frequency, folder):
    """Differential S11 and S21 at the given frequencies from an ngspice .ac.

    The sources hold a unit differential emf behind 50 ohm per side, so the
    incident wave is half of it at either port.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size == 0 or numpy.any(frequency <= 0):
        raise ChannelError("frequencies must be a list of positive values")
    table = Path(folder) / f"{subckt}_ac.txt"
    table.unlink(missing_ok=True)

    # ngspice's "ac lin 2" gives one point, so short lists run point by point
    if frequency.size < 8:
        runs = "\n".join(f"ac lin 1 {value:.12e} {value:.12e}\nwrdata {table} v(outp,outn) v(inp,inn)"
                         "\nset appendwrite" for value in frequency)
    else:
        step = frequency[1] - frequency[0]
        if not numpy.allclose(numpy.diff(frequency), step, rtol=1e-9, atol=0):
            raise ChannelError("a long frequency list must be evenly spaced")
        runs = (f"ac lin {frequency.size} {frequency[0]:.12e} {frequency[-1]:.12e}\n"
                f"wrdata {table} v(outp,outn) v(inp,inn)")
    deck = (bench(channel_file, subckt) + "vp srcp 0 dc 0 ac 0.5\nvn srcn 0 dc 0 ac 0.5 180\n"
            f".control\n{runs}\n.endc\n.end\n")
    run_deck(folder, f"{subckt}_ac", deck)

    data = read_columns(table, 6)
    if data.shape[0] != frequency.size or not numpy.allclose(data[:, 0], frequency, rtol=1e-6):
        raise ChannelError(f"{table} does not hold the {frequency.size} frequencies asked for")
    s21 = 2 * (data[:, 1] + 1j * data[:, 2])
    s11 = 2 * (data[:, 4] + 1j * data[:, 5]) - 1
    return s11, s21


def ac_s21(channel_file, subckt, frequency, folder):
    return ac_response(channel_file, subckt, frequency, folder)[1]


def s_network(channel_file, subckt, spacing, count, folder):
    """Two-port from DC to count * spacing, with a 1 Hz run standing for DC."""
    import skrf

    frequency = spacing * numpy.arange(1, count + 1)
    s11, s21 = ac_response(channel_file, subckt, frequency, folder)
    dc11, dc21 = ac_response(channel_file, subckt, [1.0], folder)
    matrix = numpy.array([[s11, s21], [s21, s11]]).transpose(2, 0, 1)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=matrix, z0=IMPEDANCE,
                           name=subckt)
    dc = numpy.array([[dc11[0], dc21[0]], [dc21[0], dc11[0]]])
    return network.extrapolate_to_dc(dc_sparam=dc.real, kind="linear")


# ----------------------------------------------------------------------------
# Pulse response
# ----------------------------------------------------------------------------
def pulse_spectrum(frequency, start, amplitude=1.0, width=UNIT_INTERVAL, edge=EDGE):
    """Spectrum of a trapezoid with linear edges and a 50% width of one UI."""
    frequency = numpy.asarray(frequency, dtype=float)
    centre = start + (width + edge) / 2
    return (amplitude * width * numpy.sinc(frequency * width) * numpy.sinc(frequency * edge)
            * numpy.exp(-2j * numpy.pi * frequency * centre))


def pulse_from_s21(network, step, start, amplitude=1.0):
    """Received pulse from an inverse FFT of the network's S21.

    The network must hold an even grid from DC, and the emf spectrum is
    halved because S21 relates the outgoing wave to the incident one.
    """
    frequency = network.f
    spacing = frequency[1] - frequency[0]
    if frequency[0] != 0 or not numpy.allclose(numpy.diff(frequency), spacing, rtol=1e-9, atol=0):
        raise ChannelError("S21 needs an even frequency grid from DC")
    count = int(round(1 / (spacing * step)))
    if count // 2 + 1 != frequency.size:
        raise ChannelError(f"{frequency.size} frequencies do not fit {count} samples of {step:g} s")
    received = network.s[:, 1, 0] * pulse_spectrum(frequency, start, amplitude) / 2
    return numpy.arange(count) * step, numpy.fft.irfft(received, n=count) / step


def pulse_transient(channel_file, subckt, stop, folder, start=100e-12, amplitude=1.0, maximum_step=2e-12):
    """Received differential pulse from an ngspice transient."""
    table = Path(folder) / f"{subckt}_tran.txt"
    table.unlink(missing_ok=True)
    flat = UNIT_INTERVAL - EDGE
    half = amplitude / 2
    deck = (bench(channel_file, subckt)
            + f"vp srcp 0 pulse(0  {half} {start:.6e} {EDGE:.6e} {EDGE:.6e} {flat:.6e} 1)\n"
            + f"vn srcn 0 pulse(0 {-half} {start:.6e} {EDGE:.6e} {EDGE:.6e} {flat:.6e} 1)\n"
            + f".control\ntran 1p {stop:.6e} 0 {maximum_step:.6e}\nwrdata {table} v(outp,outn)\n.endc\n.end\n")
    run_deck(folder, f"{subckt}_tran", deck)
    data = read_columns(table, 2)
    if data[-1, 0] < stop * (1 - 1e-6):
        raise ChannelError(f"{table} stops at {data[-1, 0]:g} s, short of {stop:g} s")
    return data[:, 0], data[:, 1]


def pulse_error(reference, candidate):
    """Largest difference between two sampled pulses, over the reference peak."""
    reference = numpy.asarray(reference, dtype=float)
    candidate = numpy.asarray(candidate, dtype=float)
    if reference.ndim != 1 or reference.shape != candidate.shape or reference.size < 2:
        raise ChannelError("pulses must be equal-length sample vectors")
    if not (numpy.all(numpy.isfinite(reference)) and numpy.all(numpy.isfinite(candidate))):
        raise ChannelError("pulse holds a sample that is not finite")
    peak = numpy.max(numpy.abs(reference))
    if peak <= 0:
        raise ChannelError("reference pulse is zero")
    return float(numpy.max(numpy.abs(candidate - reference)) / peak)


def pulses_agree(reference, candidate, tolerance=0.02):
    return pulse_error(reference, candidate) <= tolerance


# ----------------------------------------------------------------------------
# Loss plot
# ----------------------------------------------------------------------------
def plot(path, folder=HERE):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequency = numpy.linspace(10e6, 3e9, 300)
    figure, axes = pyplot.subplots(figsize=(5.5, 3.4), dpi=90)
    with tempfile.TemporaryDirectory(prefix="channel_") as scratch:
        for route in ROUTES.values():
            channel_file = Path(folder) / f"{route.name}.sp"
            loss = loss_db(ac_s21(channel_file, f"channel_{route.name}", frequency, scratch))
            at_target = loss_db(ac_s21(channel_file, f"channel_{route.name}", [TARGET_FREQUENCY], scratch))[0]
            print(f"{route.name + '_loss_640m_ac':20s} = {at_target:.4f}")
            axes.plot(frequency / 1e9, loss, label=f"{route.name} ({route.title})")
            axes.plot([TARGET_FREQUENCY / 1e9], [at_target], "o", color=axes.lines[-1].get_color())
            axes.annotate(f"{at_target:.2f} dB", (TARGET_FREQUENCY / 1e9, at_target), xytext=(6, -12),
                          textcoords="offset points", fontsize=8)
    axes.axvline(TARGET_FREQUENCY / 1e9, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlim(0, 3)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("insertion loss (dB)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(arguments=None):
    parser = argparse.ArgumentParser(description="writes the channel ladders and their rational fits")
    parser.add_argument("--plot", metavar="PNG", help="also plot the loss of both channels from ngspice .ac")
    options = parser.parse_args(arguments)

    fits = write_all()
    for name, skin in fits.items():
        route = ROUTES[name]
        delay = route.length * numpy.sqrt(route.permittivity) / LIGHT
        loss = loss_db(ladder_s21(route, skin, [0.0, TARGET_FREQUENCY]))
        figures = {"skin_k": f"{skin:.6e}", "loss_dc": f"{loss[0]:.4f}", "loss_640m": f"{loss[1]:.4f}",
                   "delay_ps": f"{delay * 1e12:.1f}", "segment_ps": f"{delay / route.segments * 1e12:.2f}"}
        for label, value in figures.items():
            print(f"{name + '_' + label:20s} = {value}")
    if options.plot:
        plot(options.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
