# ----------------------------------------------------------------------------
# test_sampling.py : phase instants, waveform, window margins and drift
# ----------------------------------------------------------------------------
import numpy
import pytest

from indar import lane, model, sampling, training
from indar.model import UI

T = 2 * UI
STEP = T / 64


# ----------------------------------------------------------------------------
# Instant of each code
# ----------------------------------------------------------------------------
def test_instants_add_the_four_parts():
    phases = {code: code * STEP + (3e-12 if code % 2 else 0.0) for code in range(64)}
    instants = sampling.instants(100e-12, 900e-12, phases, 33e-12)
    assert instants.shape == (64,)
    assert instants[0] == pytest.approx(1033e-12)
    assert instants[1] == pytest.approx(1033e-12 + STEP + 3e-12)
    assert instants[63] == pytest.approx(1033e-12 + 63 * STEP + 3e-12)
    assert sampling.instants(0.0, 900e-12, phases, 33e-12)[5] == pytest.approx(instants[5] - 100e-12)


def test_instants_need_every_code_and_code_zero_at_zero():
    phases = {code: code * STEP for code in range(64)}
    del phases[40]
    with pytest.raises(sampling.SamplingError, match="40"):
        sampling.instants(0.0, 900e-12, phases, 33e-12)
    shifted = {code: code * STEP + 5e-12 for code in range(64)}
    with pytest.raises(sampling.SamplingError):
        sampling.instants(0.0, 900e-12, shifted, 33e-12)
    broken = {code: code * STEP for code in range(64)}
    broken[7] = float("nan")
    with pytest.raises(sampling.SamplingError):
        sampling.instants(0.0, 900e-12, broken, 33e-12)


def test_gray_code_changes_one_pin_a_step():
    codes = [sampling.gray(code) for code in range(64)]
    assert codes[:5] == [0, 1, 3, 2, 6] and codes[63] == 0b100000
    for code in range(64):
        assert bin(codes[code] ^ codes[(code + 1) % 64]).count("1") == 1
    with pytest.raises(sampling.SamplingError):
        sampling.gray(64)


def test_lane_instance_ties_the_phase_pins_in_gray_code():
    pins = lane.lane_instance(6, [0] * 6, phase=13).split()
    phase = pins[11:17]
    assert pins[8:11] == ["0", "vdd", "vdd"]
    assert phase == ["vdd", "vdd", "0", "vdd", "0", "0"]     # 13 is Gray 0b001011
    assert lane.lane_instance(6, [0] * 6).split()[11:17] == ["0"] * 6


# ----------------------------------------------------------------------------
# Bench clock at the fixed pad phase
# ----------------------------------------------------------------------------
def test_bench_clock_crosses_the_pads_at_an_even_symbol_start():
    lag = 6.5e-12
    delay = sampling.bench_clock_delay(lane.START, lag)
    assert 0 <= delay < T
    crossing = delay + lag
    assert (crossing - lane.START) / T == pytest.approx(round((crossing - lane.START) / T), abs=1e-9)
    assert (crossing - lane.START) % T != pytest.approx(UI)
    assert sampling.bench_clock_delay(lane.START, 0.0) == pytest.approx(lane.START % T)
    with pytest.raises(sampling.SamplingError):
        sampling.bench_clock_delay(lane.START, -1e-12)
    with pytest.raises(sampling.SamplingError):
        sampling.bench_clock_delay(lane.START, T / 2)


# ----------------------------------------------------------------------------
# Waveform of the periodic stream
# ----------------------------------------------------------------------------
def trapezoid_response(peak=1.2e-9, half=0.4e-9, top=0.05e-9):
    """A pulse flat within top of its peak and zero from half away, shorter than a UI."""
    time = numpy.arange(0.0, 8e-9, 1e-12)
    return time, numpy.clip((half - numpy.abs(time - peak)) / (half - top), 0.0, 1.0)


