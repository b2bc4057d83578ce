# ----------------------------------------------------------------------------
# test_channel.py : channel ladders, loss and pulse response
# ----------------------------------------------------------------------------
import math
import os
from pathlib import Path

# one BLAS thread for the vector fits, set before numpy loads
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy
import pytest
import skrf

from channel import generate

FOLDER = Path(generate.__file__).resolve().parent
STEP = 10e-12
SAMPLES = 2048


def divider_file(folder, series_p, series_n):
    path = Path(folder) / "divider.sp"
    path.write_text(".subckt divider in_p in_n out_p out_n\n"
                    f"rp in_p out_p {series_p}\nrn in_n out_n {series_n}\n.ends\n")
    return path


def trapezoid(time, start, amplitude=1.0):
    """Bench pulse with linear 60 ps edges and a 50% width of one UI."""
    corners = numpy.array([start, start + generate.EDGE, start + generate.UNIT_INTERVAL,
                           start + generate.UNIT_INTERVAL + generate.EDGE])
    return numpy.interp(time, corners, [0, amplitude, amplitude, 0])


def thru_network(spacing, count):
    frequency = spacing * numpy.arange(count + 1)
    matrix = numpy.zeros((count + 1, 2, 2), dtype=complex)
    matrix[:, 0, 1] = matrix[:, 1, 0] = 1
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=matrix, z0=50)


