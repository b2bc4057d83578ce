# ----------------------------------------------------------------------------
# logic_cases.py : cases of the logic bench on the typical model
# ----------------------------------------------------------------------------
import json
import os
from pathlib import Path

import numpy

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Force, Release
from cocotb.triggers import FallingEdge, Timer

import links
from driver import (BOOST, CHECKED, CODE0, CTRL, CTRL_MANUAL, CTRL_PRBS, CTRL_ROUTE, CTRL_START, ERRORS, OUTPUTS,
                    PHASE, POLL, SEQUENCE_LIMIT, STATUS, STATUS_LOCK, TOL, Loop, bring_up, check_rows,
                    idle_inputs, level_rows, outcome, read, release, set_phase, signed, start, status_fields,
                    unpack_codes, wait_done, wait_phase, write)
from indar import lane, symbols
from indar.training import (CODES, COARSE, FIELDS, HEIGHT_MIN, PATTERN, PERIOD_NS, SLICERS, TARGETS, UI, Link,
                            eye_centres, expected_search, phase_rule, rtl_rule, search_counts, search_result,
                            spanning_result, window_margins)

CENTRE_LSB = 2              # trained code within this many codes of the eye centre
OFFSET = 0.05               # slicer offsets of the short-route cases (V)
NOISE = 1e-3                # V rms at the slicers where the model's file gives none
SEED = 20
NOISY = 3e-3                # V rms of the noisy long-route case
NOISY_SEED = 22
UPSET = {-12: 0.03, 10: -0.03, 11: -0.03}   # input shift (V) at three codes of the middle eye
SET_CODE = 0                # phase code of the cases that do not train the phase

RULE = rtl_rule()
FRACTION = RULE["fraction"]
MARGIN = 20e-12             # s, trained instant inside each edge of the model's 1e-12 window
PAD_PHASES = {"0": 0.0, "T/4 + T/256": 2 * UI * (1 / 4 + 1 / 256), "T/2 + T/128": 2 * UI * (1 / 2 + 1 / 128),
              "3T/4 + 3T/256": 2 * UI * (3 / 4 + 3 / 256), "27T/64": 2 * UI * 27 / 64, "T/4": 2 * UI / 4}
PHASE_BUDGET = 1 << 17      # clk320 cycles allowed for the phase step
PHASE_LIMIT = 65536         # cycles of rx_phase's own time-out
MANUAL_PAD = 463.9e-12      # s, pad phase of the manual bring-up whose exit retrains (design review H4)
MANUAL_CODE = 6
CHECK_CYCLES = 2048         # cycles of PRBS words counted after a retraining

RESET_RESULTS = {CTRL: CTRL_ROUTE | CTRL_PRBS, BOOST: (6 << 3) | 2, STATUS: 0, TOL: (FRACTION << 8) | 1, ERRORS: 0,
                 CHECKED: 0, PHASE: 0, **{CODE0 + slicer: 0 for slicer in range(SLICERS)}}

figures = {}


def record(**values):
    figures.update(values)
    Path(os.environ["INDAR_RESULT"]).write_text(json.dumps(figures))


def route_data(route):
    return json.loads(Path(os.environ["INDAR_LINKS"]).read_text())["routes"][route]


def typical(route, phased=False, **changes):
    """The typical corner's link of the route, with seeded noise.

    Without phased the link keeps only the levels at the model's own phase, so the decisions do
    not depend on the phase code.
    """
    data = route_data(route)
    if phased:
        missing = [key for key in ("waveform", "instants", "window") if key not in data]
        assert not missing, f"the case file's {route} route carries no {', '.join(missing)}"
    else:
        data = {key: value for key, value in data.items() if key not in ("waveform", "instants", "pad")}
    changes.setdefault("noise", data.get("noise", NOISE))
    changes.setdefault("seed", data.get("seed", SEED))
    return Link.from_dict({key: data[key] for key in FIELDS if key in data}, **changes)


def report(dut, name, result, centres=None):
    line = f"{name}: codes {result['codes']} timeout {result['timeout']} search_fail {result['search_fail']}"
    if centres is not None:
        line += f" centres {numpy.round(centres, 1).tolist()}"
    dut._log.info(line)


def assert_centred(result, centres, slicers=range(SLICERS)):
    for slicer in slicers:
        distance = result["codes"][slicer] - centres[slicer]
        assert abs(distance) <= CENTRE_LSB, \
            f"slicer {slicer} trained at {result['codes'][slicer]}, {distance:+.1f} codes from its eye centre"


def assert_trained(result, centres):
    assert not any(result["timeout"]) and not any(result["search_fail"]), "a flag is set"
    assert result["ready"], "ready is low"
    assert_centred(result, centres)


def window_of(route):
    early, late = route_data(route)["window"]
    return float(early), float(late)


