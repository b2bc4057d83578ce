# ----------------------------------------------------------------------------
# test_lane.py : lane data rows, link data, routes and block power
# ----------------------------------------------------------------------------
import json

import numpy
import pytest

from indar import lane, measure, model_bench, spice, symbols

STREAM = symbols.bits_to_levels(symbols.prbs7(2 * 127 * 4))


def net_decisions(levels, swap_halves=False):
    """Per-net decisions of a demultiplexer that launches four symbols a cycle in time order."""
    cycles = levels.size // 4
    thermometer = numpy.stack(symbols.thermometer(levels[:4 * cycles]), axis=1)
    decisions = {}
    for phase, index in lane.SLICERS:
        for half in range(2):
            slot = 2 * half + (phase == "o")
            net = 1 - half if swap_halves else half
            decisions[(phase, index, net)] = thermometer[slot::4, index]
    return decisions


# ----------------------------------------------------------------------------
# Data rows
# ----------------------------------------------------------------------------
def test_rows_follow_the_logic_bit_order():
    rows = lane.data_rows(net_decisions(STREAM))
    assert rows.shape == (STREAM.size // 4, 12)
    for cycle in (0, 5, 77):
        for slot in range(4):
            level = STREAM[4 * cycle + slot]
            assert list(rows[cycle, 3 * slot:3 * slot + 3]) == [int(level >= 1), int(level >= 2), int(level >= 3)]


def test_rows_and_the_python_comparison_agree():
    decisions = net_decisions(STREAM)
    rows = lane.data_rows(decisions)
    even = numpy.array([[[decisions[("e", index, half)][cycle] for half in range(2)] for index in range(3)] for cycle in range(rows.shape[0])])
    odd = numpy.array([[[decisions[("o", index, half)][cycle] for half in range(2)] for index in range(3)] for cycle in range(rows.shape[0])])
    python = measure.thermometer_bits(measure.demux_thermometer(even, odd))
    logic = symbols.thermometer_to_bits(rows[:, 0::3].ravel(), rows[:, 1::3].ravel(), rows[:, 2::3].ravel())
    assert numpy.array_equal(python, logic)
    assert numpy.array_equal(logic, symbols.levels_to_bits(STREAM))


def test_rows_need_every_output():
    decisions = net_decisions(STREAM)
    del decisions[("o", 2, 1)]
    with pytest.raises(measure.MeasureError):
        lane.data_rows(decisions)


# ----------------------------------------------------------------------------
# Link data file
# ----------------------------------------------------------------------------
def test_case_file_holds_every_boost(tmp_path):
    plans = {boost: {"period": numpy.linspace(-0.2, 0.2, 127) * (1 + boost / 10), "tau": 3e-9 + boost * 1e-11,
                     "period_eye": 0.05 + boost * 1e-3, "period_thresholds": numpy.array([-0.1, 0.0, 0.1])}
             for boost in lane.BOOSTS}
    dac = {"lsb": 2.5e-3, "offset": 1.2e-3}
    path = tmp_path / "cases" / "link.json"
    model_bench.write_case(path, "tt", {"long": plans, "short": plans}, dac, "python3 -m indar.model_bench --corner tt --case link.json",
                           {"long": 0.65e-3, "short": 0.64e-3})
    case = json.loads(path.read_text())
    assert case["routes"]["long"]["noise"] == 0.65e-3 and case["routes"]["short"]["noise"] == 0.64e-3
    assert "generated" in case["generated"] and case["corner"] == "tt"
    for route in ("long", "short"):
        assert sorted(case["routes"][route]["levels"]) == [str(boost) for boost in range(8)]
        assert all(len(values) == 127 for values in case["routes"][route]["levels"].values())
        assert case["routes"][route]["lsb"] == [2.5e-3] * 6
        assert case["routes"][route]["dac_offset"] == [1.2e-3] * 6


def test_case_file_holds_the_phase_fields(tmp_path):
    plans = {boost: {"period": numpy.linspace(-0.2, 0.2, 127), "tau": 2.9e-9, "period_eye": 0.05 + (boost == 4) * 0.01,
                     "period_thresholds": numpy.array([-0.1, 0.0, 0.1]), "waveform": numpy.full(127 * 64, boost * 1e-3)}
             for boost in lane.BOOSTS}
    instants = 1.5e-9 + numpy.arange(64) * 24.4e-12
    phase = {"instants": instants, "settings": {"long": 6, "short": 2},
             "windows": {"long": (2.87e-9, 3.01e-9), "short": (0.64e-9, 1.1e-9)}}
    path = tmp_path / "link.json"
    model_bench.write_case(path, "tt", {"long": plans, "short": plans}, {"lsb": 2.5e-3, "offset": 1.2e-3}, "make logic-case",
                           phase=phase)
    case = json.loads(path.read_text())
    long_route, short_route = case["routes"]["long"], case["routes"]["short"]
    assert sorted(long_route["waveform"]) == ["4", "6"] and sorted(short_route["waveform"]) == ["2"]
    assert len(long_route["waveform"]["6"]) == 127 * 64 and long_route["waveform"]["4"][0] == pytest.approx(4e-3)
    assert long_route["instants"] == pytest.approx(list(instants)) and len(short_route["instants"]) == 64
    assert long_route["window"] == pytest.approx([2.87e-9, 3.01e-9]) and short_route["window"] == pytest.approx([0.64e-9, 1.1e-9])
    assert len(path.read_text().splitlines()) < 200


def test_case_file_names_its_command_and_jitter(tmp_path):
    plans = {boost: {"period": numpy.linspace(-0.2, 0.2, 127), "tau": 2.9e-9, "period_eye": 0.05,
                     "period_thresholds": numpy.array([-0.1, 0.0, 0.1])} for boost in lane.BOOSTS}
    command = "python3 -m indar.model_bench --corner ss --folder build/case/ss --case tests/cases/link_ss.json"
    path = tmp_path / "link_ss.json"
    model_bench.write_case(path, "ss", {"long": plans, "short": plans}, {"lsb": 2.5e-3, "offset": 1.2e-3}, command,
                           jitter=2.26e-12)
    case = json.loads(path.read_text())
    assert command in case["generated"] and case["corner"] == "ss"
    assert case["routes"]["long"]["jitter"] == pytest.approx(2.26e-12) and case["routes"]["short"]["jitter"] == pytest.approx(2.26e-12)


# ----------------------------------------------------------------------------
# Margins after the supply drift
# ----------------------------------------------------------------------------
def test_drift_figures_move_every_training_and_keep_the_worst():
    # clock path 30 ps shorter and data 5 ps later over 1.14 V to 1.26 V: -29.2 ps per 100 mV
    paths = {"supplies": (1.14, 1.26), "clock": [930e-12, 900e-12], "data": [2900e-12, 2905e-12]}
    figures = {"long_pad0_plus_phase_early_ps": 40.0, "long_pad0_plus_phase_late_ps": 60.0,
               "short_pad0_minus_phase_early_ps": 200.0, "short_pad0_minus_phase_late_ps": 150.0, "phase_margin_ps": 40.0}
    drifted = model_bench.drift_figures(figures, paths, 1.20)
    assert drifted["long_pad0_plus_drift_high_early_ps"] == pytest.approx(40 - 0.6 * 35 / 1.2)
    assert drifted["long_pad0_plus_drift_low_late_ps"] == pytest.approx(60 - 0.6 * 35 / 1.2)
    assert drifted["short_pad0_minus_drift_low_early_ps"] == pytest.approx(200 + 0.6 * 35 / 1.2)
    assert drifted["drift_margin_ps"] == pytest.approx(40 - 0.6 * 35 / 1.2)
    assert (drifted["drift_low_v"], drifted["drift_high_v"]) == (1.14, 1.26)
    with pytest.raises(RuntimeError):
        model_bench.drift_figures({"phase_margin_ps": 40.0}, paths, 1.20)


# ----------------------------------------------------------------------------
# Rows through the logic's checker
# ----------------------------------------------------------------------------
def lane_rows(lag, level=None, swap_halves=False):
    """Rows of the lane's symbols arriving lag symbols late behind idle level 1, or every symbol at one level."""
    _, sent = lane.sent_stream()
    stream = numpy.concatenate([numpy.full(lag, 1), sent, numpy.full(32, 1)])
    stream = stream[:4 * (stream.size // 4)]
    if level is not None:
        stream = numpy.full(stream.size, level)
    return lane.data_rows(net_decisions(stream, swap_halves))


def test_checker_reads_zero_in_lock_and_fails_with_halves_swapped(tmp_path):
    ordered = lane.rtl_check(lane_rows(6), 12, tmp_path / "ordered")
    swapped = lane.rtl_check(lane_rows(6, swap_halves=True), 12, tmp_path / "swapped")
    assert ordered["rx_lock"] == 1 and ordered["rx_checked_words"] == ordered["rx_words"] == 5
    assert ordered["rx_errors"] == 0
    assert swapped["rx_errors"] > 0


def test_checker_fails_a_lane_held_at_level_zero(tmp_path):
    dead = lane.rtl_check(lane_rows(0, level=0), 0, tmp_path)
    assert dead["rx_lock"] == 0 and dead["rx_checked_words"] == 0 and dead["rx_count"] == 0
    assert dead["rx_errors"] == 32 * dead["rx_words"] == 128


def test_checker_locks_in_the_preamble_at_every_latency(tmp_path):
    # 0 V at the slicers decodes as level 1 with the typical codes
    for lag in range(16):
        check = lane.rtl_check(lane_rows(lag), 2 * lag, tmp_path / str(lag))
        words = 4 if lag % 4 == 0 else 5
        assert (check["rx_lock"], check["rx_checked_words"], check["rx_words"], check["rx_errors"]) == (1, words, words, 0), lag


# ----------------------------------------------------------------------------
# Slicer distance from the transistor eye centres
# ----------------------------------------------------------------------------
def test_slicer_distances_keep_the_slicer_order():
    dac = {"lsb": 3e-3, "offset": 1e-3}
    codes = [-40, 0, 40, -41, 1, 39]
    centres = [[-0.12, 0.0, 0.125], [-0.118, 0.006, 0.115]]
    distances = lane.slicer_distances(centres, codes, dac)
    assert distances == pytest.approx([0.001, 0.001, -0.004, -0.004, -0.002, 0.003])
    swapped = lane.slicer_distances(centres[::-1], codes, dac)
    assert swapped[0] == pytest.approx(-0.001) and swapped[3] == pytest.approx(-0.002)
    with pytest.raises(measure.MeasureError):
        lane.slicer_distances(centres[:1], codes, dac)


# ----------------------------------------------------------------------------
# Pattern share of the slicer distances
# ----------------------------------------------------------------------------
def test_pattern_shares_in_the_aperture_frame():
    dac = {"lsb": 3e-3, "offset": 1e-3, "aperture_frame": {"lsb": 2.7e-3, "offset": 0.8e-3}}
    targets = [-0.1, 0.0, 0.1]
    centres = [[-0.098, 0.001, 0.095], [-0.103, 0.0, 0.1]]
    shares = lane.pattern_shares(targets, centres, dac)
    assert shares == pytest.approx([-0.0018, -0.0009, 0.0045, 0.0027, 0.0, 0.0])
    assert lane.pattern_shares(targets, centres[::-1], dac)[:3] == pytest.approx([0.0027, 0.0, 0.0])
    with pytest.raises(measure.MeasureError):
        lane.pattern_shares(targets, centres[:1], dac)
    with pytest.raises(measure.MeasureError):
        lane.pattern_shares(targets[:2], centres, dac)


def test_model_centres_follow_each_phase_instant():
    # one cursor, 0.5 at 1 ns and 0.25 at 1.2 ns, nothing a UI away
    time = numpy.arange(0.0, 6e-9, 1e-12)
    response = numpy.interp(time, [0.5e-9, 1e-9, 1.4e-9], [0.0, 0.5, 0.0])
    plan = {"response": (time, response), "curve": lambda values: values}
    _, levels = lane.sent_stream()
    symbol = numpy.arange(lane.SYMBOLS)
    sampling = (symbol * lane.UI, symbol % 2, symbol)
    centres = lane.model_centres(plan, levels, sampling, [1e-9, 1.2e-9])
    step = 2 * 0.8 / 3
    assert centres[0] == pytest.approx([-0.5 * step, 0.0, 0.5 * step], abs=1e-9)
    assert centres[1] == pytest.approx([-0.25 * step, 0.0, 0.25 * step], abs=1e-9)
    with pytest.raises(measure.MeasureError):
        lane.model_centres(plan, levels, (symbol * lane.UI, numpy.zeros_like(symbol), symbol), [1e-9, 1.2e-9])


# ----------------------------------------------------------------------------
# Route of the transistor lane
# ----------------------------------------------------------------------------
class DeckSpace:
    corner = spice.current_corner("tt")

    def preamble(self, with_lane=False, merged=False):
        return "* preamble\n"


def test_lane_deck_follows_the_route():
    _, levels = lane.sent_stream()
    decks = {route: lane.lane_deck(DeckSpace(), levels, 2, [-40, 0, 40] * 2, 0, 1e-10, (0.5, 1e-10), 1e-7, route)
             for route in ("long", "short")}
    for route, other in (("long", "short"), ("short", "long")):
        deck = decks[route]
        assert deck.splitlines()[0] == f"INDAR lane, {route} channel, PRBS7"
        assert f"channel/{route}_fit.sp" in deck and f"channel_{route}_fit" in deck
        assert f"channel_{other}_fit" not in deck
    assert lane.lane_deck(DeckSpace(), levels, 6, [0] * 6, 5, 1e-10, (0.5, 1e-10), 1e-7) == \
        lane.lane_deck(DeckSpace(), levels, 6, [0] * 6, 5, 1e-10, (0.5, 1e-10), 1e-7, "long")


def test_lane_deck_probes_every_tap():
    _, levels = lane.sent_stream()
    deck = lane.lane_deck(DeckSpace(), levels, 2, [0] * 6, 0, 1e-10, (0.5, 1e-10), 1e-7, "short")
    probes = next(line for line in deck.splitlines() if line.startswith("wrdata lane.txt"))
    assert all(probe in probes.split() for probe in lane.TAPS.values())


@pytest.mark.parametrize("arguments", [["--model-only"], ["--route", "medium"], ["--eye-plot", "eye.png"]])
def test_route_and_plot_options_refuse_what_cannot_run(arguments):
    with pytest.raises(SystemExit) as stopped:
        lane.main(arguments)
    assert stopped.value.code != 0


# ----------------------------------------------------------------------------
# Supply taps and block power
# ----------------------------------------------------------------------------
def test_every_block_draws_through_its_tap():
    netlist = (spice.ROOT / "circuits" / "lane.sp").read_text().lower().splitlines()
    expected = {"xtermd": "bias", "xtermc": "bias", "xbias": "bias", "xctle": "ctle", "xclkpi": "clkpi", "xclkrx": "clkrx",
                "xdiv": "demux",
                **{f"xdac{phase}{index}": "sdac" for phase in "eo" for index in range(3)},
                **{f"xs{phase}{index}": "slicer" for phase in "eo" for index in range(3)},
                **{f"xdm{phase}{index}": "demux" for phase in "eo" for index in range(3)}}
    found = {}
    for line in netlist:
        words = line.split()
        if words and words[0].startswith("x"):
            assert "vdd" not in words, f"{words[0]} draws from vdd outside the taps"
            found[words[0]] = [word[4:] for word in words if word.startswith("vdd_")]
    assert found == {name: [group] for name, group in expected.items()}
    for group, probe in lane.TAPS.items():
        name = probe[len("i(v.xl."):-1]
        assert any(line.split()[:4] == [name, "vdd", f"vdd_{group}", "0"] for line in netlist if line.strip()), name


def tap_wave(currents, supply=None, points=2001, stop=1e-7):
    time = numpy.linspace(0.0, stop, points)
    wave = {"time": time}
    for group, current in currents.items():
        wave[lane.TAPS[group]] = numpy.full(points, current) if numpy.isscalar(current) else current(time)
    if supply is None:
        supply = -sum(values for name, values in wave.items() if name != "time")
    wave["i(vdd)"] = supply
    return wave


def test_block_powers_of_known_currents():
    currents = {"ctle": 2.5e-3, "slicer": 0.5e-3, "sdac": 0.6e-3, "demux": 0.3e-3, "clkpi": 0.8e-3, "clkrx": 1.4e-3,
                "bias": 0.2e-3}
    # the slicers draw a square wave of 1 mA on every second 10 ns, 0.5 mA on average over whole periods
    currents["slicer"] = lambda time: numpy.where((time // 10e-9) % 2 == 0, 1e-3, 0.0)
    wave = tap_wave(currents)
    wave["i(vdd)"] = wave["i(vdd)"] - 50e-6
    powers = lane.block_powers(wave, 1.2, 20e-9, 60e-9)
    expected = {"ctle": 3.0e-3, "slicer": 0.6e-3, "sdac": 0.72e-3, "demux": 0.36e-3, "clkpi": 0.96e-3, "clkrx": 1.68e-3,
                "bias": 0.24e-3}
    for group, value in expected.items():
        assert powers[group] == pytest.approx(value, rel=2e-3), group
    assert powers["rest"] == pytest.approx(1.2 * 50e-6, rel=2e-2)
    assert powers["total"] == pytest.approx(sum(expected.values()) + 60e-6, rel=2e-3)
    energy = measure.energy_per_bit(wave["time"], wave["i(vdd)"], 1.2, 20e-9, 60e-9, lane.BIT_RATE)
    assert powers["total"] / lane.BIT_RATE == pytest.approx(energy, rel=1e-9)


def test_block_powers_show_a_tap_read_backwards():
    currents = {"ctle": 2e-3, "slicer": 1e-3, "sdac": 1e-3, "demux": 1e-3, "clkpi": 1e-3, "clkrx": 1e-3, "bias": 1e-3}
    wave = tap_wave(currents)
    wave[lane.TAPS["clkrx"]] = -wave[lane.TAPS["clkrx"]]
    powers = lane.block_powers(wave, 1.0, 10e-9, 90e-9)
    assert powers["clkrx"] == pytest.approx(-1e-3)
    assert powers["rest"] == pytest.approx(2e-3)


def test_block_powers_need_every_tap_and_the_window():
    currents = {group: 1e-3 for group in lane.TAPS}
    wave = tap_wave(currents)
    del wave[lane.TAPS["sdac"]]
    with pytest.raises(measure.MeasureError, match="sdac"):
        lane.block_powers(wave, 1.2, 10e-9, 90e-9)
    with pytest.raises(measure.MeasureError):
        lane.block_powers(tap_wave(currents), 1.2, 10e-9, 200e-9)
    garbled = tap_wave(currents)
    garbled[lane.TAPS["ctle"]] = garbled[lane.TAPS["ctle"]][:-1]
    with pytest.raises(measure.MeasureError):
        lane.block_powers(garbled, 1.2, 10e-9, 90e-9)


def test_power_figures_over_the_compared_symbols():
    stop = lane.START + lane.SYMBOLS * lane.UI + 3e-9
    window = (lane.START + lane.WINDOW[0] * lane.UI, lane.START + lane.WINDOW[1] * lane.UI)
    # the CTLE draws 4 mA inside the compared symbols and nothing outside
    currents = {group: 0.0 for group in lane.TAPS}
    currents["ctle"] = lambda time: numpy.where((time >= window[0]) & (time <= window[1]), 4e-3, 0.0)
    figures = lane.power_figures(tap_wave(currents, points=200001, stop=stop), 1.2)
    assert figures["power_ctle_mw"] == pytest.approx(4.8, rel=1e-3)
    assert sorted(figures) == sorted(f"power_{name}_mw" for name in [*lane.TAPS, "total", "rest"])


def test_lane_table_reader(tmp_path):
    path = tmp_path / "lane.txt"
    path.write_text(" time i(vdd) i(v.xl.vtap_ctle)\n 0 -1e-3 1e-3\n 1e-9 -2e-3 2e-3\n")
    wave = lane.read_wave(path)
    assert sorted(wave) == ["i(v.xl.vtap_ctle)", "i(vdd)", "time"] and wave["i(vdd)"][1] == -2e-3
    path.write_text(" time i(vdd)\n 0 -1e-3 1e-3\n 1e-9 -2e-3 2e-3\n")
    with pytest.raises(spice.SpiceError):
        lane.read_wave(path)
    with pytest.raises(spice.SpiceError):
        lane.read_wave(tmp_path / "missing.txt")


# ----------------------------------------------------------------------------
# Lane skew against the clock settle
# ----------------------------------------------------------------------------
def test_skew_gap_is_the_lane_less_the_settle():
    figures = lane.skew_figures(-1.22, {"skew_final_ps": -0.03, "skew_ps": 1.53})
    assert figures == {"settle_skew_final_ps": -0.03, "skew_gap_ps": pytest.approx(-1.19)}
    assert lane.skew_figures(2.0, {"skew_final_ps": 3.5})["skew_gap_ps"] == pytest.approx(-1.5)
    with pytest.raises(KeyError):
        lane.skew_figures(1.0, {"skew_ps": 1.0})

def test_pattern_shares_follow_the_kickback_pull():
    targets = [-0.1, 0.0, 0.1]
    centres = [[-0.098, 0.001, 0.095], [-0.103, 0.0, 0.1]]
    free = {"lsb": 3e-3, "offset": 1e-3, "aperture_frame": {"lsb": 3e-3, "offset": 1e-3}}
    pulled = {"lsb": 3e-3, "offset": 1e-3, "aperture_frame": {"lsb": 2.4e-3, "offset": 0.8e-3}}
    assert lane.pattern_shares(targets, centres, free)[:3] == pytest.approx([-0.002, -0.001, 0.005])
    assert lane.pattern_shares(targets, centres, pulled)[:3] == pytest.approx([-0.0016, -0.0008, 0.004])


def test_block_figures_print_the_kickback_pull():
    frame = {"lsb": 2.88e-3, "offset": 0.5e-3}
    dac = {"lsb": 3.2e-3, "offset": 0.8e-3, "low": -0.41, "high": 0.41, "aperture_frame": frame}
    terms = {"dac": dac, "dac_output": {"lsb": 2.57e-3}, "kickback": 0.1, "clock_rise": 56e-12,
             "aperture": 28e-12, "integration": 75e-12, "slicer_noise": 0.48e-3, "clock_noise": 0.39e-3,
             "clock_jitter": 1e-12, "clkpi_noise": 2.2e-3, "clkpi_slope": 1.2e9, "clkpi_slope_code": 38,
             "clkpi_jitter": 1.83e-12, "jitter": 2.09e-12, "ctle_noise": {"long": 0.4e-3}, "sigma": {"long": 0.62e-3}}
    curve = lane.model.Compression([-0.24, -0.08, 0.08, 0.24], [-0.23, -0.075, 0.075, 0.23])
    figures = lane.term_figures(terms, curve)
    assert figures["kickback_pull_pct"] == pytest.approx(10.0)
    assert figures["dac_lsb_aperture_mv"] == pytest.approx(2.88)
    assert figures["clkpi_jitter_ps"] == pytest.approx(1.83) and figures["clock_jitter_ps"] == pytest.approx(1.0)
    assert figures["clkpi_slope_min_mv_per_ps"] == pytest.approx(1.2) and figures["jitter_ps"] == pytest.approx(2.09)


def test_block_terms_add_the_interpolator_jitter_in_quadrature(monkeypatch):
    frame = {"lsb": 2.9e-3, "offset": 0.5e-3}
    monkeypatch.setattr(lane, "dac_output", lambda ws: {"lsb": 2.6e-3, "offset": 1e-3, "low": -0.33, "high": 0.33})
    monkeypatch.setattr(lane.aperture, "aperture", lambda ws, rise: {"aperture": 30e-12, "integration": 80e-12})
    monkeypatch.setattr(lane.aperture, "thresholds", lambda *arguments: {"lsb": 3.1e-3, "offset": 1e-3, "aperture_frame": frame})
    monkeypatch.setattr(lane.noise, "slicer_density", lambda ws: 6e-9)
    monkeypatch.setattr(lane.noise, "ctle_noise", lambda ws, boost: 0.4e-3)
    monkeypatch.setattr(lane.noise, "clock_noise", lambda ws: 0.0)
    monkeypatch.setattr(lane.clkpi_bench, "jitter", lambda ws: {"noise": 2.4e-3, "slope": 1.2e9, "slope_code": 6})
    curve = lane.model.Compression([-0.24, -0.08, 0.08, 0.24], [-0.23, -0.075, 0.075, 0.23])
    terms = lane.block_terms(None, {"long": 6, "short": 2}, curve, 96e-12)
    assert terms["clock_jitter"] == pytest.approx(1e-12)
    assert terms["clkpi_jitter"] == pytest.approx(2e-12)
    assert terms["jitter"] == pytest.approx(numpy.sqrt(5) * 1e-12)