def test_waveform_holds_the_stream_through_the_response():
    stream = training.stream_levels()
    time, response = trapezoid_response()
    values = sampling.waveform(time, response, stream)
    assert values.shape == (127 * 64,)
    amplitude = model.level_volts(stream)

    # the peak of symbol s lies 1.2 ns after its start, between points of the grid
    for symbol in (0, 5, 126):
        instant = symbol * UI + 1.2e-9
        assert sampling.interpolate(values, instant) == pytest.approx(amplitude[symbol], abs=2e-3)
    assert numpy.allclose(values[::64][:10], model.periodic_received(stream, time, response, 0.0)[:10])


def test_waveform_takes_the_curve_after_the_sum():
    stream = training.stream_levels()
    time, response = trapezoid_response()
    linear = sampling.waveform(time, response, stream)
    halved = sampling.waveform(time, response, stream, curve=lambda values: 0.5 * values)
    assert numpy.allclose(halved, 0.5 * linear)


def test_interpolation_is_linear_and_periodic():
    values = numpy.zeros(127 * 64)
    values[10], values[11] = 1.0, 3.0
    point = UI / 64
    assert sampling.interpolate(values, 10 * point) == pytest.approx(1.0)
    assert sampling.interpolate(values, 10.25 * point) == pytest.approx(1.5)
    assert sampling.interpolate(values, 10.25 * point + 127 * UI) == pytest.approx(1.5)
    assert sampling.interpolate(values, 10.25 * point - 254 * UI) == pytest.approx(1.5)
    values[-1], values[0] = 2.0, 4.0
    assert sampling.interpolate(values, -0.5 * point) == pytest.approx(3.0)
    samples = sampling.stream_samples(values, 10.5 * point)
    assert samples.shape == (127,) and samples[0] == pytest.approx(2.0) and samples[1] == 0.0
    with pytest.raises(sampling.SamplingError):
        sampling.interpolate(values[:100], 0.0)


# ----------------------------------------------------------------------------
# Window and margins
# ----------------------------------------------------------------------------
def test_margins_from_a_made_up_window():
    optimum = 2905e-12
    edges = sampling.window(optimum, 34e-12, 112e-12)
    assert edges == pytest.approx((2871e-12, 3017e-12))
    early, late = sampling.margins(optimum + 51e-12, edges)
    assert (early, late) == (pytest.approx(85e-12), pytest.approx(61e-12))

    # a UI or a whole number of them away samples the same eye
    for shift in (-3 * UI, -UI, UI, 2 * T):
        assert sampling.margins(optimum + 51e-12 + shift, edges) == (pytest.approx(85e-12), pytest.approx(61e-12))

    # outside on either side reads negative on that side
    early, late = sampling.margins(optimum - 60e-12, edges)
    assert early == pytest.approx(-26e-12) and late == pytest.approx(172e-12)
    early, late = sampling.margins(optimum + 130e-12, edges)
    assert early == pytest.approx(164e-12) and late == pytest.approx(-18e-12)


def test_window_and_margins_refuse_what_is_not_a_window():
    with pytest.raises(sampling.SamplingError):
        sampling.window(1e-9, 0.0, 50e-12)
    with pytest.raises(sampling.SamplingError):
        sampling.margins(1e-9, (1.1e-9, 1.0e-9))
    with pytest.raises(sampling.SamplingError):
        sampling.margins(1e-9, (1.0e-9, 1.0e-9 + UI))


def test_nearest_moves_by_whole_unit_intervals():
    assert sampling.nearest(1.0e-9, 2.9e-9) == pytest.approx(1.0e-9 + 2 * UI)
    assert sampling.nearest(2.9e-9 + 0.49 * UI, 2.9e-9) == pytest.approx(2.9e-9 + 0.49 * UI)
    assert sampling.nearest(2.9e-9 + 0.51 * UI, 2.9e-9) == pytest.approx(2.9e-9 - 0.49 * UI)


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------
def test_peak_time_between_grid_points():
    time = numpy.arange(0, 200) * 24.4e-12
    for peak in (1.5e-9, 1.5122e-9, 2.0333e-9):
        response = numpy.exp(-((time - peak) / 200e-12) ** 2)
        assert sampling.peak_time(time, response) == pytest.approx(peak, abs=0.3e-12)
    with pytest.raises(sampling.SamplingError):
        sampling.peak_time(time, -time)