def assert_phase_trained(dut, name, link, result, window=None, fraction=FRACTION):
    """The trained code follows the rule from the heights measured, and lies inside the window."""
    line = (f"{name}: phase code {result['phase']}, run of {result['phase_width']} codes, "
            f"{result['phase_cycles']} cycles, heights {result['phase_trace']}")
    if window is not None:
        early, late = window_margins(link, result["phase"], window)
        line += f", margins {early * 1e12:.1f} ps early and {late * 1e12:.1f} ps late"
    dut._log.info(line)
    assert not result["phase_fail"], "phase_fail is set"
    rule = phase_rule(result["phase_trace"], fraction, RULE["shift"], RULE["round_up"])
    assert (result["phase"], result["phase_width"]) == (rule["phase"], rule["width"]), \
        f"phase code {result['phase']} and width {result['phase_width']}, the rule gives {rule}"
    assert result["phase_cycles"] <= min(PHASE_BUDGET, PHASE_LIMIT), f"the phase step took {result['phase_cycles']} cycles"
    record(phase_cycles_max=max(figures.get("phase_cycles_max", 0), result["phase_cycles"]))
    if window is not None:
        assert min(early, late) >= MARGIN, f"the trained instant lies {min(early, late) * 1e12:.1f} ps inside the window"


def calibration_code(link, slicer):
    """Last code whose decisions on a shorted input are ones, without noise."""
    return int(numpy.ceil((link.slicer_offset[slicer] - link.dac_offset[slicer]) / link.lsb[slicer])) - 1


# ----------------------------------------------------------------------------
# Training on the typical model
# ----------------------------------------------------------------------------
@cocotb.test()
async def long_route_centred(dut):
    link = typical("long")
    loop, result = await bring_up(dut, link, route=1, phase=SET_CODE)
    loop.stop()
    centres = eye_centres(link, result["boost"])[0]
    report(dut, "long route", result, centres)
    assert_trained(result, centres)


def split_slicers(trace, tol=1):
    """Slicers whose codes within tolerance of the target lie in more than one run."""
    counts = numpy.array([row[1] for row in sorted(trace)])
    assert counts.shape == (256, SLICERS), f"the search trace holds {counts.shape[0]} codes, not 256"
    split = []
    for slicer in range(SLICERS):
        hits = numpy.abs(counts[:, slicer] - TARGETS[slicer % 3]) <= tol
        if numpy.count_nonzero(numpy.diff(hits.astype(int)) == 1) + int(hits[0]) > 1:
            split.append(slicer)
    return split


@cocotb.test()
async def long_route_noisy(dut):
    # On the committed typical link, seed 22 at 3 mV splits slicer 4's codes within tolerance
    # at a plateau edge, which a rule that needs every such code in one contiguous span would fail.
    # The seed follows the link file, so the case checks that the split still happens.
    link = typical("long", noise=NOISY, seed=NOISY_SEED)
    loop, result = await bring_up(dut, link, route=1, phase=SET_CODE, trace=True)
    loop.stop()
    centres = eye_centres(link, result["boost"])[0]
    split = split_slicers(loop.trace)
    report(dut, f"long route at {NOISY * 1e3:.0f} mV rms, split runs on slicers {split}", result, centres)
    assert split, "the noise split no plateau, so the case no longer tests the longest run"
    assert_trained(result, centres)


async def short_route_with_offset(dut, offset):
    link = typical("short", slicer_offset=numpy.full(SLICERS, offset))
    loop, result = await bring_up(dut, link, route=0, phase=SET_CODE)
    loop.stop()
    centres = eye_centres(link, result["boost"])[0]
    report(dut, f"short route at {offset * 1e3:+.0f} mV", result, centres)
    assert_trained(result, centres)


@cocotb.test()
async def short_route_offset_plus(dut):
    await short_route_with_offset(dut, OFFSET)


@cocotb.test()
async def short_route_offset_minus(dut):
    await short_route_with_offset(dut, -OFFSET)


@cocotb.test()
async def offset_beyond_dac(dut):
    # The slicer that timed out has no plateau at any phase, so the other five train the phase.
    base = typical("long", phased=True)
    beyond = 4
    offsets = base.slicer_offset.copy()
    offsets[beyond] = base.dac_offset[beyond] + 127 * base.lsb[beyond] + OFFSET
    link = typical("long", phased=True, slicer_offset=offsets)
    loop, result = await bring_up(dut, link, route=1)
    loop.stop()
    centres = eye_centres(link.at_phase(result["phase"]), result["boost"])[0]
    report(dut, "offset beyond the DAC", result, centres)
    flagged = result["timeout"][beyond] and result["codes"][beyond] == 0 and not result["search_fail"][beyond]
    record(timeout_flagged=int(flagged))
    assert result["timeout"] == [slicer == beyond for slicer in range(SLICERS)], "wrong time-out flags"
    assert result["codes"][beyond] == 0, "the flagged slicer left code 0"
    assert not any(result["search_fail"]), "a search failed"
    assert not result["ready"], "ready is high with a flag set"
    assert_centred(result, centres, [slicer for slicer in range(SLICERS) if slicer != beyond])
    assert_phase_trained(dut, "phase with a slicer timed out", link, result, window_of("long"))


