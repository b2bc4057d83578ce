# ----------------------------------------------------------------------------
# test_clock_bench.py : edge, skew, settling and gain arithmetic
# ----------------------------------------------------------------------------
import math

import numpy
import pytest

from indar import clock_bench
from indar.clock_bench import ClockError, T

PS = 1e-12
NS = 1e-9


def square(times, rising, falling, vdd=1.2, edge=40 * PS):
    """A trapezoid wave with linear edges centred on the given crossing times."""
    points = [(0.0, 0.0)]
    for up, down in zip(rising, falling):
        points += [(up - edge / 2, 0.0), (up + edge / 2, vdd), (down - edge / 2, vdd), (down + edge / 2, 0.0)]
    points.append((times[-1], 0.0))
    corner_times, levels = zip(*points)
    return numpy.interp(times, corner_times, levels)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
def test_crossings_interpolate_between_samples():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = numpy.array([0.0, 0.2, 1.0, 1.0, 0.0])
    assert clock_bench.crossings(time, value, 0.6) == pytest.approx([1.5])
    assert clock_bench.crossings(time, value, 0.6, rising=False) == pytest.approx([3.4])


def test_crossings_reject_garbled_input():
    with pytest.raises(ClockError):
        clock_bench.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(ClockError):
        clock_bench.crossings([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.5)
    with pytest.raises(ClockError):
        clock_bench.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)


# ----------------------------------------------------------------------------
# Skew
# ----------------------------------------------------------------------------
def test_skew_of_known_edges():
    clk = numpy.arange(4) * T
    clkb = clk + T / 2 + 12 * PS
    times, skew = clock_bench.skews(clk, clkb)
    assert times == pytest.approx(clk)
    assert skew == pytest.approx([12 * PS] * 4)


def test_skew_sign_follows_the_late_phase():
    clk = numpy.arange(4) * T
    _, early = clock_bench.skews(clk, clk + T / 2 - 20 * PS)
    _, late = clock_bench.skews(clk, clk + T / 2 + 20 * PS)
    assert early == pytest.approx([-20 * PS] * 4)
    assert late == pytest.approx([20 * PS] * 4)


def test_swapped_phases_change_the_skew():
    clk = numpy.arange(6) * T
    clkb = clk + T / 2 + 30 * PS
    _, right = clock_bench.skews(clk, clkb)
    _, swapped = clock_bench.skews(clkb, clk)
    assert right[0] == pytest.approx(30 * PS)
    assert swapped[0] == pytest.approx(-30 * PS)


def test_skew_from_waveforms_at_half_supply():
    time = numpy.linspace(0, 8 * T, 40001)
    rising = numpy.arange(1, 7) * T
    clk = square(time, rising, rising + T / 2)
    clkb = square(time, rising + T / 2 + 7 * PS, rising + T + 7 * PS)
    wave = {"time": time, "v(clk_s)": clk, "v(clkb_s)": clkb}
    times, skew = clock_bench.edge_skews(wave, 1.2)
    assert skew == pytest.approx([7 * PS] * len(skew), abs=0.05 * PS)


def test_skew_needs_edges():
    with pytest.raises(ClockError):
        clock_bench.skews([], [1.0])
    with pytest.raises(ClockError):
        clock_bench.skews([0.0, 10 * T], [20 * T])


def test_worst_takes_magnitude_in_either_order():
    assert clock_bench.worst([3 * PS, -9 * PS, 5 * PS]) == pytest.approx(9 * PS)
    assert clock_bench.worst([-9 * PS, 3 * PS, 5 * PS]) == pytest.approx(9 * PS)
    assert clock_bench.worst([5 * PS, 3 * PS, -9 * PS]) == pytest.approx(9 * PS)
    with pytest.raises(ClockError):
        clock_bench.worst([])


def test_window_needs_enough_cycles():
    times = numpy.arange(40.0)
    assert clock_bench.window(times, times * 2, 30)[1][0] == pytest.approx(20.0)
    with pytest.raises(ClockError):
        clock_bench.window(times[:10], times[:10], 30)


# ----------------------------------------------------------------------------
# Settling and time constant
# ----------------------------------------------------------------------------
def decay(tau, start=10 * NS, initial=100 * PS, final=2 * PS, stop=400 * NS):
    times = numpy.arange(0, stop, T)
    values = numpy.where(times < start, initial, final + (initial - final) * numpy.exp(-(times - start) / tau))
    return times, values


