# ----------------------------------------------------------------------------
# driver.py : cocotb driver closing both loops around the link model
# ----------------------------------------------------------------------------
import json
import os
from pathlib import Path

import numpy

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, Timer

from indar.training import CODES, PATTERN, PERIOD_NS, SLICERS

# ----------------------------------------------------------------------------
# Register map
# ----------------------------------------------------------------------------
CTRL, BOOST, STATUS, CODE0, TOL, ERRORS, CHECKED, PHASE = 0x0, 0x1, 0x2, 0x3, 0x9, 0xA, 0xB, 0xC
CTRL_START, CTRL_ROUTE, CTRL_PRBS, CTRL_MANUAL = 1, 2, 4, 8
STATUS_LOCK, STATUS_PHASE_FAIL = 4, 8

SEQUENCE_LIMIT = 120000     # cycles allowed for one bring-up; the steps' time-outs add up to 114,176
POLL = 64                   # cycles between status reads
NOISE_BLOCK = 4096          # cycles of noise drawn at a time
BATCH = 128                 # cycles of decisions worked out at a time
SYNCHRONISER = 2            # cycles from rst_n rising to the logic leaving reset
COUNT, EVAL = 2, 3           # rx_cal window states
SEQUENCE_PHASE = 2          # rx_seq state of the phase step
PHASE_DECIDE = 4            # rx_phase state that takes a measured eye height
QUIET = 96                  # cycles from a phase step to the next counting window, at least

OUTPUTS = ["reg_rdata", "en", "short", "boost", "codes", "phase", "word", "word_valid", "word_clk", "ready",
           "prbs_lock"]


def signed(code):
    return code - 256 if code >= 128 else code


def unpack_codes(raw):
    return [signed((raw >> (8 * slicer)) & 0xFF) for slicer in range(SLICERS)]


def gray_code(code):
    return code ^ (code >> 1)


def binary_code(gray):
    code = 0
    while gray:
        code ^= gray
        gray >>= 1
    return code


def case_data():
    return json.loads(Path(os.environ["INDAR_CASE"]).read_text())


def write_result(data):
    Path(os.environ["INDAR_RESULT"]).write_text(json.dumps(data))


# ----------------------------------------------------------------------------
# Clock, reset and register access
# ----------------------------------------------------------------------------
def idle_inputs(dut):
    dut.data_in.value = 0
    dut.reg_addr.value = STATUS
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0


async def release(dut):
    """Reset released at a falling edge; returns once the synchroniser has let it through."""
    dut.rst_n.value = 1
    for _ in range(SYNCHRONISER):
        await FallingEdge(dut.clk320)


async def start(dut, cycles=4):
    """Clock started with reset asserted for the given cycles, then released; returns the clock."""
    dut.rst_n.value = 0
    idle_inputs(dut)
    clock = Clock(dut.clk320, PERIOD_NS, unit="ns")
    clock.start()
    for _ in range(cycles):
        await FallingEdge(dut.clk320)
    await release(dut)
    return clock


async def write(dut, address, value):
    await FallingEdge(dut.clk320)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_we.value = 1
    await FallingEdge(dut.clk320)
    dut.reg_we.value = 0
    dut.reg_addr.value = STATUS


async def read(dut, address):
    await FallingEdge(dut.clk320)
    dut.reg_addr.value = address
    await Timer(PERIOD_NS / 4, unit="ns")
    value = dut.reg_rdata.value.to_unsigned()
    dut.reg_addr.value = STATUS
    return value


def status_fields(status):
    return {"busy": bool(status & 1), "ready": bool(status & 2), "prbs_lock": bool(status & STATUS_LOCK),
            "phase_fail": bool(status & STATUS_PHASE_FAIL),
            "timeout": [bool((status >> (4 + slicer)) & 1) for slicer in range(SLICERS)],
            "search_fail": [bool((status >> (10 + slicer)) & 1) for slicer in range(SLICERS)]}