# ----------------------------------------------------------------------------
# Phase training
# ----------------------------------------------------------------------------
async def phase_from_pad(dut, name):
    # The search that follows is left out, because other cases cover it after phase training.
    link = typical("long", phased=True, pad=PAD_PHASES[name])
    loop, result = await bring_up(dut, link, route=1, phase_only=True)
    loop.stop()
    assert_phase_trained(dut, f"pad phase {name}", link, result, window_of("long"))


@cocotb.test()
async def phase_pad_0(dut):
    await phase_from_pad(dut, "0")


@cocotb.test()
async def phase_pad_quarter(dut):
    await phase_from_pad(dut, "T/4 + T/256")


@cocotb.test()
async def phase_pad_half(dut):
    await phase_from_pad(dut, "T/2 + T/128")


@cocotb.test()
async def phase_pad_three_quarters(dut):
    await phase_from_pad(dut, "3T/4 + 3T/256")


@cocotb.test()
async def phase_pad_27_64(dut):
    # Design review H1: from reset at this pad phase the top falls between two coarse codes, and
    # the first rule trained on the previous symbol's late plateau.
    await phase_from_pad(dut, "27T/64")


@cocotb.test()
async def phase_closed_everywhere(dut):
    link = links.phased(links.synthetic(-0.004))
    loop, result = await bring_up(dut, link, route=1)
    loop.stop()
    heights = [height for _, height in result["phase_trace"]]
    dut._log.info(f"closed eye at every phase: heights {result['phase_trace']}, code {result['phase']}, "
                  f"search_fail {result['search_fail']}")
    assert len(heights) == COARSE and max(heights) < HEIGHT_MIN, f"heights {heights} on an eye closed at every phase"
    assert result["phase_fail"], "phase_fail is clear"
    assert result["phase"] == 0 and result["phase_width"] == 0, "the code did not return to its reset value"
    assert not result["ready"], "ready is high"


@cocotb.test()
async def phase_fraction_register(dut):
    # Phase training at 1/4, then a TOL write of each other fraction as the search starts, each
    # of which must train the phase again. The case stops as the last search starts, because the
    # BOOST and manual cases run the search after a retraining to its end.
    link = typical("long", phased=True)
    loop, result = await bring_up(dut, link, route=1, fraction=0, phase_only=True)
    widths, misses = [], []
    for fraction in range(4):
        if fraction:
            await write(dut, TOL, (fraction << 8) | 1)
            await wait_phase(dut, loop)
            result = await outcome(dut, loop)
        assert (await read(dut, TOL)) >> 8 == fraction, f"TOL does not read fraction {fraction}"
        try:
            assert_phase_trained(dut, f"fraction {fraction}", link, result, fraction=fraction)
        except AssertionError as error:
            misses.append(f"fraction {fraction}: {error}")
        widths.append(result["phase_width"])
    loop.stop()
    assert len(loop.phase_steps) == 4, f"{len(loop.phase_steps)} phase steps ran, not 4"
    assert not misses, "; ".join(misses)
    assert widths == sorted(widths, reverse=True), f"run widths {widths} grow with the fraction"


async def prbs_counts(dut, cycles):
    """ERRORS, CHECKED and prbs_lock over the given cycles of the running link, from cleared counts."""
    await write(dut, ERRORS, 0)
    for _ in range(cycles):
        await FallingEdge(dut.clk320)
    return {"errors": await read(dut, ERRORS), "checked": await read(dut, CHECKED),
            "lock": bool(await read(dut, STATUS) & STATUS_LOCK)}


