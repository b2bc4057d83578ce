# ----------------------------------------------------------------------------
# test_clkpi.py : interpolator decode and bench arithmetic
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy
import pytest

from indar import clkpi_bench
from indar.clkpi_bench import CODES, PhaseError, T

PS = 1e-12
ROOT = Path(__file__).resolve().parent.parent


# ----------------------------------------------------------------------------
# Code and decode
# ----------------------------------------------------------------------------
def test_gray_changes_one_pin_a_step_with_the_wrap():
    for code in range(CODES):
        change = clkpi_bench.gray(code) ^ clkpi_bench.gray((code + 1) % CODES)
        assert bin(change).count("1") == 1
    with pytest.raises(PhaseError):
        clkpi_bench.gray(CODES)


def tree():
    """Switches of the unit tree from the netlist: node -> {gate: drain}."""
    text = (ROOT / "circuits/clkpi.sp").read_text()
    switches = {}
    for drain, gate, source in re.findall(r"^xs\d+[hl]\s+(\S+)\s+(\S+)\s+(\S+)\s+vss\s+sg13_lv_nmos", text, re.M):
        switches.setdefault(source, {})[gate] = drain
    signs = {}
    for drain, gate, source in re.findall(r"^xs[iq][pn]\s+(\S+)\s+(\S+)\s+(\S+)\s+vss\s+sg13_lv_nmos", text, re.M):
        signs.setdefault(source, {})[gate] = drain
    units = re.findall(r"^xu\d+\s+(\S+)\s+\S+\s+vss\s+vss", text, re.M)
    return switches, signs, units


def route(node, pins, switches):
    """The side that a unit entering at node reaches with the pins at the given levels."""
    for _ in range(8):
        if node not in switches:
            return node
        on = [drain for gate, drain in switches[node].items() if pins[gate]]
        assert len(on) == 1, f"node {node} has {len(on)} switches on"
        node = on[0]
    raise AssertionError("a unit loops in the switch tree")


def decode(code, switches, signs, units):
    """Side of every unit, and the signed units on I and Q with the half units."""
    level = clkpi_bench.gray(code)
    pins = {f"phase{bit}": (level >> bit) & 1 for bit in range(6)}
    pins.update({f"pb{bit}": 1 - pins[f"phase{bit}"] for bit in range(6)})
    sides = [route(node, pins, switches) for node in units]
    sign_i = -1 if route("si", pins, signs) == "tin" else 1
    sign_q = -1 if route("sq", pins, signs) == "tqn" else 1
    return sides, (sign_i * (sides.count("si") + 0.5), sign_q * (sides.count("sq") + 0.5))


def test_netlist_decodes_every_code_to_its_weights():
    switches, signs, units = tree()
    assert len(units) == 15
    for code in range(CODES):
        quadrant, position = divmod(code, 16)
        near, far = position + 0.5, 15.5 - position
        expected = [(far, near), (-near, far), (-far, -near), (near, -far)][quadrant]
        assert decode(code, switches, signs, units)[1] == expected


def test_netlist_moves_one_unit_a_step_and_the_phase_rises():
    switches, signs, units = tree()
    delay = []
    for code in range(CODES + 1):
        before, weight = decode(code % CODES, switches, signs, units)
        after, _ = decode((code + 1) % CODES, switches, signs, units)
        moved = sum(first != second for first, second in zip(before, after))
        assert moved == (0 if code % 16 == 15 else 1)
        # Q lags I by a quarter period, so the output's phasor is I - jQ
        delay.append(-numpy.arctan2(-weight[1], weight[0]))
    step = numpy.diff(numpy.unwrap(delay))
    assert numpy.all(step > 0)


# ----------------------------------------------------------------------------
# Schedule and pins
# ----------------------------------------------------------------------------
def test_schedule_gives_each_code_its_hold_after_the_lead():
    starts, stop = clkpi_bench.schedule([0, 1, 2], [5, 2, 3], lead=4, start=0.0)
    assert starts[0] == 0
    assert starts[1] == pytest.approx(4.25 * T)
    assert starts[2] == pytest.approx(6.25 * T)
    assert stop == pytest.approx(9.25 * T)
    with pytest.raises(PhaseError):
        clkpi_bench.schedule([0, 1], [2])