def test_drift_is_the_clock_less_the_data_per_100_mv():
    moved = sampling.drift(900e-12, 930e-12, 2900e-12, 2906e-12)
    assert moved["clock"] == pytest.approx(25e-12)
    assert moved["data"] == pytest.approx(5e-12)
    assert moved["phase"] == pytest.approx(20e-12)
    swapped = sampling.drift(930e-12, 900e-12, 2906e-12, 2900e-12)
    assert swapped["phase"] == pytest.approx(-20e-12)
    assert sampling.drift(0.0, 10e-12, 0.0, 0.0, step=0.1)["phase"] == pytest.approx(10e-12)


def test_drifted_margins_follow_the_sample_against_the_window():
    # the sample moves 30 ps early per 100 mV of rise, so a rise eats the early margin
    early, late = sampling.drifted(40e-12, 60e-12, -30e-12, 1.20, 1.26)
    assert (early, late) == (pytest.approx(22e-12), pytest.approx(78e-12))
    early, late = sampling.drifted(40e-12, 60e-12, -30e-12, 1.20, 1.14)
    assert (early, late) == (pytest.approx(58e-12), pytest.approx(42e-12))
    assert sampling.drifted(40e-12, 60e-12, -30e-12, 1.14, 1.14) == (pytest.approx(40e-12), pytest.approx(60e-12))


# ----------------------------------------------------------------------------
# Delays read from a clock run
# ----------------------------------------------------------------------------
def clock_wave(lag=6e-12, delay=300e-12, periods=12, step=1e-12):
    """Bench clock at its source and pads, and clkb rising delay after each pads' crossing."""
    time = numpy.arange(0.0, periods * T, step)
    source = numpy.sin(2 * numpy.pi * (time - 100e-12) / T)
    pads = numpy.sin(2 * numpy.pi * (time - 100e-12 - lag) / T)
    clkb = 1.2 * (numpy.sin(2 * numpy.pi * (time - 100e-12 - lag - delay) / T) > 0)
    return {"time": time, "v(src)": 0.4 * source, "v(ckpad_p)": 0.8 + 0.1 * pads, "v(ckpad_n)": 0.8 - 0.1 * pads,
            "v(clkb_s)": clkb, "v(vdd)": numpy.full(time.size, 1.2)}


def test_pad_lag_and_edge_path_of_a_known_clock():
    wave = clock_wave()
    assert sampling.pad_lag(wave, 2 * T, 10 * T) == pytest.approx(6e-12, abs=0.2e-12)
    assert sampling.edge_path(wave, "v(clkb_s)", 2 * T, 10 * T) == pytest.approx(300e-12, abs=1e-12)
    later = clock_wave(lag=9e-12, delay=500e-12)
    assert sampling.pad_lag(later, 2 * T, 10 * T) == pytest.approx(9e-12, abs=0.2e-12)
    assert sampling.edge_path(later, "v(clkb_s)", 2 * T, 10 * T) == pytest.approx(500e-12, abs=1e-12)


def test_delays_need_edges_in_their_window():
    wave = clock_wave()
    with pytest.raises(sampling.SamplingError):
        sampling.edge_path(wave, "v(clkb_s)", 20 * T, 30 * T)
    with pytest.raises(sampling.SamplingError):
        sampling.pad_lag(wave, 20 * T, 30 * T)


def test_drift_supplies_stay_inside_the_specified_range():
    assert sampling.drift_supplies(1.20) == (pytest.approx(1.14), pytest.approx(1.26))
    assert sampling.drift_supplies(1.14) == (pytest.approx(1.14), pytest.approx(1.20))
    assert sampling.drift_supplies(1.26) == (pytest.approx(1.20), pytest.approx(1.26))
    with pytest.raises(sampling.SamplingError):
        sampling.drift_supplies(1.40)