@cocotb.test()
async def phase_manual(dut):
    # A written code, no training, and an eye scan from the registers afterwards. Clearing manual
    # then trains the phase and searches again with ready low (design review H4: the first logic
    # walked to code 0, 81 ps before the window, with ready high), and the link it leaves makes no
    # wrong decision.
    link = typical("long", phased=True, pad=MANUAL_PAD)
    code = MANUAL_CODE
    loop, result = await bring_up(dut, link, route=1, phase=code)
    centres = eye_centres(link.at_phase(code), result["boost"])[0]
    report(dut, f"manual phase code {code} at pad phase {MANUAL_PAD * 1e12:.1f} ps", result, centres)
    assert result["phase"] == code, f"phase code {result['phase']}, written {code}"
    assert not result["phase_trace"], "the phase was measured in manual mode"
    assert result["phase_cycles"] < 200, f"the phase step took {result['phase_cycles']} cycles in manual mode"
    assert_trained(result, centres)

    scan, walked = (code + 5) % CODES, len(loop.steps)
    await write(dut, PHASE, scan)
    await write(dut, CODE0 + 1, 0x20)
    for _ in range(64):
        await FallingEdge(dut.clk320)
    driven = unpack_codes(dut.codes.value.to_unsigned())
    assert (await read(dut, PHASE)) & 0x3F == scan, "the code did not walk to the written one"
    assert driven[1] == 0x20 and driven[0] == result["codes"][0], f"codes {driven} after a CODE1 write"
    assert len(loop.steps) - walked == 5, f"{len(loop.steps) - walked} steps to a code five away"

    steps = len(loop.phase_steps)
    await write(dut, CTRL, CTRL_ROUTE | CTRL_PRBS)
    await Timer(4 * PERIOD_NS, unit="ns")
    status = status_fields(await read(dut, STATUS))
    assert not status["ready"] and status["busy"], "clearing manual left ready high or started no training"
    end = loop.cycles + SEQUENCE_LIMIT
    while loop.cycles < end:
        await Timer(POLL * PERIOD_NS, unit="ns")
        status = status_fields(await read(dut, STATUS))
        if not status["busy"]:
            break
        assert not status["ready"], "ready rose while the sequence was still busy"
    trained = await outcome(dut, loop)
    assert len(loop.phase_steps) == steps + 1, "clearing manual ran no phase step"
    centres = eye_centres(link.at_phase(trained["phase"]), trained["boost"])[0]
    report(dut, "after manual was cleared", trained, centres)
    assert_phase_trained(dut, "phase after manual was cleared", link, trained, window_of("long"))
    assert_trained(trained, centres)
    counts = await prbs_counts(dut, CHECK_CYCLES)
    loop.stop()
    dut._log.info(f"after manual was cleared: {counts['errors']} PRBS errors in {counts['checked']} words, "
                  f"lock {counts['lock']}")
    assert counts["lock"] and counts["checked"] >= CHECK_CYCLES // 4 - 8 and counts["errors"] == 0, \
        f"with ready high the checker counted {counts['errors']} errors in {counts['checked']} words, lock {counts['lock']}"


# ----------------------------------------------------------------------------
# Special eyes on synthetic links
# ----------------------------------------------------------------------------
def plateau_widths(link, boost, tol=1):
    widths = []
    for slicer in range(SLICERS):
        counts = search_counts(link, boost, slicer)
        widths.append(int(numpy.count_nonzero(numpy.abs(counts - (192, 128, 64)[slicer % 3]) <= tol)))
    return widths


async def failed_search(dut, name, link, expected_fail):
    loop, result = await bring_up(dut, link, route=1, phase=SET_CODE)
    loop.stop()
    report(dut, name, result, eye_centres(link, result["boost"])[0])
    assert result["search_fail"] == expected_fail, f"search_fail {result['search_fail']}, expected {expected_fail}"
    assert not any(result["timeout"]), "a calibration timed out"
    assert not result["ready"], "ready is high with a flag set"
    for slicer in range(SLICERS):
        if expected_fail[slicer]:
            assert abs(result["codes"][slicer] - calibration_code(link, slicer)) <= 1, \
                f"slicer {slicer} left its calibration code"
    return result


@cocotb.test()
async def closed_eye(dut):
    link = links.synthetic(-0.004)
    widths = plateau_widths(link, 6)
    assert any(1 <= width <= 3 for width in widths), "the closed eye has no short plateau to reject"
    await failed_search(dut, "closed eye", link, [True] * SLICERS)


@cocotb.test()
async def narrow_eye(dut):
    link = links.synthetic(0.006)
    assert all(2 <= width <= 3 for width in plateau_widths(link, 6)), "the eye is not 2 to 3 codes wide"
    await failed_search(dut, "eye narrower than 4 codes", link, [True] * SLICERS)


@cocotb.test()
async def plateau_at_dac_end(dut):
    link = links.synthetic(0.1, outer=0.42)
    result = await failed_search(dut, "plateau at a DAC end", link, [slicer % 3 != 1 for slicer in range(SLICERS)])
    assert_centred(result, eye_centres(link, result["boost"])[0], [1, 4])


def upset_counts(link, boost, slicer, upset):
    """Noise-free search counts with the slicer's input shifted at the upset codes."""
    counts = search_counts(link, boost, slicer)
    for code, shift in upset.items():
        threshold = link.thresholds([code] * SLICERS)[slicer]
        counts[code + 128] = 2 * numpy.count_nonzero(link.levels[boost] + shift > threshold)
    return counts


@cocotb.test()
async def separated_runs(dut):
    link = typical("long", noise=0.0)
    boost = RESET_RESULTS[BOOST] >> 3
    expected = []
    for slicer in range(SLICERS):
        counts = upset_counts(link, boost, slicer, UPSET)
        expected.append(search_result(counts, TARGETS[slicer % 3], 1) - 128)
        if slicer % 3 == 1:
            assert spanning_result(counts, TARGETS[1], 1) is None, "the upset leaves the middle plateau whole"
    loop, result = await bring_up(dut, link, route=1, phase=SET_CODE, upset=UPSET)
    loop.stop()
    report(dut, "three runs in the middle eye", result, eye_centres(link, result["boost"])[0])
    assert result["boost"] == boost, f"the search ran at boost {result['boost']}, not {boost}"
    assert not any(result["timeout"]) and not any(result["search_fail"]), "a flag is set"
    assert result["codes"] == expected, f"codes {result['codes']}, expected {expected} from the longest runs"