def test_settling_time_of_an_exponential():
    times, values = decay(30 * NS)
    expected = 30 * NS * math.log(98 / 5)
    assert clock_bench.settling_time(times, values, 10 * NS, 2 * PS) == pytest.approx(expected, abs=T)


def test_settling_time_doubles_with_tau():
    times, fast = decay(20 * NS)
    _, slow = decay(40 * NS)
    first = clock_bench.settling_time(times, fast, 10 * NS, 2 * PS)
    second = clock_bench.settling_time(times, slow, 10 * NS, 2 * PS)
    assert second == pytest.approx(2 * first, rel=0.05)


def test_settling_time_counts_a_late_excursion():
    times, values = decay(10 * NS)
    values = values.copy()
    values[200] += 20 * PS
    assert clock_bench.settling_time(times, values, 10 * NS, 2 * PS) == pytest.approx(times[201] - 10 * NS)


def test_settling_time_fails_when_unsettled():
    times, values = decay(30 * NS, stop=60 * NS)
    with pytest.raises(ClockError):
        clock_bench.settling_time(times, values, 10 * NS, 2 * PS)


def rippled(tau, ripple=0.4 * PS, kick=8 * NS, initial=100 * PS, final=2 * PS, start=10 * NS):
    """A decay that starts kick after enable, from a loop-off level 30 % lower, with an
    alternating ripple on every cycle."""
    times = numpy.arange(0, 400 * NS, T)
    peak = start + kick
    loop_off = final + 0.7 * (initial - final)
    values = final + (initial - final) * numpy.exp(-numpy.clip(times - peak, 0, None) / tau)
    rising = times < peak
    values[rising] = loop_off + (initial - loop_off) * numpy.clip(times[rising] - start, 0, None) / kick
    return times, values + ripple * (-1.0) ** numpy.arange(times.size)


def test_tau_fit_recovers_the_time_constant():
    for tau in (15 * NS, 30 * NS):
        times, values = rippled(tau)
        fitted, residual = clock_bench.fit_tau(times, values, 10 * NS, 2 * PS, floor=6 * PS)
        assert fitted == pytest.approx(tau, rel=0.03)
        assert 0 < residual < 0.05


def test_tau_fit_of_a_negative_approach():
    times, values = rippled(25 * NS, initial=-80 * PS, final=-3 * PS)
    fitted, _ = clock_bench.fit_tau(times, values, 10 * NS, -3 * PS, floor=6 * PS)
    assert fitted == pytest.approx(25 * NS, rel=0.03)


def test_tau_fit_ignores_the_tail_inside_the_floor():
    times, values = decay(20 * NS)
    tail = times > 100 * NS
    values = values.copy()
    values[tail] += 2.5 * PS * numpy.sin(times[tail] / (7 * NS))
    fitted, _ = clock_bench.fit_tau(times, values, 10 * NS, 2 * PS, floor=6 * PS)
    assert fitted == pytest.approx(20 * NS, rel=0.02)


def test_tau_fit_rejects_growth_and_short_data():
    times = numpy.arange(0, 50 * NS, T)
    growing = 1 * PS * numpy.exp(-times / (20 * NS)) * -1 + 30 * PS
    with pytest.raises(ClockError):
        clock_bench.fit_tau(times, growing, 0.0, 0.0)
    times, values = decay(3 * NS, initial=12 * PS)
    with pytest.raises(ClockError, match="samples"):
        clock_bench.fit_tau(times, values, 10 * NS, 2 * PS, floor=5 * PS)


def test_tau_fit_fails_on_a_large_residual():
    times, values = decay(20 * NS)
    values = values + 6 * PS * (-1.0) ** numpy.arange(times.size)
    with pytest.raises(ClockError, match="residual"):
        clock_bench.fit_tau(times, values, 10 * NS, 2 * PS, floor=8 * PS)


def test_tau_fit_fails_when_the_error_jumps_across_zero():
    times, values = decay(20 * NS)
    values = values.copy()
    jump = numpy.searchsorted(times, 30 * NS)
    values[jump] = 2 * 2 * PS - values[jump]
    with pytest.raises(ClockError, match="sign"):
        clock_bench.fit_tau(times, values, 10 * NS, 2 * PS, floor=5 * PS)


def test_tau_fit_fails_without_an_end():
    times, values = decay(30 * NS, stop=40 * NS)
    with pytest.raises(ClockError, match="floor"):
        clock_bench.fit_tau(times, values, 10 * NS, 2 * PS, floor=5 * PS)