# ----------------------------------------------------------------------------
# Link loop
# ----------------------------------------------------------------------------
class Loop:
    """Drives data_in each cycle from the link's decisions on the codes, boost, short and phase read back.

    upset maps a DAC code to a shift (V) of a slicer's input while that slicer sits at the code
    and its input is not shorted. The loop also keeps every phase step and counting window, and
    stop() fails if a step moved the code by more than one or a window began within QUIET cycles
    of a step.
    """

    def __init__(self, dut, link, position=None, trace=False, upset=None):
        self.dut = dut
        self.trace = [] if trace else None
        self.link = link
        self.upset = dict(upset or {})
        self.random = numpy.random.default_rng(link.seed)
        first = int(self.random.integers(PATTERN))
        self.position = first if position is None else int(position) % PATTERN
        self.boosts = set(link.waveform if link.phased else link.levels)
        self.limits = {}
        self.noise = numpy.zeros(0)
        self.noise_index = 0
        self.cycles = 0
        self.unmodelled = 0
        self.outputs = [0, 0, 0, 0]
        self.tasks = []
        self.sampled = {}
        self.steps = []             # [cycle, code before, code after, pins changed]
        self.windows = []           # cycle at which each counting window began
        self.phase_trace = []       # [code, eye height] at each code that phase training measured
        self.phase_steps = []       # first and last cycle of each phase step, and its first trace row

    def limits_of(self, raw, shorted):
        """Each slot's three thresholds (4 x 3) less any upset of the slicers' inputs."""
        key = (raw, shorted)
        limits = self.limits.get(key)
        if limits is None:
            codes = unpack_codes(raw)
            thresholds = self.link.thresholds(codes)
            if not shorted:
                thresholds = thresholds - numpy.array([self.upset.get(code, 0.0) for code in codes])
            limits = thresholds.reshape(2, 3)[[0, 1, 0, 1]]
            self.limits[key] = limits
        return limits

    def values(self, setting, code):
        key = (setting, code)
        values = self.sampled.get(key)
        if values is None:
            values = self.link.sampled(setting, code)
            self.sampled[key] = values
        return values

    def draw_noise(self):
        if self.link.noise > 0:
            self.noise = self.random.standard_normal(12 * NOISE_BLOCK) * self.link.noise
        else:
            self.noise = numpy.zeros(12 * NOISE_BLOCK)
        self.noise_index = 0

    def words(self, state):
        """Rows of decisions for the cycles ahead on one state, up to the end of the noise block."""
        raw, shorted, setting, gray = state
        if self.noise_index >= len(self.noise):
            self.draw_noise()
        cycles = min(BATCH, (len(self.noise) - self.noise_index) // 12)
        noise = self.noise[self.noise_index:self.noise_index + 12 * cycles].reshape(cycles, 4, 3)
        if shorted or setting not in self.boosts:
            values = numpy.zeros((cycles, 4))
        else:
            slots = self.position + 4 * numpy.arange(cycles)[:, None] + numpy.arange(4)
            values = self.values(setting, binary_code(gray))[slots % PATTERN]
        decisions = values[:, :, None] + noise > self.limits_of(raw, shorted)
        return (decisions.reshape(cycles, 12) << numpy.arange(12)).sum(axis=1).tolist()

    def start(self):
        self.tasks = [cocotb.start_soon(self.run())]
        return self

    def stop(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []
        misses = self.phase_misses()
        assert not misses, "; ".join(misses[:4]) + (f" and {len(misses) - 4} more" if len(misses) > 4 else "")

    def phase_misses(self):
        misses = [f"the phase code stepped from {before} to {after} at cycle {cycle}"
                  for cycle, before, after, pins in self.steps
                  if pins != 1 or (after - before) % CODES not in (1, CODES - 1)]
        changes = [row[0] for row in self.steps]
        for cycle in self.windows:
            earlier = [change for change in changes if change <= cycle]
            if earlier and cycle - earlier[-1] < QUIET:
                misses.append(f"a counting window began at cycle {cycle}, {cycle - earlier[-1]} cycles after a phase step")
        return misses

    @property
    def phase_cycles(self):
        """Cycles of the last phase step."""
        return self.phase_steps[-1][1] - self.phase_steps[-1][0] if self.phase_steps else 0

    @property
    def last_phase_trace(self):
        return self.phase_trace[self.phase_steps[-1][2]:] if self.phase_steps else []

    async def follow(self, slot, signal, read):
        """Keeps the last settled value of one output, which changes only after a rising edge."""
        while True:
            await signal.value_change
            await ReadOnly()
            self.outputs[slot] = read(signal)

    async def follow_pins(self):
        """Every step of the phase pins."""
        signal = self.dut.phase
        pins = signal.value.to_unsigned()
        while True:
            await signal.value_change
            await ReadOnly()
            now = signal.value.to_unsigned()
            if now != pins:
                self.steps.append([self.cycles, binary_code(pins), binary_code(now), bin(now ^ pins).count("1")])
                pins = now

    async def follow_state(self, signal, value, entered, left=None):
        """Calls entered, and left, with the cycle at which a state machine enters, or leaves, one state."""
        inside = False
        while True:
            await signal.value_change
            await ReadOnly()
            now = signal.value.to_unsigned() == value
            if now and not inside:
                entered(self.cycles)
            elif inside and not now and left is not None:
                left(self.cycles)
            inside = now

    def measured(self, cycle):
        phase = self.dut.u_phase
        self.phase_trace.append([phase.code.value.to_unsigned(), phase.height.value.to_unsigned()])

    def phase_step_began(self, cycle):
        self.phase_steps.append([cycle, cycle, len(self.phase_trace)])

    def phase_step_ended(self, cycle):
        self.phase_steps[-1][1] = cycle

    async def follow_search(self):
        """The search's own ones-counters at each code it evaluates."""
        cal = self.dut.u_cal
        while True:
            await cal.state.value_change
            await ReadOnly()
            if int(cal.searching.value) and cal.state.value.to_unsigned() == EVAL:
                ones = [cal.slicer[slicer].ones.value.to_unsigned() for slicer in range(SLICERS)]
                self.trace.append([cal.sweep.value.to_unsigned() - 128, ones])

    async def run(self):
        dut = self.dut
        falling = FallingEdge(dut.clk320)
        data = dut.data_in
        readers = ((dut.codes, lambda signal: signal.value.to_unsigned()), (dut.short, lambda signal: int(signal.value)),
                   (dut.boost, lambda signal: signal.value.to_unsigned()), (dut.phase, lambda signal: signal.value.to_unsigned()))

        # Decisions driven at a falling edge use what was read two falling edges earlier
        await falling
        for slot, (signal, read) in enumerate(readers):
            self.outputs[slot] = read(signal)
            self.tasks.append(cocotb.start_soon(self.follow(slot, signal, read)))
        self.tasks += [cocotb.start_soon(self.follow_pins()),
                       cocotb.start_soon(self.follow_state(dut.u_cal.state, COUNT, self.windows.append)),
                       cocotb.start_soon(self.follow_state(dut.u_phase.state, PHASE_DECIDE, self.measured)),
                       cocotb.start_soon(self.follow_state(dut.u_seq.state, SEQUENCE_PHASE, self.phase_step_began,
                                                           self.phase_step_ended))]
        if self.trace is not None:
            self.tasks.append(cocotb.start_soon(self.follow_search()))
        state = tuple(self.outputs)
        history = [state, state, state]
        rows, used, batch_state = [], 0, None
        while True:
            state = history[0]
            if state != batch_state or used == len(rows):
                rows, used, batch_state = self.words(state), 0, state
            data.value = rows[used]
            used += 1
            if not state[1] and state[2] not in self.boosts:
                # A boost the model was not run at, as before the route write lands
                self.unmodelled += 1
            self.noise_index += 12
            self.position = (self.position + 4) % PATTERN
            self.cycles += 1

            await falling
            history = [history[1], history[2], tuple(self.outputs)]


async def wait_done(dut, loop, limit=SEQUENCE_LIMIT):
    """Status once the sequence is no longer busy; fails past the cycle limit."""
    end = loop.cycles + limit
    while loop.cycles < end:
        await Timer(POLL * PERIOD_NS, unit="ns")
        status = await read(dut, STATUS)
        if not status & 1:
            return status
    raise AssertionError(f"the sequence was still busy after {limit} cycles")


async def wait_phase(dut, loop, limit=SEQUENCE_LIMIT):
    """Returns once the sequence has left its latest phase step; fails past the cycle limit."""
    end = loop.cycles + limit
    while loop.cycles < end:
        await Timer(POLL * PERIOD_NS, unit="ns")
        if loop.phase_steps and loop.phase_steps[-1][1] > loop.phase_steps[-1][0]:
            return
    raise AssertionError(f"no phase step ended within {limit} cycles")


async def outcome(dut, loop):
    fields = status_fields(await read(dut, STATUS))
    phase = await read(dut, PHASE)
    fields.update(codes=unpack_codes(dut.codes.value.to_unsigned()), boost=dut.boost.value.to_unsigned(),
                  cycles=loop.cycles, phase=phase & 0x3F, phase_width=(phase >> 8) & 0x3F,
                  phase_cycles=loop.phase_cycles, phase_trace=[list(row) for row in loop.last_phase_trace])
    assert binary_code(dut.phase.value.to_unsigned()) == fields["phase"], "the phase pins differ from PHASE"
    return fields


async def set_phase(dut, code, route=1):
    """Manual mode at a written phase code; the thresholds still train."""
    await write(dut, CTRL, CTRL_PRBS | CTRL_MANUAL | (CTRL_ROUTE if route else 0))
    await write(dut, PHASE, code)


async def rewrite_boost(dut, loop, value, limit=SEQUENCE_LIMIT):
    """A BOOST write of value once the sequence is no longer busy, which trains the phase again from
    the code it holds and searches again; returns the status a few cycles after the write and the
    outcome once the sequence is no longer busy."""
    await write(dut, BOOST, value)
    await Timer(4 * PERIOD_NS, unit="ns")
    status = status_fields(await read(dut, STATUS))
    await wait_done(dut, loop, limit)
    return status, await outcome(dut, loop)


async def bring_up(dut, link, route=1, boost=None, tol=None, fraction=None, phase=None, position=None,
                   limit=SEQUENCE_LIMIT, trace=False, upset=None, phase_only=False, rewrite=None):
    """Reset, the link loop and any register writes ahead of the search; returns the outcome.

    phase sets the code in manual mode, so the bring-up spends no cycles in phase training.
    phase_only returns as the search starts, for cases that test only the phase step.
    rewrite writes BOOST with that value once the bring-up has ended, which trains the phase again
    from the trained code and searches again; the outcome is then that of the second training,
    with the first one's under "first" and the status just after the write under "rewritten".
    """
    if phase_only and rewrite is not None:
        raise ValueError("a rewrite needs the whole bring-up")
    await start(dut)
    loop = Loop(dut, link, position, trace, upset).start()
    if phase is not None:
        await set_phase(dut, phase, route)
    elif route != 1:
        await write(dut, CTRL, CTRL_PRBS | (CTRL_ROUTE if route else 0))
    if boost is not None:
        await write(dut, BOOST, boost)
    if tol is not None or fraction is not None:
        setting = await read(dut, TOL)
        tol = setting & 0x1F if tol is None else tol
        fraction = (setting >> 8) & 3 if fraction is None else fraction
        await write(dut, TOL, (fraction << 8) | tol)
    control, setting = await read(dut, CTRL), await read(dut, BOOST)
    assert bool(control & CTRL_ROUTE) == bool(route), "the route write did not land"
    assert dut.boost.value.to_unsigned() == (setting >> 3 if route else setting) & 7, "boost is not the route's setting"
    loop.unmodelled = 0
    if phase_only:
        await wait_phase(dut, loop, limit)
    else:
        await wait_done(dut, loop, limit)
    assert loop.unmodelled == 0, f"the logic drove a boost the link does not hold for {loop.unmodelled} cycles"
    result = await outcome(dut, loop)
    if rewrite is not None:
        first = result
        status, result = await rewrite_boost(dut, loop, rewrite, limit)
        assert loop.unmodelled == 0, f"the logic drove a boost the link does not hold for {loop.unmodelled} cycles"
        result["first"] = first
        result["rewritten"] = status
    return loop, result


# ----------------------------------------------------------------------------
# Rows of decisions
# ----------------------------------------------------------------------------
def row_bits(row):
    """Eight decoded bits of one row, oldest symbol first and MSB first."""
    bits = 0
    for slot in range(4):
        low, middle, high = ((row >> (3 * slot + slicer)) & 1 for slicer in range(3))
        bits = (bits << 2) | (middle << 1) | (low ^ high)
    return bits


def level_rows(levels):
    """Rows of twelve decisions for a stream of levels 0..3, four symbols a row."""
    rows = []
    for start_index in range(0, len(levels) - 3, 4):
        row = 0
        for slot in range(4):
            level = int(levels[start_index + slot])
            row |= ((level >= 1) | ((level >= 2) << 1) | ((level >= 3) << 2)) << (3 * slot)
        rows.append(row)
    return rows


async def check_rows(dut, rows, first, last):
    """The checker's counts over the words holding rows first to last, and its lock after them.

    Row 0 is launched so that it starts a word. Row r is captured at rising edge E0 + r; a word
    marked valid after edge k holds the rows captured at edges k - 4 to k - 1. It may drop the
    lock at edge k + 2 and enters the counts at edge k + 3. The counts are cleared at the edge
    that marks the first counted word valid. locks holds prbs_lock after each word of the rows.
    """
    falling = FallingEdge(dut.clk320)
    dut.reg_addr.value = ERRORS
    edge, phase = 0, None
    for _ in range(8):
        await falling
        edge += 1
        if int(dut.word_valid.value):
            phase = edge % 4
    assert phase is not None, "word_valid never rose"

    launch = edge + 1 + (phase - edge - 2) % 4
    captured = launch + 1
    clear_edge = captured + 4 * (first // 4) + 4
    read_edge = captured + 4 * (last // 4) + 8
    assert 4 * (last // 4) + 3 < len(rows), "the word holding the last row runs past the rows"

    decoded = {}
    for row in set(rows):
        decoded[row] = row_bits(row)
    mismatched, locks = 0, []
    data, word_valid, word, prbs_lock = dut.data_in, dut.word_valid, dut.word, dut.prbs_lock
    while True:
        await falling
        edge += 1
        row = edge - launch
        data.value = rows[row] if 0 <= row < len(rows) else 0
        if edge in (clear_edge - 1, clear_edge):
            dut.reg_we.value = int(edge == clear_edge - 1)
        if (edge - captured) % 4 == 0 and edge - 4 >= captured and edge - 1 - captured < len(rows):
            if not int(word_valid.value):
                mismatched += 1
            else:
                index = edge - 4 - captured
                expected = (decoded[rows[index]] << 24 | decoded[rows[index + 1]] << 16
                            | decoded[rows[index + 2]] << 8 | decoded[rows[index + 3]])
                mismatched += int(word.value.to_unsigned() != expected)
        if (edge - captured - 7) % 4 == 0 and 0 <= (edge - captured - 7) // 4 < len(rows) // 4:
            locks.append(int(prbs_lock.value))
        if edge == read_edge:
            counts = {}
            for name, address in (("errors", ERRORS), ("checked", CHECKED), ("status", STATUS)):
                dut.reg_addr.value = address
                await Timer(0.1, unit="ns")
                counts[name] = dut.reg_rdata.value.to_unsigned()
            break
    dut.reg_addr.value = STATUS
    assert mismatched == 0, f"{mismatched} words differ from the rows decoded in Python"
    return {"errors": counts["errors"], "checked": counts["checked"],
            "lock": int(bool(counts["status"] & STATUS_LOCK)), "locks": locks}