# ----------------------------------------------------------------------------
# Register writes after ready
# ----------------------------------------------------------------------------
@cocotb.test()
async def boost_write_after_ready(dut):
    # Design review H1: at pad phase T/4 a BOOST write after ready retrains from the trained code,
    # whose sweep starts one code after the top. BOOST is written with its own setting, so the
    # second training sees the same eye and window, and both must lie inside it.
    link = typical("long", phased=True, pad=PAD_PHASES["T/4"])
    setting = RESET_RESULTS[BOOST]
    loop, second = await bring_up(dut, link, route=1, rewrite=setting)
    loop.stop()
    first = second["first"]
    assert first["ready"], "the first search did not end in ready"
    assert_phase_trained(dut, f"phase at boost {first['boost']}", link, first, window_of("long"))
    status = second["rewritten"]
    assert not status["ready"] and status["busy"], "ready stayed high or no search started after the write"
    assert len(loop.phase_steps) == 2, f"{len(loop.phase_steps)} phase steps ran, not 2"
    assert second["phase_trace"][0][0] == first["phase"], \
        f"the retraining swept from code {second['phase_trace'][0][0]}, not from the trained code {first['phase']}"
    centres = eye_centres(link.at_phase(second["phase"]), second["boost"])[0]
    report(dut, f"BOOST {setting:#x} written again", second, centres)
    assert second["boost"] == setting >> 3, f"boost output {second['boost']}, written {setting >> 3}"
    assert_phase_trained(dut, "phase after the BOOST write", link, second, window_of("long"))
    assert_trained(second, centres)


@cocotb.test()
async def tolerance_register(dut):
    link = links.synthetic(0.045, noise=0.0)
    await start(dut)
    for written, expected in ((1, 1), (31, 31), (40, 31), (0xFFFF, 31), (0x0201, 1), (31, 31)):
        await write(dut, TOL, written)
        value = await read(dut, TOL)
        assert value == expected | (written & 0x300), f"TOL wrote {written:#x}, read {value:#x}"

    # A long setting other than reset's drives the boost pins and the search sees that eye
    boost = 3
    await set_phase(dut, SET_CODE)
    await write(dut, BOOST, (boost << 3) | (RESET_RESULTS[BOOST] & 7))
    loop = Loop(dut, link).start()
    await wait_done(dut, loop)
    result = await outcome(dut, loop)
    loop.stop()
    assert result["boost"] == boost, f"boost output {result['boost']} after BOOST.long was written with {boost}"
    calibration = [calibration_code(link, slicer) for slicer in range(SLICERS)]
    wide, flags = expected_search(link, result["boost"], 31, calibration)
    narrow = expected_search(link, result["boost"], 1, calibration)[0]
    report(dut, "tolerance 31", result)
    assert wide != narrow, "tolerances 1 and 31 give the same codes on this link"
    assert result["search_fail"] == flags and result["codes"] == wide, f"expected codes {wide} at tolerance 31"


@cocotb.test()
async def manual_codes_and_restart(dut):
    await start(dut)
    written = [-100, -7, 0, 5, 64, 127]
    for slicer, code in enumerate(written):
        await write(dut, CODE0 + slicer, code & 0xFF)
    assert unpack_codes(dut.codes.value.to_unsigned()) == [0] * SLICERS, "a code write acted without manual"

    await write(dut, CTRL, CTRL_ROUTE | CTRL_PRBS | CTRL_MANUAL)
    assert unpack_codes(dut.codes.value.to_unsigned()) == written, "manual codes are not driven"
    readback = [signed(await read(dut, CODE0 + slicer)) for slicer in range(SLICERS)]
    assert readback == written, f"CODE registers read {readback}"
    await write(dut, CTRL, CTRL_ROUTE | CTRL_PRBS)
    assert unpack_codes(dut.codes.value.to_unsigned()) == [0] * SLICERS, "manual codes stayed after manual cleared"

    for _ in range(600):
        await FallingEdge(dut.clk320)
    assert int(dut.short.value) == 1, "calibration did not start after the loop wait"
    await write(dut, CTRL, CTRL_START | CTRL_ROUTE | CTRL_PRBS)
    for _ in range(3):
        await FallingEdge(dut.clk320)
    status = status_fields(await read(dut, STATUS))
    assert status["busy"] and int(dut.short.value) == 0 and int(dut.en.value) == 1, "start did not return to the loop wait"
    assert (await read(dut, CTRL)) & CTRL_START == 0, "CTRL.start does not read 0"
    for _ in range(530):
        await FallingEdge(dut.clk320)
    assert int(dut.short.value) == 1, "calibration did not follow the second loop wait"