# ----------------------------------------------------------------------------
# Gain and averages
# ----------------------------------------------------------------------------
def test_loop_gain_sign_and_scale():
    assert clock_bench.loop_gain(10 * PS, -10 * PS, 10e-3) == pytest.approx(1e-9)
    assert clock_bench.loop_gain(-10 * PS, 10 * PS, 10e-3) == pytest.approx(-1e-9)
    assert clock_bench.loop_gain(10 * PS, -10 * PS, 5e-3) == pytest.approx(2e-9)
    with pytest.raises(ClockError):
        clock_bench.loop_gain(0.0, 0.0, 0.0)


def test_time_average_weights_by_time():
    time = numpy.array([0.0, 1.0, 1.1, 4.0])
    value = numpy.array([0.0, 0.0, 3.0, 3.0])
    expected = (0.5 * 0.1 * 3 + 2.9 * 3) / 4
    assert clock_bench.time_average(time, value, 0.0, 4.0) == pytest.approx(expected)
    with pytest.raises(ClockError):
        clock_bench.time_average(time, value, 0.0, 5.0)


def test_path_delay_from_source_to_clk():
    time = numpy.linspace(0, 40 * T, 400001)
    source_edges = numpy.arange(1, 39) * T
    source = square(time, source_edges, source_edges + T / 2) - 0.6
    clk = square(time, source_edges + 300 * PS, source_edges + T / 2 + 300 * PS)
    wave = {"time": time, "v(src)": source, "v(clk_s)": clk}
    assert clock_bench.path_delay(wave, 1.2) == pytest.approx(300 * PS, abs=0.1 * PS)


def test_supply_source_forms():
    assert clock_bench.supply_source(1.2) == "vdd  vdd 0 1.2"
    assert clock_bench.supply_source([(0, 1.14), (1e-6, 1.26)]).startswith("vdd  vdd 0 pwl(")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def tran_line(deck):
    lines = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert len(lines) == 1
    return lines[0].split()


def test_deck_steps(tmp_path):
    workspace = clock_bench.spice.Workspace("tt", tmp_path)
    settle = tran_line(clock_bench.clock_deck(workspace, "settle", 230 * NS, enable=clock_bench.ENABLE))
    assert float(settle[2]) == pytest.approx(230 * NS)
    assert float(settle[4]) == pytest.approx(clock_bench.MAX_STEP)
    ramp = tran_line(clock_bench.clock_deck(workspace, "ramp", 1.2e-6, max_step=clock_bench.RAMP_STEP))
    assert float(ramp[4]) == pytest.approx(clock_bench.RAMP_STEP)


def test_deck_loads_each_phase_with_three_slicers(tmp_path):
    workspace = clock_bench.spice.Workspace("tt", tmp_path)
    deck = clock_bench.clock_deck(workspace, "settle", 140 * NS, enable=clock_bench.ENABLE)
    lines = [line.split() for line in deck.splitlines() if line.strip()]
    slicers = [words for words in lines if words[-2:-1] == ["slicer"]]
    assert [(words[5], words[-1]) for words in slicers] == [("clk_s", "m=3"), ("clkb_s", "m=3")]
    outputs = {words[6] for words in slicers}
    loads = {words[1]: words[3] for words in lines if words[0].startswith("cq")}
    assert loads == {net: "9f" for net in outputs}


def test_ramp_timing_keeps_the_specified_ramp():
    assert clock_bench.RAMP_LOW == pytest.approx(1.14)
    assert clock_bench.RAMP_HIGH == pytest.approx(1.26)
    assert clock_bench.RAMP_TIME == pytest.approx(1e-6)
    assert clock_bench.RAMP_START == pytest.approx(100 * NS)



# ----------------------------------------------------------------------------
# Settled figures
# ----------------------------------------------------------------------------
def loop_wave(tau, stop, enable=12 * NS, start_skew=60 * PS, final_skew=2 * PS, step=5 * PS):
    """Clock waveforms whose skew holds until enable, then decays with tau."""
    times = numpy.arange(0.0, stop, step)
    rising = numpy.arange(1 * NS, stop - T, T)
    skew = numpy.where(rising < enable, start_skew,
                       final_skew + (start_skew - final_skew) * numpy.exp(-numpy.clip(rising - enable, 0, None) / tau))
    clk = square(times, rising, rising + T / 2)
    clkb = square(times, rising + T / 2 + skew, rising + T + skew)
    source = numpy.sin(2 * numpy.pi * (times - 0.4 * NS) / T)
    return {"time": times, "v(clk_s)": clk, "v(clkb_s)": clkb, "v(src)": source,
            "v(vctl)": 0.5 + 2e-3 * numpy.sin(2 * numpy.pi * (times - 0.6 * NS) / T), "i(vrx)": numpy.full(times.size, 1e-3)}