def test_pin_sources_switch_one_pin_a_step():
    codes = clkpi_bench.sweep_codes()
    starts, _ = clkpi_bench.schedule(codes, 2, 4)
    text = clkpi_bench.pin_sources(codes, starts)
    tokens = [len(re.findall(r"pwl\((.*)\)", line)[0].split()) for line in text.splitlines() if line.startswith("vps")]
    assert len(tokens) == 6
    assert sum((count - 2) // 4 for count in tokens) == len(codes) - 1


# ----------------------------------------------------------------------------
# Edge arithmetic
# ----------------------------------------------------------------------------
def test_delays_and_unwrap_follow_a_turning_phase():
    source = numpy.arange(20) * T
    phase = numpy.linspace(0.9, 1.3, 19) * T
    edges = source[:19] + phase
    edges = edges[edges < source[-1]]
    raw = clkpi_bench.delays(source, edges)
    assert numpy.all((raw >= 0) & (raw < T))
    assert clkpi_bench.unwrap(raw) - clkpi_bench.unwrap(raw)[0] == pytest.approx(phase[:raw.size] - phase[0])


def test_steps_include_the_wrap():
    phases = numpy.arange(CODES + 1) * T / CODES
    phases[-1] = T + 0.7 * PS
    step = clkpi_bench.steps(clkpi_bench.unwrap(numpy.mod(phases, T)))
    assert step.size == CODES
    assert step[-1] == pytest.approx(T / CODES + 0.7 * PS)


def clock(rising, width, extra=()):
    """Rising and falling crossings of a clock, with extra pulses (start, width) added."""
    rising = numpy.asarray(rising, dtype=float)
    falling = rising + width
    for start, length in extra:
        rising = numpy.sort(numpy.append(rising, start))
        falling = numpy.sort(numpy.append(falling, start + length))
    return rising, falling


def test_crossings_of_a_clean_moving_clock_are_counted_clean():
    rising = numpy.cumsum(numpy.full(100, T) + 24 * PS)
    assert clkpi_bench.count_faults(*clock(rising, T / 2)) == (0, 0)


def test_an_extra_pulse_counts_two_crossings():
    rising = numpy.arange(50) * T
    assert clkpi_bench.count_faults(*clock(rising, T / 2, [(10.7 * T, 30 * PS)])) == (2, 0)


def test_a_lost_period_counts_as_missing():
    rising = numpy.delete(numpy.arange(50) * T, 20)
    assert clkpi_bench.count_faults(*clock(rising, T / 2)) == (0, 2)


def test_duty_error_of_a_short_high_time():
    rising = numpy.arange(10) * T
    assert clkpi_bench.duty_error(rising, rising + T / 2 - 7 * PS) == pytest.approx(numpy.full(10, -7 * PS))


def test_settling_of_an_exponential_and_of_an_unsettled_segment():
    times = numpy.arange(1, 9) * T
    values = 100 * PS + 30 * PS * numpy.exp(-times / (1.2 * T))
    settle = clkpi_bench.settling(times, values, 0.0)
    expected = times[numpy.nonzero(numpy.abs(values - values[-2:].mean()) > 2 * PS)[0][-1] + 1]
    assert settle == pytest.approx(expected)
    with pytest.raises(PhaseError):
        clkpi_bench.settling(times, 100 * PS + 3 * PS * times / T, 0.0)


# ----------------------------------------------------------------------------
# A made-up sweep
# ----------------------------------------------------------------------------
def trapezoid(position, high, edge):
    """A wave between -1 and 1 that rises through zero at position 0 and falls at high."""
    corners = [0, edge, high - edge, high + edge, 1 - edge, 1]
    return numpy.interp(numpy.mod(position, 1), corners, [0, 1, 1, -1, -1, 0])


def made_up_sweep(step=24 * PS, wrap=30 * PS, glitch=None, duty=-6 * PS):
    """Waveforms of a sweep whose delay rises by step a code and by wrap at 63 to 0.

    The delay moves over 300 ps after each step, as a smooth interpolator would.
    """
    codes = clkpi_bench.sweep_codes()
    starts, stop = clkpi_bench.schedule(codes, clkpi_bench.sweep_holds(codes))
    delay = [500 * PS + code * step for code in range(CODES)] + [500 * PS + 63 * step + wrap]
    time = numpy.arange(0, stop, 2 * PS)
    corner_times = [0.0] + [edge for start in starts[1:] for edge in (start, start + 300 * PS)]
    corner_values = [delay[0]] + [value for index in range(1, len(codes)) for value in (delay[index - 1], delay[index])]
    shift = numpy.interp(time, corner_times, corner_values)
    position = (time - clkpi_bench.CLOCK_DELAY - shift) / T
    edge = 10 * PS / T
    clkb = 0.6 + 0.6 * trapezoid(position, 0.5, edge)
    clk = 1.2 - clkb
    if glitch is not None:
        inside = (time > glitch) & (time < glitch + 40 * PS)
        clk[inside] = 1.2 - clk[inside]
    output = trapezoid(position, 0.5 + duty / T, edge)
    src = 0.4 * trapezoid((time - clkpi_bench.CLOCK_DELAY) / T, 0.5, 30 * PS / T)
    src[time < clkpi_bench.CLOCK_DELAY] = -0.4
    return codes, {"time": time, "v(src)": src, "v(clkb)": clkb, "v(clk)": clk,
                   "v(pi_p)": 0.8 + output / 4, "v(pi_n)": 0.8 - output / 4,
                   "i(vpi)": numpy.full(time.size, 0.7e-3), "v(vdd)": numpy.full(time.size, 1.2),
                   "starts": starts, "stop": stop}


def test_made_up_sweep_reads_its_steps_and_phases():
    codes, wave = made_up_sweep()
    figures = clkpi_bench.sweep_figures(wave, codes)
    assert figures["phase_0_ps"] == 0
    assert figures["phase_63_ps"] == pytest.approx(63 * 24, abs=0.1)
    assert figures["step_max_ps"] == pytest.approx(30, abs=0.1)
    assert figures["step_min_ps"] == pytest.approx(24, abs=0.1)
    assert figures["step_wrap_ps"] == pytest.approx(30, abs=0.1)
    assert figures["extra_crossings"] == 0
    assert figures["missing_crossings"] == 0
    assert figures["duty_error_ps"] == pytest.approx(-6, abs=0.5)
    assert figures["power_mw"] == pytest.approx(0.84, rel=1e-3)


def test_made_up_sweep_counts_a_glitch_in_a_step():
    codes, wave = made_up_sweep()
    codes, wave = made_up_sweep(glitch=wave["starts"][20] + 200 * PS)
    assert clkpi_bench.sweep_figures(wave, codes)["extra_crossings"] == 2


def test_made_up_sweep_with_a_backward_step_reads_a_negative_minimum():
    codes, wave = made_up_sweep(wrap=-10 * PS)
    assert clkpi_bench.sweep_figures(wave, codes)["step_min_ps"] == pytest.approx(-10, abs=0.1)


# ----------------------------------------------------------------------------
# Phase run over half the codes
# ----------------------------------------------------------------------------
class Bench:
    pass


def made_up_half_run(step=24 * PS, edge=20 * PS):
    """Waveforms of codes 0 to 31 in turn, clkb rising step a code later and the clkrx input
    crossing with edges of the given length."""
    codes = list(range(clkpi_bench.HALF))
    starts, stop = clkpi_bench.schedule(codes, clkpi_bench.HOLD)
    time = numpy.arange(0, stop, 2 * PS)
    shift = 500 * PS + step * (numpy.searchsorted(starts, time, side="right") - 1)
    position = (time - clkpi_bench.CLOCK_DELAY - shift) / T
    output = trapezoid(position, 0.5, edge / T)
    src = 0.4 * trapezoid((time - clkpi_bench.CLOCK_DELAY) / T, 0.5, 30 * PS / T)
    src[time < clkpi_bench.CLOCK_DELAY] = -0.4
    return {"time": time, "v(src)": src, "v(clkb)": 0.6 + 0.6 * trapezoid(position, 0.5, 10 * PS / T),
            "v(pi_p)": 0.8 + output / 4, "v(pi_n)": 0.8 - output / 4, "v(vdd)": numpy.full(time.size, 1.2),
            "starts": starts, "stop": stop}


def test_half_run_gives_every_code_and_runs_once(monkeypatch):
    runs = []
    monkeypatch.setattr(clkpi_bench, "simulate", lambda ws, name, codes, **options: runs.append(codes) or made_up_half_run())
    bench = Bench()
    phases = clkpi_bench.phases(bench)
    run = clkpi_bench.phase_run(bench)
    assert runs == [list(range(32))]
    assert sorted(phases) == list(range(CODES))
    assert phases[0] == 0 and phases[31] == pytest.approx(31 * 24, abs=0.1)
    assert phases[40] == pytest.approx(phases[8] + 1e12 * T / 2)
    assert run["slopes"].shape == (CODES,)
    assert 1e-9 * run["slopes"] == pytest.approx(numpy.full(CODES, 25.0), rel=0.02)
    clkpi_bench.phase_run(Bench())
    assert len(runs) == 2


def test_jitter_takes_the_slowest_crossing(monkeypatch):
    monkeypatch.setattr(clkpi_bench, "phase_run", lambda ws, loads=True: {"slopes": numpy.array([2e9, 1.25e9, 1.5e9])})
    monkeypatch.setattr(clkpi_bench, "noise", lambda ws, codes: 2.5e-3)
    added = clkpi_bench.jitter(Bench())
    assert added["noise"] / added["slope"] == pytest.approx(2e-12)
    assert added["slope_code"] == 1