@cocotb.test()
async def step_timeouts(dut):
    # With rx_cal never done, the phase step waits on its first eye probe until its own time-out.
    link = typical("long")
    await start(dut)
    dut.u_cal.done.value = Force(0)
    loop = Loop(dut, link).start()
    sequence = dut.u_seq.state
    while not int(dut.short.value):
        await FallingEdge(dut.clk320)
    calibrating = loop.cycles
    while int(dut.short.value):
        await FallingEdge(dut.clk320)
    phasing = loop.cycles
    while sequence.value.to_unsigned() == 2:
        await FallingEdge(dut.clk320)
    searching = loop.cycles
    status = await wait_done(dut, loop)
    ended = loop.cycles
    loop.stop()
    dut.u_cal.done.value = Release()
    fields = status_fields(status)
    phase = await read(dut, PHASE)
    dut._log.info(f"step time-outs: calibration {phasing - calibrating} cycles, phase step {searching - phasing}, "
                  f"search ended by cycle {ended - searching}")
    assert phasing - calibrating == 3072, f"calibration ran {phasing - calibrating} cycles, its time-out is 3072"
    assert PHASE_LIMIT <= searching - phasing <= PHASE_LIMIT + 8, f"the phase step ran {searching - phasing} cycles"
    assert 45056 <= ended - searching <= 45056 + 2 * 64, f"the search ended {ended - searching} cycles after it began"
    assert fields["phase_fail"] and phase & 0x3F == 0, "the phase time-out left phase_fail clear or the code moved"
    assert not fields["ready"], "ready is high after a time-out"


# ----------------------------------------------------------------------------
# PRBS checker
# ----------------------------------------------------------------------------
WORD = 32
BURST = 8                   # wrong bits in one word that drop the lock
SATURATED = 0xFFFF


def prbs_bits(count, skip=0):
    """The periodic PRBS7 bit stream from bit skip on; its period of 127 bits divides the 254 of one stream."""
    return numpy.resize(numpy.roll(symbols.prbs7(2 * PATTERN), -skip), count)


def bit_rows(bits):
    return level_rows(symbols.bits_to_levels(numpy.asarray(bits, dtype=int)))


def clean_rows(count):
    return bit_rows(prbs_bits(8 * count))


def flipped(bits, positions):
    bits = numpy.array(bits)
    bits[list(positions)] ^= 1
    return bits


def word_bits(words, index):
    return words[WORD * index:WORD * (index + 1)]


MSB_OF_SLOT0 = 1 << 1       # t1 of the oldest symbol: word bit 31 when the row starts a word
LSB_OF_SLOT3 = 1 << 9       # t0 of the newest symbol: word bit 0 when the row ends a word


async def reset(dut):
    dut.rst_n.value = 0
    for _ in range(3):
        await FallingEdge(dut.clk320)
    await release(dut)


def compare_check(name, check, errors, checked, lock, misses, locks=None):
    seen = (check["errors"], check["checked"], check["lock"])
    if seen != (errors, checked, lock):
        misses.append(f"{name}: errors, checked and lock {seen}, expected {(errors, checked, lock)}")
    if locks is not None and check["locks"][:len(locks)] != locks:
        misses.append(f"{name}: lock after each word {check['locks']}, expected {locks}")


async def read_counts(dut):
    """ERRORS, CHECKED and prbs_lock, read without a clock edge."""
    values = []
    for address in (ERRORS, CHECKED, STATUS):
        dut.reg_addr.value = address
        await Timer(0.1, unit="ns")
        values.append(dut.reg_rdata.value.to_unsigned())
    dut.reg_addr.value = STATUS
    return {"errors": values[0], "checked": values[1], "lock": int(bool(values[2] & STATUS_LOCK))}


async def feed(dut, rows):
    """Drives the rows at every falling edge, over and over."""
    while True:
        for row in rows:
            await FallingEdge(dut.clk320)
            dut.data_in.value = row


async def wait_lock(dut, words):
    for _ in range(4 * words):
        await FallingEdge(dut.clk320)
        if int(dut.prbs_lock.value):
            return
    raise AssertionError(f"no lock within {words} words of clean PRBS7")


@cocotb.test()
async def prbs_word_boundaries(dut):
    # Word 0 seeds the generator; words 1 to 9 are compared in lock.
    await start(dut)
    runs = [("bit 31 of word 3", {12: MSB_OF_SLOT0}, 39, 1, 9),
            ("bit 0 of word 3", {15: LSB_OF_SLOT3}, 39, 1, 9),
            ("bit 0 of word 3, count ending with word 3", {15: LSB_OF_SLOT3}, 15, 1, 3),
            ("bit 0 of word 5 and bit 31 of word 6", {23: LSB_OF_SLOT3, 24: MSB_OF_SLOT0}, 39, 2, 9),
            ("both ends of words 3, 5 and 7", {12: MSB_OF_SLOT0, 15: LSB_OF_SLOT3, 20: MSB_OF_SLOT0,
                                               23: LSB_OF_SLOT3, 28: MSB_OF_SLOT0, 31: LSB_OF_SLOT3}, 39, 6, 9)]
    misses = []
    await write(dut, CTRL, CTRL_ROUTE)
    rows = clean_rows(48)
    rows[12] ^= MSB_OF_SLOT0
    compare_check("prbs_enable clear", await check_rows(dut, rows, 4, 39), 0, 0, 0, misses)
    await reset(dut)
    for name, errors, last, expected, words in runs:
        rows = clean_rows(48)
        for row, mask in errors.items():
            rows[row] ^= mask
        check = await check_rows(dut, rows, 4, last)
        dut._log.info(f"PRBS errors at {name}: {check['errors']} in {check['checked']} words, expected {expected} in {words}")
        compare_check(name, check, expected, words, 1, misses)
        await reset(dut)
    assert not misses, "; ".join(misses)