def test_settled_figures_of_a_settled_loop():
    figures = clock_bench.settled(loop_wave(10 * NS, 160 * NS), 1.2, with_tau=False)
    assert figures["skew_final_ps"] == pytest.approx(2.0, abs=0.1)
    assert figures["skew_loop_off_ps"] == pytest.approx(60.0, abs=0.1)
    assert figures["settle_ns"] == pytest.approx(10 * math.log(58 / 5), abs=2)
    assert figures["vctl_settled_v"] == pytest.approx(0.5, abs=1e-4)
    assert figures["vctl_phase_ps"] == pytest.approx(200, abs=2)


def test_settled_figures_fail_when_the_window_starts_before_settling():
    with pytest.raises(ClockError, match="settled window"):
        clock_bench.settled(loop_wave(30 * NS, 100 * NS), 1.2, with_tau=False)
    late = clock_bench.settled(loop_wave(30 * NS, 100 * NS), 1.2, with_tau=False, strict=False)
    assert late["settle_margin_ns"] < 0
    settled = clock_bench.settled(loop_wave(10 * NS, 160 * NS), 1.2, with_tau=False)
    assert settled["settle_margin_ns"] == pytest.approx(160 - 12 - 30 * T / NS - settled["settle_ns"], abs=2)


def test_settled_figures_of_a_runaway_loop():
    wave = loop_wave(200 * NS, 160 * NS, final_skew=400 * PS)
    with pytest.raises(ClockError, match="still outside the band"):
        clock_bench.settled(wave, 1.2, with_tau=False)
    runaway = clock_bench.settled(wave, 1.2, with_tau=False, strict=False)
    assert "settle_ns" not in runaway
    assert runaway["settle_margin_ns"] < -30 * T / NS + 2
    assert runaway["skew_ps"] > 200


# ----------------------------------------------------------------------------
# Phase of the vctl ripple
# ----------------------------------------------------------------------------
def ripple_wave(delay, cycles=20, mean=0.5):
    """A bench clock with rising zero crossings at k T, and a vctl triangle that rises
    through its mean delay after each of them."""
    time = numpy.linspace(0, cycles * T, cycles * 400 + 1)
    source = numpy.sin(2 * numpy.pi * time / T)
    phase = ((time - delay) / T) % 1.0
    vctl = mean + 2e-3 * numpy.where(phase < 0.25, 4 * phase, numpy.where(phase < 0.75, 2 - 4 * phase, 4 * phase - 4))
    return {"time": time, "v(src)": source, "v(vctl)": vctl}


def test_rise_phase_of_a_known_ripple():
    for delay in (130 * PS, 900 * PS):
        wave = ripple_wave(delay)
        assert clock_bench.rise_phase(wave, 0.5, 2 * T, 18 * T) == pytest.approx(delay, abs=1 * PS)


def test_rise_phase_across_the_wrap():
    wave = ripple_wave(T - 2 * PS)
    phase = clock_bench.rise_phase(wave, 0.5, 2 * T, 18 * T)
    assert min(phase, T - phase) == pytest.approx(2 * PS, abs=1 * PS)


def test_rise_phase_takes_the_crossing_that_stays_above():
    time = numpy.linspace(0, 20 * T, 20 * 400 + 1)
    phase = (time / T) % 1.0
    glitch = (phase > 0.30) & (phase < 0.35)
    main = (phase > 0.50) & (phase < 0.90)
    wave = {"time": time, "v(src)": numpy.sin(2 * numpy.pi * time / T),
            "v(vctl)": 0.5 + 2e-3 * numpy.where(main | glitch, 1.0, -1.0)}
    assert clock_bench.rise_phase(wave, 0.5, 2 * T, 18 * T) == pytest.approx(0.5 * T, abs=0.01 * T)


def test_rise_phase_fails_without_ripple_or_cycles():
    wave = ripple_wave(130 * PS)
    flat = dict(wave, **{"v(vctl)": numpy.full(wave["time"].size, 0.5)})
    with pytest.raises(ClockError):
        clock_bench.rise_phase(flat, 0.5, 2 * T, 18 * T)
    with pytest.raises(ClockError):
        clock_bench.rise_phase(wave, 0.5, 2 * T, 3 * T)