# ----------------------------------------------------------------------------
# Loss extraction
# ----------------------------------------------------------------------------
def test_loss_known_values():
    assert generate.loss_db([0.5])[0] == pytest.approx(6.0206, abs=1e-4)
    assert generate.loss_db([0.6j])[0] == pytest.approx(4.4370, abs=1e-4)
    assert generate.loss_db([1.0])[0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("garbled", [[], [0.0], [numpy.nan], [0.5, numpy.inf]])
def test_loss_rejects_garbled(garbled):
    with pytest.raises(generate.ChannelError):
        generate.loss_db(garbled)


def test_ladder_target_met_by_construction():
    for route in generate.ROUTES.values():
        skin = generate.fit_skin(route)
        loss = generate.loss_db(generate.ladder_s21(route, skin, [generate.TARGET_FREQUENCY]))[0]
        assert loss == pytest.approx(route.target_db, abs=1e-6)


def test_ladder_follows_distributed_line():
    frequency = numpy.linspace(10e6, 3e9, 60)
    grid = numpy.arange(SAMPLES // 2 + 1) / (STEP * SAMPLES)
    for route in generate.ROUTES.values():
        skin = generate.fit_skin(route)
        ladder = generate.loss_db(generate.ladder_s21(route, skin, frequency))
        line = generate.loss_db(generate.line_s21(route, skin, frequency))
        assert numpy.all(numpy.abs(ladder - line) < 0.04 * line)
        assert numpy.all(numpy.diff(ladder) > 0)

        spectrum = generate.pulse_spectrum(grid, 100e-12) / 2 / STEP
        distributed = generate.line_s21(route, skin, grid[1:])
        distributed = numpy.concatenate([generate.ladder_s21(route, skin, [0.0]), distributed])
        reference = numpy.fft.irfft(distributed * spectrum, n=SAMPLES)
        lumped = numpy.fft.irfft(generate.ladder_s21(route, skin, grid) * spectrum, n=SAMPLES)
        assert generate.pulse_error(reference, lumped) < 0.025


def test_dc_loss_is_the_resistive_divider():
    for route in generate.ROUTES.values():
        resistance = route.dc_resistance * route.length
        expected = 20 * math.log10(1 + resistance / 100)
        loss = generate.loss_db(generate.ladder_s21(route, generate.fit_skin(route), [0.0]))[0]
        assert loss == pytest.approx(expected, abs=1e-6)


# ----------------------------------------------------------------------------
# Pulse comparison
# ----------------------------------------------------------------------------
def test_pulse_error_known_values():
    reference = numpy.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert generate.pulse_error(reference, reference) == 0.0
    assert generate.pulse_error(reference, reference + [0, 0.03, 0, 0.01, 0]) == pytest.approx(0.03)
    assert generate.pulse_error(reference, reference + [0, 0.01, 0, 0.03, 0]) == pytest.approx(0.03)
    assert generate.pulse_error(reference, -reference) == pytest.approx(2.0)
    assert generate.pulse_error(2 * reference, reference) == pytest.approx(0.5)
    assert generate.pulse_error(reference, 2 * reference) == pytest.approx(1.0)
    assert generate.pulses_agree(reference, reference * 1.019)
    assert not generate.pulses_agree(reference, reference * 1.021)


def test_pulse_shifted_one_sample_fails():
    time = numpy.arange(SAMPLES) * STEP
    pulse = trapezoid(time, 1e-9)
    assert generate.pulses_agree(pulse, pulse)
    assert not generate.pulses_agree(pulse, numpy.roll(pulse, 1))
    assert not generate.pulses_agree(pulse, numpy.roll(pulse, -1))


@pytest.mark.parametrize("reference, candidate", [
    ([0.0, 1.0, 0.0], [0.0, 1.0]),
    ([0.0, 1.0, numpy.nan], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 0.0], [0.0, numpy.inf, 0.0]),
    ([0.0, 0.0, 0.0], [0.0, 0.1, 0.0]),
    ([], []),
])
def test_pulse_error_rejects_garbled(reference, candidate):
    with pytest.raises(generate.ChannelError):
        generate.pulse_error(reference, candidate)


def test_thru_gives_half_the_emf():
    network = thru_network(1 / (STEP * SAMPLES), SAMPLES // 2)
    time, pulse = generate.pulse_from_s21(network, STEP, 1e-9)
    assert time[1] - time[0] == pytest.approx(STEP)
    # the corners of the trapezoid ring by about 1.7% at a 50 GHz Nyquist rate
    assert generate.pulse_error(trapezoid(time, 1e-9, 0.5), pulse) < 0.025
    assert generate.pulse_error(trapezoid(time, 1e-9, 1.0), pulse) > 0.4
    assert numpy.sum(pulse) * STEP == pytest.approx(0.5 * generate.UNIT_INTERVAL, rel=1e-9)


def test_pulse_from_s21_rejects_bad_grid():
    spacing = 1 / (STEP * SAMPLES)
    with pytest.raises(generate.ChannelError):
        generate.pulse_from_s21(thru_network(spacing, SAMPLES // 2 - 3), STEP, 1e-9)
    shifted = thru_network(spacing, SAMPLES // 2)
    shifted.frequency = skrf.Frequency.from_f(shifted.f + spacing / 2, unit="Hz")
    with pytest.raises(generate.ChannelError):
        generate.pulse_from_s21(shifted, STEP, 1e-9)


def test_read_columns_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(generate.ChannelError):
        generate.read_columns(tmp_path / "absent.txt", 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 3\n4 five 6\n")
    with pytest.raises(generate.ChannelError):
        generate.read_columns(garbled, 3)
    short = tmp_path / "short.txt"
    short.write_text("1 2\n3 4\n")
    with pytest.raises(generate.ChannelError):
        generate.read_columns(short, 3)


# ----------------------------------------------------------------------------
# Generated netlists
# ----------------------------------------------------------------------------
def test_committed_netlists_match_generator():
    for route in generate.ROUTES.values():
        text, _ = generate.netlist(route)
        committed = (FOLDER / f"{route.name}.sp").read_text()
        assert committed == text, f"{route.name}.sp differs from channel/generate.py output"
        assert committed.splitlines()[1].startswith(f"* {route.name}.sp : ")
        assert "do not edit" in committed.splitlines()[3]
        assert f".subckt channel_{route.name} in_p in_n out_p out_n" in committed


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------
def test_ngspice_divider_loss(tmp_path):
    path = divider_file(tmp_path, 50, 50)
    loss = generate.loss_db(generate.ac_s21(path, "divider", [1e6, 640e6], tmp_path))
    assert loss == pytest.approx([20 * math.log10(1.5)] * 2, abs=1e-6)

    # with the n side shorted the differential gain is 5/6, so a sign error shows
    path = divider_file(tmp_path, 50, 1e-3)
    loss = generate.loss_db(generate.ac_s21(path, "divider", [640e6], tmp_path))[0]
    assert loss == pytest.approx(-20 * math.log10(5 / 6), abs=1e-4)


def test_ngspice_failure_raises(tmp_path):
    path = divider_file(tmp_path, 50, 50)
    with pytest.raises(generate.ChannelError):
        generate.ac_s21(path, "nodivider", [640e6], tmp_path)
    with pytest.raises(generate.ChannelError):
        generate.ac_s21(tmp_path / "absent.sp", "divider", [640e6], tmp_path)
    with pytest.raises(generate.ChannelError):
        generate.ac_s21(path, "divider", [], tmp_path)


@pytest.mark.parametrize("name", ["short", "long"])
def test_ngspice_loss_at_640_mhz(name, tmp_path):
    route = generate.ROUTES[name]
    s21 = generate.ac_s21(FOLDER / f"{name}.sp", f"channel_{name}", [generate.TARGET_FREQUENCY], tmp_path)
    assert generate.loss_db(s21)[0] == pytest.approx(route.target_db, abs=0.1)


@pytest.fixture(scope="module")
def ladder_pulses(tmp_path_factory):
    """Inverse-FFT and transient pulses of each ladder, shared by the ladder and fit checks."""
    pulses = {}
    for name in generate.ROUTES:
        folder = tmp_path_factory.mktemp(f"ladder_{name}")
        channel_file = FOLDER / f"{name}.sp"
        network = generate.s_network(channel_file, f"channel_{name}", 1 / (STEP * SAMPLES), SAMPLES // 2, folder)
        time, reference = generate.pulse_from_s21(network, STEP, 100e-12)
        transient_time, transient = generate.pulse_transient(channel_file, f"channel_{name}", time[-1], folder)
        pulses[name] = time, reference, numpy.interp(time, transient_time, transient)
    return pulses


@pytest.mark.parametrize("name", ["short", "long"])
def test_ngspice_pulse_matches_inverse_fft(name, ladder_pulses):
    time, reference, received = ladder_pulses[name]
    assert generate.pulse_error(reference, received) <= 0.02
    assert not generate.pulses_agree(reference, numpy.roll(received, 1))
    delay = generate.ROUTES[name].length * math.sqrt(generate.ROUTES[name].permittivity) / generate.LIGHT
    assert time[numpy.argmax(reference)] > 100e-12 + delay


# ----------------------------------------------------------------------------
# Rational fits
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def fits():
    return {name: generate.vector_fit(route) for name, route in generate.ROUTES.items()}


def test_committed_fits_match_generator(fits):
    for route in generate.ROUTES.values():
        committed = (FOLDER / f"{route.name}_fit.sp").read_text()
        text = generate.fit_netlist(route, fits[route.name])
        assert committed == text, f"{route.name}_fit.sp differs from channel/generate.py output"
        lines = committed.splitlines()
        assert lines[1].startswith(f"* {route.name}_fit.sp : ")
        assert "do not edit" in lines[3]
        assert f".subckt channel_{route.name}_fit in_p in_n out_p out_n" in committed
        assert sum(line.startswith("t") and "rel=10" in line for line in lines) == 2


def test_fit_is_passive_and_keeps_the_loss(fits):
    frequency = numpy.array([0.0, 100e6, generate.TARGET_FREQUENCY, 2e9])
    for route in generate.ROUTES.values():
        fit, delay = fits[route.name]
        assert fit.is_passive()
        assert generate.shunt_conductance(fit) < 1e-12
        assert delay == pytest.approx(generate.FITS[route.name].delay_share * generate.line_delay(route))
        ladder = generate.loss_db(generate.ladder_s21(route, generate.fit_skin(route), frequency))
        fitted = generate.loss_db(generate.fit_s21(fit, delay, frequency))
        assert fitted == pytest.approx(ladder, abs=0.05)


@pytest.mark.parametrize("name", ["short", "long"])
def test_ngspice_fit_loss_at_640_mhz(name, tmp_path):
    route = generate.ROUTES[name]
    s21 = generate.ac_s21(FOLDER / f"{name}_fit.sp", f"channel_{name}_fit", [generate.TARGET_FREQUENCY], tmp_path)
    assert generate.loss_db(s21)[0] == pytest.approx(route.target_db, abs=0.1)


@pytest.mark.parametrize("name", ["short", "long"])
def test_ngspice_fit_holds_a_floating_common_mode(name, tmp_path):
    """AC-coupled input and a 6.4 kohm bias at the output, as in the lane; a leak shows as a drop."""
    levels = {}
    for subckt, path in ((f"channel_{name}", FOLDER / f"{name}.sp"), (f"channel_{name}_fit", FOLDER / f"{name}_fit.sp")):
        deck = (f"* {subckt} floating\n.include {path}\n"
                "vb bias 0 0.48\ncp inp 0 100n\ncn inn 0 100n\n"
                f"xchannel inp inn outp outn {subckt}\nrbp outp bias 6.4k\nrbn outn bias 6.4k\n"
                ".control\nop\nprint v(inp) v(outp) v(outn)\n.endc\n.end\n")
        log = generate.run_deck(tmp_path, subckt, deck)
        levels[subckt] = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("v(")]
    assert len(levels[f"channel_{name}_fit"]) == 3
    assert levels[f"channel_{name}_fit"] == pytest.approx(levels[f"channel_{name}"], abs=1e-6)
    assert levels[f"channel_{name}"] == pytest.approx([0.48] * 3, abs=1e-6)


@pytest.mark.parametrize("name", ["short", "long"])
def test_ngspice_fit_pulse_matches_ladder(name, ladder_pulses, tmp_path):
    time, reference, ladder = ladder_pulses[name]
    fit_time, fit = generate.pulse_transient(FOLDER / f"{name}_fit.sp", f"channel_{name}_fit", time[-1], tmp_path)
    received = numpy.interp(time, fit_time, fit)
    assert generate.pulse_error(ladder, received) <= 0.02
    assert generate.pulse_error(reference, received) <= 0.02
    assert not generate.pulses_agree(ladder, numpy.roll(received, 1))