async def dead_words(dut, level, name):
    """100 words held at one bit value, then the same after a clean lock, where the first dead word is a burst."""
    await start(dut)
    misses = []
    check = await check_rows(dut, bit_rows(numpy.full(100 * WORD, level, dtype=int)), 4, 399)
    dut._log.info(f"{name}: {check['errors']} errors in {check['checked']} words, lock {check['lock']}")
    compare_check(name, check, 0, 0, 0, misses, [0] * 100)

    await reset(dut)
    bits = numpy.concatenate([prbs_bits(4 * WORD), numpy.full(8 * WORD, level, dtype=int)])
    ones = int(word_bits(prbs_bits(5 * WORD), 4).sum())
    expected = WORD - ones if level else ones
    check = await check_rows(dut, bit_rows(bits), 4, 47)
    compare_check(f"{name} after lock", check, expected, 4, 0, misses, [1, 1, 1, 1] + [0] * 8)
    assert not misses, "; ".join(misses)


@cocotb.test()
async def prbs_all_zero_words(dut):
    # A lane whose decisions never leave the lowest level
    await dead_words(dut, 0, "all-zero words")


@cocotb.test()
async def prbs_all_one_words(dut):
    await dead_words(dut, 1, "all-one words")


@cocotb.test()
async def prbs_stopped_words(dut):
    # The lock is held while no word arrives, so CHECKED is what shows a stopped lane.
    clock = await start(dut)
    misses = []
    feeder = cocotb.start_soon(feed(dut, clean_rows(PATTERN)))
    await wait_lock(dut, 3)

    # word_valid held low with clean decisions still arriving
    dut.u_gearbox.word_valid.value = Force(0)
    await write(dut, ERRORS, 0)
    await Timer(400 * PERIOD_NS, unit="ns")
    await FallingEdge(dut.clk320)
    compare_check("word_valid low for 100 words", await read_counts(dut), 0, 0, 1, misses)
    dut.u_gearbox.word_valid.value = Release()

    # clk320 stopped, once the checker has locked again on the stream that ran on meanwhile
    await Timer(40 * PERIOD_NS, unit="ns")
    await wait_lock(dut, 3)
    await write(dut, CHECKED, 0)
    clock.stop()
    feeder.cancel()
    await Timer(400 * PERIOD_NS, unit="ns")
    compare_check("clk320 stopped for 100 words", await read_counts(dut), 0, 0, 1, misses)
    assert not misses, "; ".join(misses)


@cocotb.test()
async def prbs_burst_and_relock(dut):
    await start(dut)
    misses = []

    # Seven wrong bits keep the lock and eight drop it; the next clean word seeds again.
    bits = prbs_bits(12 * WORD)
    bits = flipped(bits, [4 * WORD + 4 * position for position in range(BURST - 1)])
    bits = flipped(bits, [5 * WORD + 3 * position + 1 for position in range(BURST)])
    check = await check_rows(dut, bit_rows(bits), 4, 39)
    dut._log.info(f"burst: {check['errors']} errors in {check['checked']} words, lock after each word {check['locks']}")
    compare_check("seven and then eight wrong bits", check, 2 * BURST - 1, 8, 1, misses,
                  [1, 1, 1, 1, 1, 0, 1, 1, 1, 1])

    # A lane that slips by one symbol after word 3 errs against the free-running generator,
    # drops the lock, and locks again on the new phase one word later.
    await reset(dut)
    sent = prbs_bits(12 * WORD)
    bits = numpy.concatenate([sent[:4 * WORD], prbs_bits(8 * WORD, skip=4 * WORD + 2)])
    expected = int((word_bits(bits, 4) != word_bits(sent, 4)).sum())
    assert expected >= BURST, f"the slip gives only {expected} wrong bits in word 4"
    check = await check_rows(dut, bit_rows(bits), 4, 39)
    dut._log.info(f"slip: {check['errors']} errors in {check['checked']} words, lock after each word {check['locks']}")
    compare_check("slip of one symbol", check, expected, 8, 1, misses, [1, 1, 1, 1, 0, 1, 1, 1, 1, 1])
    assert not misses, "; ".join(misses)