# ----------------------------------------------------------------------------
# Pump currents
# ----------------------------------------------------------------------------
def test_pump_currents_by_sign_in_either_state():
    grid = numpy.linspace(0.3, 0.75, 10)
    charging, discharging = 10e-6 + 0 * grid, -(10e-6 + 1e-7 * grid)
    for first, second in (((grid, charging), (grid, discharging)), ((grid, discharging), (grid, charging))):
        _, up, down = clock_bench.pump_currents(first, second)
        assert up == pytest.approx(charging)
        assert down == pytest.approx(-discharging)


def test_pump_currents_reject_one_sided_or_garbled_sweeps():
    grid = numpy.linspace(0.3, 0.75, 10)
    with pytest.raises(ClockError):
        clock_bench.pump_currents((grid, 1e-5 + 0 * grid), (grid, 1e-5 + 0 * grid))
    with pytest.raises(ClockError):
        clock_bench.pump_currents((grid, 1e-5 + 0 * grid), (grid[:5], -1e-5 + 0 * grid[:5]))
    with pytest.raises(ClockError):
        clock_bench.pump_currents((grid, numpy.full(10, numpy.nan)), (grid, -1e-5 + 0 * grid))


def test_mismatch_sign_and_scale():
    assert clock_bench.mismatch_pct(10.1, 9.9) == pytest.approx(2.0)
    assert clock_bench.mismatch_pct(9.9, 10.1) == pytest.approx(-2.0)
    assert clock_bench.worst(clock_bench.mismatch_pct([10.0, 10.2], [10.0, 9.8])) == pytest.approx(4.0)


def test_fixtures_fill_only_the_missing_leaves(tmp_path, monkeypatch):
    from indar import spice
    netlist = tmp_path / "given.spice"
    netlist.write_text(".subckt clkrx a b\n.ends clkrx\n.SUBCKT slicer a\n.ends slicer\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    ws = spice.Workspace(folder=tmp_path / "run", fixtures=["rxterm", "slicer", "clkdiv"])
    text = ws.netlist.read_text()
    assert text.startswith(f".include {netlist}")
    assert ".subckt rxterm" in text and ".subckt clkdiv" in text
    assert ".subckt slicer" not in text
    assert spice.Workspace(folder=tmp_path / "plain").netlist == netlist


# ----------------------------------------------------------------------------
# Parallel fingers
# ----------------------------------------------------------------------------
FINGERS = """.subckt cell a b c vdd vss
X0 a b c vss sg13_lv_nmos ad=0.2p pd=2u as=0.4p ps=4u w=1u l=0.13u pre_layout=0
X1 c b a vss sg13_lv_nmos ad=0.6p pd=6u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X2 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=5u l=5u pre_layout=0
X3 a b c vss sg13_lv_nmos ad=0.2p pd=2u as=0.4p ps=4u w=2u l=0.13u pre_layout=0
X4 a c vss vss sg13_lv_nmos w=1u l=0.13u m=2
X5 a c vss vss sg13_lv_nmos w=1u
+ l=0.13u
R0 a b 1k
.ends cell
"""


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_parallel_fingers_merge_with_their_junctions():
    merged = instances(clock_bench.spice.merge_parallel(FINGERS))
    assert sorted(merged) == ["X0", "X3", "X4"]
    params = dict(word.split("=") for word in merged["X0"][6:])
    assert merged["X0"][1:6] == ["a", "b", "c", "vss", "sg13_lv_nmos"]
    assert params["m"] == "2" and params["w"] == "1u"
    assert float(params["ad"]) == pytest.approx(0.2e-12) and float(params["as"]) == pytest.approx(0.5e-12)
    assert float(params["pd"]) == pytest.approx(2e-6) and float(params["ps"]) == pytest.approx(5e-6)
    assert "m=" not in " ".join(merged["X3"])
    assert dict(word.split("=") for word in merged["X4"][6:])["m"] == "3"


def test_parallel_fingers_stay_apart_in_a_mismatch_sample(tmp_path):
    plain = clock_bench.spice.Workspace("tt", tmp_path / "plain")
    assert plain.merged_netlist() == tmp_path / "plain" / "cells_merged.spice"
    sample = clock_bench.spice.Workspace("tt", tmp_path / "sample", seed=3)
    assert sample.merged_netlist() == sample.netlist