@cocotb.test()
async def prbs_saturation(dut):
    # 9400 words with seven wrong bits each pass 65535 errors without dropping the lock.
    await start(dut)
    misses = []
    words = 9402
    bits = prbs_bits(words * WORD)
    for index in range(1, 9401):
        bits[index * WORD:index * WORD + 4 * (BURST - 1):4] ^= 1
    check = await check_rows(dut, bit_rows(bits), 4, 4 * words - 1)
    dut._log.info(f"ERRORS saturation: {check['errors']} errors in {check['checked']} words, lock {check['lock']}")
    compare_check("ERRORS past 65535", check, SATURATED, words - 1, 1, misses)

    # CHECKED is preloaded 6 words short of saturation, because counting up to it takes
    # 262144 cycles and about 20 CPU seconds in Icarus.
    await reset(dut)
    feeder = cocotb.start_soon(feed(dut, clean_rows(PATTERN)))
    await wait_lock(dut, 3)
    await FallingEdge(dut.clk320)
    dut.u_prbs.checked.value = SATURATED - 6
    for _ in range(4 * 20):
        await FallingEdge(dut.clk320)
    feeder.cancel()
    counts = await read_counts(dut)
    dut._log.info(f"CHECKED saturation: {counts['checked']} words after 20 more")
    compare_check("CHECKED past 65535", counts, 0, SATURATED, 1, misses)
    assert not misses, "; ".join(misses)


@cocotb.test()
async def prbs_lane_preamble(dut):
    # The lane's 96 symbols behind 0 to 15 idle symbols, framed as the lane's check frames
    # them: the checker locks on the word before the first compared one and compares the rest.
    await start(dut)
    _, sent = lane.sent_stream()
    misses = []
    for lag in range(16):
        stream = numpy.concatenate([numpy.full(lag, 1), sent, numpy.full(32, 1)])
        first, last = lane.compared_rows(2 * lag)
        pad = -first % 4
        rows = [0] * pad + level_rows(stream)
        first, last = first + pad, last + pad
        words = last // 4 - first // 4 + 1
        check = await check_rows(dut, rows, first, last)
        locks = [0] * (first // 4 - 1) + [1] * (words + 1)
        compare_check(f"{lag} idle symbols", check, 0, words, 1, misses, locks)
        await reset(dut)
    assert not misses, "; ".join(misses)


# ----------------------------------------------------------------------------
# Resets
# ----------------------------------------------------------------------------
@cocotb.test()
async def reset_during_search(dut):
    link = typical("long")
    await start(dut)
    await set_phase(dut, SET_CODE)
    loop = Loop(dut, link).start()
    while dut.u_seq.state.value.to_unsigned() != 3:
        await Timer(256 * PERIOD_NS, unit="ns")
    await Timer(20000 * PERIOD_NS, unit="ns")
    await Timer(1.0, unit="ns")
    dut.rst_n.value = 0
    await Timer(0.5, unit="ns")
    held = {"en": dut.en.value, "short": dut.short.value, "ready": dut.ready.value, "codes": dut.codes.value,
            "phase": dut.phase.value}
    for _ in range(3):
        await FallingEdge(dut.clk320)
    await release(dut)
    assert all(str(value).strip("0") == "" for value in held.values()), f"outputs held in reset: {held}"
    await set_phase(dut, SET_CODE)
    restarted = loop.cycles
    await wait_done(dut, loop)
    result = await outcome(dut, loop)
    loop.stop()
    centres = eye_centres(link, result["boost"])[0]
    report(dut, "after a reset during the search", result, centres)
    assert result["cycles"] - restarted > 40000, "the sequence did not run again from the loop wait"
    assert_trained(result, centres)


@cocotb.test()
async def reset_outputs(dut):
    dut.rst_n.value = 0
    idle_inputs(dut)
    Clock(dut.clk320, PERIOD_NS, unit="ns").start()
    for _ in range(2):
        await FallingEdge(dut.clk320)

    unknown, wrong = 0, []
    for name in OUTPUTS:
        unknown += sum(1 for bit in str(getattr(dut, name).value) if bit not in "01")
    for address, expected in RESET_RESULTS.items():
        dut.reg_addr.value = address
        await Timer(0.1, unit="ns")
        value = str(dut.reg_rdata.value)
        unknown += sum(1 for bit in value if bit not in "01")
        if "x" not in value.lower() and "z" not in value.lower() and int(value, 2) != expected:
            wrong.append(f"register {address:#x} reads {int(value, 2):#x} in reset")
    dut.reg_addr.value = STATUS

    await FallingEdge(dut.clk320)
    dut.rst_n.value = 1
    for _ in range(8):
        await FallingEdge(dut.clk320)
    for name in OUTPUTS:
        unknown += sum(1 for bit in str(getattr(dut, name).value) if bit not in "01")
    record(unknown_outputs=unknown)
    assert unknown == 0, f"{unknown} output bits are unknown or floating after reset"
    assert not wrong, "; ".join(wrong)
    assert int(dut.en.value) == 1, "en did not rise after the reset"
