# ----------------------------------------------------------------------------
# training.py : RTL training and word check around the link model
# ----------------------------------------------------------------------------
import dataclasses
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import symbols

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "logic" / "rtl"
TESTBENCH = ROOT / "logic" / "tb"
MODULES = ["rx_decode", "rx_gearbox", "rx_prbs", "rx_cal", "rx_phase", "rx_seq", "rx_regs", "rx_logic"]
TOP = "rx_logic"
CASES = "training_tests"
TIMESCALE = ("1ns", "1fs")
PERIOD_NS = 3.125

SLICERS = 6
PATTERN = 127               # PRBS7 symbols in one period of the stream
ROUTES = {"short": 0, "long": 1}
TARGETS = (192, 128, 64)    # ones in 254 decisions inside each eye

UI = PERIOD_NS * 1e-9 / 4   # s, four symbols a clk320 cycle
GRID = 64                   # waveform samples a UI
CODES = 64                  # interpolator codes over one clock period
SWEEP = 32                  # codes over one UI, the span that phase training sweeps
COARSE = 16                 # coarse codes of the sweep
COARSE_STEP = SWEEP // COARSE
FRACTIONS = (2, 4, 6, 7)    # eighths of the largest eye height, TOL[9:8] = 0 to 3
HEIGHT_MIN = 4              # DAC codes of eye height below which phase training fails
HEIGHT_MAX = 63             # eye height at which the logic's measure saturates


# ----------------------------------------------------------------------------
# Link seen by the slicers
# ----------------------------------------------------------------------------
@dataclass
class Link:
    levels: dict            # boost -> 127 slicer-input voltages (V) on the PRBS7 stream
    lsb: numpy.ndarray      # V per code of each slicer's threshold
    dac_offset: numpy.ndarray
    slicer_offset: numpy.ndarray
    noise: float            # V rms
    seed: int
    waveform: dict = None   # boost -> 127 * 64 slicer-input voltages a UI/64 apart from symbol 0's start
    instants: numpy.ndarray = None  # s, even slicers' sampling instant at each of the 64 codes
    pad: float = 0.0        # s added to every instant, for another pad phase

    def __post_init__(self):
        self.levels = {int(boost): numpy.asarray(values, dtype=float) for boost, values in self.levels.items()}
        if (self.waveform is None) != (self.instants is None):
            raise ValueError("a phased link needs both waveform and instants")
        if self.waveform is not None:
            self.waveform = {int(boost): numpy.asarray(values, dtype=float) for boost, values in self.waveform.items()}
            self.instants = numpy.asarray(self.instants, dtype=float)
            for boost, values in self.waveform.items():
                if values.shape != (PATTERN * GRID,):
                    raise ValueError(f"boost {boost} needs {PATTERN * GRID} waveform samples, not {values.shape}")
            if self.instants.shape != (CODES,):
                raise ValueError(f"instants needs one value for each of the {CODES} codes")
        self.pad = float(self.pad)
        self.lsb = numpy.asarray(self.lsb, dtype=float)
        self.dac_offset = numpy.asarray(self.dac_offset, dtype=float)
        self.slicer_offset = numpy.asarray(self.slicer_offset, dtype=float)
        for boost, values in self.levels.items():
            if values.shape != (PATTERN,):
                raise ValueError(f"boost {boost} needs {PATTERN} levels, not {values.shape}")
        for name in ("lsb", "dac_offset", "slicer_offset"):
            if getattr(self, name).shape != (SLICERS,):
                raise ValueError(f"{name} needs one value for each of the {SLICERS} slicers")
        if not numpy.all(self.lsb > 0):
            raise ValueError("every DAC step must be positive")

    def to_dict(self):
        data = {"levels": {str(boost): values.tolist() for boost, values in sorted(self.levels.items())},
                "lsb": self.lsb.tolist(), "dac_offset": self.dac_offset.tolist(),
                "slicer_offset": self.slicer_offset.tolist(), "noise": float(self.noise), "seed": int(self.seed)}
        if self.phased:
            data.update(waveform={str(boost): values.tolist() for boost, values in sorted(self.waveform.items())},
                        instants=self.instants.tolist(), pad=self.pad)
        return data

    @classmethod
    def from_dict(cls, data, **changes):
        """A link from its dictionary; slicer_offset, noise, seed and pad default to 0, 0, 1 and 0."""
        fields = {"slicer_offset": numpy.zeros(SLICERS), "noise": 0.0, "seed": 1}
        fields.update({key: data[key] for key in FIELDS if key in data})
        fields.update(changes)
        return cls(**fields)

    @property
    def phased(self):
        return self.waveform is not None

    def sampled(self, boost, code):
        """Slicer inputs of the 127 stream positions at a phase code, from the waveform."""
        if not self.phased:
            return self.levels[boost]
        times = self.instants[code % CODES] + self.pad + numpy.arange(PATTERN) * UI
        grid = numpy.mod(times / UI * GRID, PATTERN * GRID)
        below = numpy.floor(grid).astype(int)
        weight = grid - below
        values = self.waveform[boost]
        return values[below] * (1 - weight) + values[(below + 1) % (PATTERN * GRID)] * weight

    def at_phase(self, code):
        """The phase-independent link that the slicers see at one code.

        The instant can lie whole UIs away from the stream's own positions, so the levels are
        turned to the position that matches the stream best, as the search counts need no order.
        """
        if not self.phased:
            return self
        pattern = stream_levels() - 1.5
        levels = {}
        for boost in self.waveform:
            values = self.sampled(boost, code)
            match = [numpy.dot(numpy.roll(values, -shift), pattern) for shift in range(PATTERN)]
            levels[boost] = numpy.roll(values, -int(numpy.argmax(match)))
        return Link(levels, self.lsb, self.dac_offset, self.slicer_offset, self.noise, self.seed)

    def thresholds(self, codes):
        """Input-referred threshold of each slicer at the given codes."""
        return self.dac_offset + numpy.asarray(codes, dtype=float) * self.lsb - self.slicer_offset


FIELDS = ("levels", "lsb", "dac_offset", "slicer_offset", "noise", "seed", "waveform", "instants", "pad")


def read_links(path, **changes):
    """Links of both routes from a JSON file of the model: {"routes": {"short": {...}, "long": {...}}}."""
    data = json.loads(Path(path).read_text())
    return {route: Link.from_dict(data["routes"][route], **changes) for route in ROUTES}


def stream_levels():
    """PAM4 level 0..3 of each of the 127 symbols of the periodic stream."""
    return symbols.bits_to_levels(symbols.prbs7(2 * PATTERN))


def decide(value, slicer_offset, noise, dac_offset, code, lsb):
    """A slicer's decision: 1 when its input plus offset and noise lies above its DAC threshold."""
    return int(value + slicer_offset + noise > dac_offset + code * lsb)


# ----------------------------------------------------------------------------
# Noise-free references
# ----------------------------------------------------------------------------
def eye_centres(link, boost):
    """Code at the centre of each slicer's eye, and each eye's height in volts."""
    values, levels = link.levels[boost], stream_levels()
    centres, heights = numpy.empty(SLICERS), numpy.empty(SLICERS)
    for slicer in range(SLICERS):
        index = slicer % 3
        below, above = values[levels == index].max(), values[levels == index + 1].min()
        centre = 0.5 * (below + above) + link.slicer_offset[slicer]
        centres[slicer] = (centre - link.dac_offset[slicer]) / link.lsb[slicer]
        heights[slicer] = above - below
    return centres, heights


def search_counts(link, boost, slicer):
    """Ones in 254 noise-free decisions at every code from -128 to +127."""
    codes = numpy.arange(-128, 128)
    threshold = link.dac_offset[slicer] + codes * link.lsb[slicer] - link.slicer_offset[slicer]
    return 2 * (link.levels[boost][None, :] > threshold[:, None]).sum(axis=1)


def longest_run(hits):
    """First and last index of the longest run of True in hits, the lowest on a tie; None without one."""
    edges = numpy.diff(numpy.concatenate([[0], numpy.asarray(hits, dtype=int), [0]]))
    starts, ends = numpy.flatnonzero(edges == 1), numpy.flatnonzero(edges == -1) - 1
    if starts.size == 0:
        return None
    best = int(numpy.argmax(ends - starts))
    return int(starts[best]), int(ends[best])


def sweep_counts(counts):
    counts = numpy.asarray(counts)
    if counts.shape != (256,):
        raise ValueError(f"the search needs one count for each of the 256 codes, not {counts.shape}")
    return counts


def search_result(counts, target, tol):
    """Code index (0 for -128) that the search sets from its 256 counts, or None where it fails.

    The longest run of codes within tolerance is kept. It must span at least 4 codes and touch
    neither end of the DAC.
    """
    run = longest_run(numpy.abs(sweep_counts(counts) - target) <= tol)
    if run is None or run[1] - run[0] < 3 or run[0] == 0 or run[1] == 255:
        return None
    return (run[0] + run[1]) // 2


def spanning_result(counts, target, tol):
    """The rule before the longest run: every code within tolerance must lie in one run."""
    hits = numpy.flatnonzero(numpy.abs(sweep_counts(counts) - target) <= tol)
    if (hits.size < 4 or hits[-1] - hits[0] != hits.size - 1 or hits[0] == 0 or hits[-1] == 255):
        return None
    return int(hits[0] + hits[-1]) // 2


RULES = {"longest run": search_result, "whole span": spanning_result}


def expected_search(link, boost, tol, calibration=None):
    """Codes and search_fail flags that the search must give on a noise-free link."""
    calibration = numpy.zeros(SLICERS, dtype=int) if calibration is None else calibration
    codes, failed = [], []
    for slicer in range(SLICERS):
        index = search_result(search_counts(link, boost, slicer), TARGETS[slicer % 3], tol)
        codes.append(int(calibration[slicer]) if index is None else index - 128)
        failed.append(index is None)
    return codes, failed


# ----------------------------------------------------------------------------
# Search under slicer noise
# ----------------------------------------------------------------------------
def noisy_counts(link, boost, slicer, searches, random):
    """Ones in 254 decisions at every code for each search, each decision with its own noise draw."""
    codes = numpy.arange(-128, 128)
    threshold = link.dac_offset[slicer] + codes * link.lsb[slicer] - link.slicer_offset[slicer]
    values = link.levels[boost]
    counts = numpy.empty((searches, codes.size), dtype=int)
    for search in range(searches):
        noise = random.standard_normal((codes.size, 2, PATTERN)) * link.noise
        counts[search] = (values + noise > threshold[:, None, None]).sum(axis=(1, 2))
    return counts


def search_estimate(link, boost, searches, seed, tol=1, distance=2):
    """Outcome of noisy searches of each slicer under the link's noise, for each rule.

    Returns {rule: {"failed", "off_centre", "worst"}}, each an array over the six slicers: the
    searches that set search_fail, those that passed more than distance codes from the eye
    centre, and the largest distance of a passed search from the centre, in codes.
    """
    if searches < 1:
        raise ValueError("the estimate needs at least one search")
    if not link.noise > 0:
        raise ValueError("the estimate needs a positive noise")
    random = numpy.random.default_rng(seed)
    centres = eye_centres(link, boost)[0]
    tally = {rule: {"failed": numpy.zeros(SLICERS, dtype=int), "off_centre": numpy.zeros(SLICERS, dtype=int),
                    "worst": numpy.zeros(SLICERS)} for rule in RULES}
    for slicer in range(SLICERS):
        for counts in noisy_counts(link, boost, slicer, searches, random):
            for rule, result in RULES.items():
                index, outcome = result(counts, TARGETS[slicer % 3], tol), tally[rule]
                if index is None:
                    outcome["failed"][slicer] += 1
                    continue
                error = abs(index - 128 - centres[slicer])
                outcome["off_centre"][slicer] += int(error > distance)
                outcome["worst"][slicer] = max(outcome["worst"][slicer], error)
    return tally


# ----------------------------------------------------------------------------
# Phase training
# ----------------------------------------------------------------------------
def rtl_setting(module, name):
    """A localparam of the RTL, as an integer: the phase rule's settings live there alone."""
    text = (RTL / f"{module}.sv").read_text()
    match = re.search(rf"localparam\s+logic\s+(signed\s+)?\[\d+:0\]\s+{name}\s*=\s*(-?)\s*\d+'s?d(\d+)", text)
    if match is None:
        raise RuntimeError(f"{module}.sv sets no {name}")
    return -int(match.group(3)) if match.group(2) else int(match.group(3))


def eye_heights(link, boost, tol=1, active=None):
    """Noise-free eye height in DAC codes at each of the 64 phase codes, as phase training measures it.

    The height is the narrowest plateau, in codes whose count lies within tol of the target, among
    the active slicers. The counts do not depend on the order of the stream's positions, so the
    sampled levels serve as they are.
    """
    active = range(SLICERS) if active is None else active
    values = numpy.sort(numpy.stack([link.sampled(boost, code) for code in range(CODES)]), axis=1)
    codes = numpy.arange(-128, 128)
    heights = numpy.full(CODES, HEIGHT_MAX + 1)
    for slicer in active:
        threshold = link.dac_offset[slicer] + codes * link.lsb[slicer] - link.slicer_offset[slicer]
        # ones above each threshold, as search_counts gives them, from each code's sorted inputs
        counts = 2 * (PATTERN - numpy.stack([numpy.searchsorted(row, threshold, side="right") for row in values]))
        plateau = numpy.count_nonzero(numpy.abs(counts - TARGETS[slicer % 3]) <= tol, axis=1)
        heights = numpy.minimum(heights, plateau)
    return numpy.minimum(heights, HEIGHT_MAX)


def passing(height, largest, fraction):
    return 8 * height >= FRACTIONS[fraction] * largest


def cyclic_runs(passes):
    """(start, length) of each run of passing entries, taken cyclically, from the first failing entry on."""
    count = len(passes)
    first = next(index for index in range(count) if not passes[index])
    runs, start, length = [], 0, 0
    for step in range(1, count + 1):
        index = (first + step) % count
        if passes[index]:
            start, length = (index, 1) if length == 0 else (start, length + 1)
        elif length:
            runs.append((start, length))
            length = 0
    return runs


def run_tops(coarse, fraction):
    """Coarse indices of the tops of the two runs with the largest tops, the larger first.

    The runs are those of coarse heights that pass against the largest coarse height, taken
    cyclically from the one after the lowest failing index; a run's top is its first largest
    height in that order, and on a tie between runs the earlier run comes first. With every index
    passing, the one run's top is the first largest height.
    """
    largest = max(coarse)
    passes = [passing(height, largest, fraction) for height in coarse]
    if all(passes):
        return [coarse.index(largest)]
    first, second = None, None
    for start, length in cyclic_runs(passes):
        top = start
        for step in range(1, length):
            index = (start + step) % len(coarse)
            if coarse[index] > coarse[top]:
                top = index
        if first is None:
            first = top
        elif coarse[top] > coarse[first]:
            first, second = top, first
        elif second is None or coarse[top] > coarse[second]:
            second = top
    return [first] + ([] if second is None else [second])


def _phase_steps(measure, fraction, round_up=False):
    """The phase rule, with measure(position) giving the eye height at a position of the sweep.

    Positions count codes from the sweep's first code, modulo the 32 codes of one UI, and measure
    is called in the order in which the logic visits them:
      1. sixteen coarse positions two apart, 0 to 30;
      2. the two positions beside the top of each of the two runs with the largest tops (run_tops:
         runs of coarse heights that pass against the largest coarse height), below and then
         above the first top, then the second's; the largest of the coarse heights and these (the
         first largest coarse height on a tie, then the earlier position) is the reference;
      3. the widest run of coarse positions that pass against the reference, taken cyclically from
         the one after the lowest failing position, the first on a tie, and one position beyond
         each of its ends, left and then right.
    A code passes when eight times its height is at least FRACTIONS[fraction] times the largest
    height it is judged against. The run's ends move out by the edge positions that pass, and the
    trained position is the run's centre, rounded down, or up with round_up. With no coarse
    position passing against the reference, the run is the reference's position alone, and when
    every coarse position passes it is the whole sweep, at the reference's position.
    Returns (position, width, fail), the position modulo the sweep.
    """
    coarse = [measure(COARSE_STEP * index) for index in range(COARSE)]
    largest = max(coarse)
    if largest < HEIGHT_MIN:
        return 0, 0, True
    tops = run_tops(coarse, fraction)
    reference, peak = largest, COARSE_STEP * coarse.index(largest)
    for top in tops:
        for position in (COARSE_STEP * top - 1, COARSE_STEP * top + 1):
            height = measure(position)
            if height > reference:
                reference, peak = height, position
    passes = [passing(height, reference, fraction) for height in coarse]
    if all(passes):
        return peak % SWEEP, SWEEP, False
    if not any(passes):
        return peak % SWEEP, 1, False
    start, length = max(cyclic_runs(passes), key=lambda run: run[1])
    end = (start + length - 1) % COARSE
    left, right = measure(COARSE_STEP * start - 1), measure(COARSE_STEP * end + 1)
    left, right = int(passing(left, reference, fraction)), int(passing(right, reference, fraction))
    reach = COARSE_STEP * (length - 1) + left + right
    return (COARSE_STEP * start - left + (reach + int(round_up)) // 2) % SWEEP, reach + 1, False


def phase_rule(trace, fraction, shift=0, round_up=False):
    """Code, run width and failure that phase training sets from the eye heights it measured.

    trace holds rows [code, height] in visiting order, as _phase_steps describes: sixteen coarse
    codes two apart from the first, the two codes beside the top of each of the two highest runs,
    and one code beyond each end of the widest run. The trained code is
    the first code plus the position of _phase_steps plus shift, modulo the 64 codes.
    """
    if len(trace) < COARSE:
        raise ValueError(f"phase training measures {COARSE} coarse codes first")
    base = trace[0][0]
    rows = iter(trace)

    def measure(position):
        row = next(rows, None)
        if row is None:
            raise ValueError(f"the trace ends before the code at position {position % SWEEP}")
        if (row[0] - base) % CODES != position % SWEEP:
            raise ValueError(f"code {row[0]} is not the one that the rule visits at position {position % SWEEP}")
        return int(row[1])

    position, width, fail = _phase_steps(measure, fraction, round_up)
    if next(rows, None) is not None:
        raise ValueError("the trace holds more codes than the rule visits")
    if fail:
        return {"phase": 0, "width": 0, "fail": True}
    return {"phase": (base + position + shift) % CODES, "width": width, "fail": False}


def phase_visits(heights, fraction, base=0):
    """The rows [code, height] that phase training visits on noise-free heights of the 64 codes."""
    heights = numpy.minimum(numpy.asarray(heights), HEIGHT_MAX)
    trace = []

    def measure(position):
        code = (base + position % SWEEP) % CODES
        trace.append([code, int(heights[code])])
        return int(heights[code])

    _phase_steps(measure, fraction)
    return trace


def trained_code(heights, fraction, base=0, shift=0, round_up=False):
    """Code, run width and failure of a noise-free training from the sweep's first code base."""
    return phase_rule(phase_visits(heights, fraction, base), fraction, shift, round_up)


def rtl_rule():
    """The rule's settings in the RTL: the fraction at reset, the centre shift and the rounding."""
    return {"fraction": rtl_setting("rx_regs", "FRACTION_RESET"), "shift": rtl_setting("rx_phase", "CENTRE_SHIFT"),
            "round_up": bool(rtl_setting("rx_phase", "ROUND_UP"))}


def rule_sweep(link, boost, window, fraction, shift, pads, starts, offsets=(0.0,), round_up=False):
    """The phase rule on noise-free heights over pad phases, starting codes and slicer offsets.

    pads is the number of pad phases spread evenly over one UI, starts the number of starting
    codes spread evenly over the 64, offsets the slicer offsets (V, the same on every slicer).
    Returns one row a training: offset, pad (s), start, phase, width, fail, early and late (s).
    """
    rows = []
    for offset in offsets:
        for pad in numpy.arange(pads) * UI / pads:
            moved = dataclasses.replace(link, pad=float(pad), slicer_offset=numpy.full(SLICERS, float(offset)))
            heights = eye_heights(moved, boost)
            for start in range(0, CODES, CODES // starts):
                result = trained_code(heights, fraction, start, shift, round_up)
                early, late = window_margins(moved, result["phase"], window) if not result["fail"] else (None, None)
                rows.append({"offset": float(offset), "pad": float(pad), "start": start, "phase": result["phase"],
                             "width": result["width"], "fail": result["fail"], "early": early, "late": late})
    return rows


def rule_boosts():
    """Each route's BOOST setting after reset, read from the RTL's source."""
    return {"short": rtl_setting("rx_regs", "BOOST_SHORT_RESET"), "long": rtl_setting("rx_regs", "BOOST_LONG_RESET")}


MISS_MARGIN = 20e-12        # s, a training nearer than this to either edge of the window is a miss


def sweep_case(path, pads, starts, offsets=(0.0,), shift=None, round_up=None):
    """rule_sweep of both routes of a case file at the reset boosts, with the RTL's rule unless
    shift or round_up is given; returns {route: rows}. A missing or unreadable file, or a route
    without its waveform, instants or window, raises."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        routes = {route: data["routes"][route] for route in ROUTES}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RuntimeError(f"the case file {path} cannot be read: {error!r}") from None
    rule = rtl_rule()
    shift = rule["shift"] if shift is None else shift
    round_up = rule["round_up"] if round_up is None else round_up
    boosts = rule_boosts()
    swept = {}
    for route, fields in routes.items():
        missing = [key for key in ("waveform", "instants", "window") if key not in fields]
        if missing or str(boosts[route]) not in fields.get("waveform", {}):
            raise RuntimeError(f"the case file {path} holds no {', '.join(missing) or 'waveform at the reset boost'} "
                               f"on the {route} route")
        link = Link.from_dict(fields)
        window = tuple(float(edge) for edge in fields["window"])
        swept[route] = rule_sweep(link, boosts[route], window, rule["fraction"], shift, pads, starts, offsets, round_up)
    return swept


def sweep_misses(rows, margin=MISS_MARGIN):
    """The trainings of a sweep that failed or ended nearer than margin to either edge of the window."""
    return [row for row in rows if row["fail"] or min(row["early"], row["late"]) < margin]


def format_sweep(corner, route, rows, margin=MISS_MARGIN):
    """Lines that summarise a sweep of one route for each slicer offset, then one line for each miss."""
    lines = []
    for offset in sorted({row["offset"] for row in rows}):
        part = [row for row in rows if row["offset"] == offset and not row["fail"]]
        failed = sum(1 for row in rows if row["offset"] == offset and row["fail"])
        early = min(row["early"] for row in part) if part else float("nan")
        late = min(row["late"] for row in part) if part else float("nan")
        below = sum(1 for row in part if min(row["early"], row["late"]) < margin)
        lines.append(f"{corner} {route:<5s} offset {offset * 1e3:+4.0f} mV: {len(part) + failed} trainings, "
                     f"{failed} failed, {below} below {margin * 1e12:.0f} ps, worst {min(early, late) * 1e12:.1f} ps "
                     f"(early {early * 1e12:.1f} ps, late {late * 1e12:.1f} ps)")
    for row in sweep_misses(rows, margin):
        text = "phase_fail" if row["fail"] else (f"margins {row['early'] * 1e12:.1f} ps early, "
                                                 f"{row['late'] * 1e12:.1f} ps late")
        lines.append(f"  miss: {corner} {route} offset {row['offset'] * 1e3:+.0f} mV, pad {row['pad'] * 1e12:.2f} ps, "
                     f"start {row['start']}, code {row['phase']}, width {row['width']}, {text}")
    return lines


def widest_run(heights, fraction, largest=None):
    """First and last code (cyclic) of the widest run of codes whose height passes against largest."""
    largest = max(heights) if largest is None else largest
    passes = [passing(height, largest, fraction) for height in heights]
    if all(passes):
        return 0, len(heights) - 1
    start, length = max(cyclic_runs(passes), key=lambda run: run[1])
    return start, (start + length - 1) % len(heights)


def instant(link, code):
    """Sampling instant of the even slicers at a code, the pad phase included."""
    return float(link.instants[code % CODES] + link.pad)


def window_margins(link, code, window):
    """Early and late margin (s) of the instant at a code inside the window, taken modulo one UI."""
    early, late = window
    middle = 0.5 * (early + late)
    shifted = middle + ((instant(link, code) - middle + UI / 2) % UI - UI / 2)
    return shifted - early, late - shifted


# ----------------------------------------------------------------------------
# Simulator runs
# ----------------------------------------------------------------------------
_built = {}


def _runner(folder):
    """The Icarus build of the RTL, made once for each command and reused by every run."""
    from cocotb_tools.runner import get_runner

    if "runner" not in _built:
        for path in (str(ROOT), str(TESTBENCH)):
            if path not in sys.path:
                sys.path.insert(0, path)
        build = Path(folder).resolve() / "rtl_build"
        build.mkdir(parents=True, exist_ok=True)
        runner = get_runner("icarus")
        try:
            runner.build(sources=[RTL / f"{name}.sv" for name in MODULES], hdl_toplevel=TOP,
                         build_dir=build, timescale=TIMESCALE, always=True, log_file=build / "build.log")
        except (RuntimeError, SystemExit) as error:
            raise RuntimeError(f"the RTL failed to build, see {build / 'build.log'}: {error}") from None
        _built.update(runner=runner, build=build)
    return _built["runner"], _built["build"]


def run_tests(folder, module, testcase=None, env=None):
    """Run cocotb tests of logic/tb in the folder; returns (tests, failed) from the results file."""
    from cocotb_tools.runner import get_results

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner, build = _runner(folder)
    results = folder / f"{module}.results.xml"
    results.unlink(missing_ok=True)
    # The driver writes half a cycle ahead of the capturing edge, so writes need no extra phase.
    settings = {"COCOTB_TRUST_INERTIAL_WRITES": "1", **(env or {})}
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, testcase=testcase, build_dir=build, test_dir=folder,
                    results_xml=str(results), extra_env=settings, timescale=TIMESCALE, log_file=folder / f"{module}.log")
    except (RuntimeError, SystemExit) as error:
        raise RuntimeError(f"the simulation of {module} failed, see {folder / (module + '.log')}: {error}") from None
    try:
        return get_results(results)
    except RuntimeError:
        raise RuntimeError(f"the simulation of {module} left no results, see {folder / (module + '.log')}") from None


def _run_case(folder, testcase, case):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    case_file, result_file = folder / f"{testcase}.case.json", folder / f"{testcase}.result.json"
    result_file.unlink(missing_ok=True)
    case_file.write_text(json.dumps(case))
    tests, failed = run_tests(folder, CASES, testcase, {"INDAR_CASE": str(case_file), "INDAR_RESULT": str(result_file)})
    if tests != 1 or failed:
        raise RuntimeError(f"the RTL test {testcase} failed, see {folder / (CASES + '.log')}")
    if not result_file.is_file():
        raise RuntimeError(f"the RTL test {testcase} wrote no results file {result_file}")
    return json.loads(result_file.read_text())


def _training_outcome(result):
    return {"codes": [int(code) for code in result["codes"]], "timeout": [bool(flag) for flag in result["timeout"]],
            "search_fail": [bool(flag) for flag in result["search_fail"]], "ready": bool(result["ready"]),
            "boost": int(result["boost"]), "cycles": int(result["cycles"]), "phase": int(result["phase"]),
            "phase_fail": bool(result["phase_fail"]), "phase_width": int(result["phase_width"]),
            "phase_cycles": int(result["phase_cycles"]),
            "phase_trace": [[int(code), int(height)] for code, height in result["phase_trace"]]}


def train(link, route, folder, **case):
    """Bring-up of the RTL on the link: codes, flags, ready, boost, cycles and the phase.

    case may set boost (a BOOST write before the bring-up, [2:0] short and [5:3] long), tol,
    fraction (TOL[9:8]), phase (a code set in manual mode, so that the phase is not trained),
    position (the stream's first symbol), limit (clk320 cycles allowed for each sequence), trace,
    which adds the search's ones-counters of every slicer at each code as rows [code, [six counts]]
    and the phase training's eye height at each code it measured as rows [code, height], and
    rewrite.

    rewrite=VALUE retrains from the trained code: once the bring-up has ended (ready, or its flags
    set), BOOST is written with VALUE, which clears ready and trains the phase again, its sweep
    starting from the code that the first training set, then searches again. The call returns when
    that second sequence has ended, and every figure of the result (codes, flags, ready, boost,
    phase, phase_width, phase_cycles, phase_trace) is the second training's; cycles counts both.
    The first training's figures are under "first", with the same keys. To retrain at the same
    boost, VALUE is the BOOST register's own setting, for example from reset_boosts:
    (long << 3) | short.
    """
    if route not in ROUTES:
        raise ValueError(f"route must be one of {sorted(ROUTES)}")
    unknown = set(case) - {"boost", "tol", "fraction", "phase", "position", "limit", "trace", "rewrite"}
    if unknown:
        raise ValueError(f"unknown training settings {sorted(unknown)}")
    if case.get("phase") is not None and not 0 <= case["phase"] < CODES:
        raise ValueError(f"the phase code must lie from 0 to {CODES - 1}")
    if case.get("rewrite") is not None and not 0 <= case["rewrite"] < 1 << 6:
        raise ValueError("the BOOST value of a rewrite holds six bits, [2:0] short and [5:3] long")
    result = _run_case(folder, "train", {"link": link.to_dict(), "route": ROUTES[route], **case})
    outcome = _training_outcome(result)
    if not case.get("trace"):
        outcome.pop("phase_trace")
    if case.get("rewrite") is not None:
        if "first" not in result:
            raise RuntimeError("the training run returned no first training of the rewrite")
        outcome["first"] = _training_outcome(result["first"])
        if not case.get("trace"):
            outcome["first"].pop("phase_trace")
    if case.get("trace"):
        if "trace" not in result:
            raise RuntimeError("the training run returned no search trace")
        outcome["trace"] = result["trace"]
    return outcome


def reset_boosts(folder):
    """The BOOST register's setting of each route after reset, read from the RTL."""
    result = _run_case(folder, "settings", {})
    setting = int(result["boost"])
    return {"short": setting & 7, "long": (setting >> 3) & 7}


def check_words(samples, first, last, folder):
    """The RTL checker over the words that hold rows first to last.

    samples holds one row of twelve decisions (data_in order) per clk320 cycle, and must run
    at least three rows past last so that the word holding row last is complete. Returns the
    ERRORS and CHECKED counts over those words, prbs_lock after the last of them, and words,
    the number of words that hold the rows.
    """
    samples = numpy.asarray(samples)
    if samples.ndim != 2 or samples.shape[1] != 12 or not numpy.isin(samples, (0, 1)).all():
        raise ValueError("samples must be rows of twelve 0/1 decisions")
    if not 0 <= first <= last or samples.shape[0] < last + 4:
        raise ValueError("rows first..last must lie in samples, with three rows after last")

    # Row 0 starts a word, so a few leading rows put the first counted word's start
    # on row first, and the word before it holds the preamble that the checker locks on.
    pad = -first % 4
    samples = numpy.concatenate([numpy.zeros((pad, 12), dtype=samples.dtype), samples])
    first, last = first + pad, last + pad
    rows = [int(sum(int(bit) << position for position, bit in enumerate(row))) for row in samples]
    result = _run_case(folder, "check", {"rows": rows, "first": int(first), "last": int(last)})
    for key in ("errors", "checked", "lock"):
        if key not in result:
            raise RuntimeError(f"the RTL check returned no {key}")
    return {"errors": int(result["errors"]), "checked": int(result["checked"]), "lock": int(result["lock"]),
            "words": last // 4 - first // 4 + 1}


# ----------------------------------------------------------------------------
# Search plot
# ----------------------------------------------------------------------------
def plot_search(trace, link, boost, path, title):
    """The search's ones count against the code for the six slicers, with the codes it set."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    codes = numpy.array([row[0] for row in trace])
    counts = numpy.array([row[1] for row in trace])
    if counts.shape != (codes.size, SLICERS) or codes.size < 2:
        raise RuntimeError("the search trace holds no counts of the six slicers")
    centres, _ = eye_centres(link, boost)
    figure, axis = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    for slicer in range(SLICERS):
        phase = "even" if slicer < 3 else "odd"
        style = "-" if slicer < 3 else "--"
        axis.plot(codes, counts[:, slicer], style, lw=1, label=f"{phase} {('low', 'middle', 'high')[slicer % 3]}")
        axis.axvline(centres[slicer], color="grey", lw=0.5, ls=":")
    axis.plot([], [], color="grey", lw=0.5, ls=":", label="model's eye centres")
    for target in TARGETS:
        axis.axhline(target, color="k", lw=0.5)
    axis.set_xlim(-128, 127)
    axis.set_ylim(0, 256)
    axis.set_xlabel("DAC code")
    axis.set_ylabel("ones in 254 decisions")
    axis.set_title(title)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def plot_phase(result, link, boost, fraction, shift, path, title, round_up=False):
    """Eye height against the phase code: the RTL's measured heights in visiting order, the
    noise-free heights of the link at every code, and the trained run and code."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    trace = result.get("phase_trace") or []
    if len(trace) < COARSE:
        raise RuntimeError("the training returned no phase trace")
    heights = eye_heights(link, boost)
    codes = numpy.arange(CODES)
    figure, axis = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axis.plot(codes, heights, "-", color="grey", lw=1, label="model, noise-free")
    measured = numpy.array(trace)
    axis.plot(measured[:COARSE, 0], measured[:COARSE, 1], "o", ms=4, label="RTL, coarse codes")
    beside = COARSE + 2 * len(run_tops([int(height) for height in measured[:COARSE, 1]], fraction))
    axis.plot(measured[COARSE:beside, 0], measured[COARSE:beside, 1], "^", ms=4, label="RTL, beside the run tops")
    axis.plot(measured[beside:, 0], measured[beside:, 1], "s", ms=4, label="RTL, edge codes")
    largest = measured[:beside, 1].max()
    axis.axhline(FRACTIONS[fraction] * largest / 8, color="k", lw=0.6, ls=":",
                 label=f"{FRACTIONS[fraction]}/8 of the reference")
    width = result["phase_width"]
    centre = (result["phase"] - shift) % CODES
    first = centre - (width - 1 + int(round_up)) // 2
    axis.axvspan(first - 0.5, first + width - 0.5, color="tab:green", alpha=0.15, label=f"trained run, {width} codes")
    rounding = ", centre rounded up" if round_up else ""
    axis.axvline(result["phase"], color="tab:red", lw=1, label=f"trained code {result['phase']} (shift {shift:+d}{rounding})")
    axis.set_xlim(-0.5, CODES - 0.5)
    axis.set_ylim(0, max(heights.max(), largest) * 1.6 + 1)
    axis.set_xlabel("phase code")
    axis.set_ylabel("eye height (DAC codes)")
    axis.set_title(title)
    axis.legend(fontsize=7, loc="upper center", ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def print_estimate(links, boosts, noises, searches, seed, tol):
    """Failed and off-centre searches of each slicer, route and noise, for both rules."""
    print(f"search estimate (numpy): {searches} searches of each slicer, tolerance {tol}, "
          "off centre beyond 2 codes")
    print(f"{'route':<6s} {'boost':>5s} {'mV rms':>6s} {'seed':<14s} {'rule':<12s} "
          f"{'failed by slicer':<24s} {'failed':>7s} {'off centre':>10s} {'worst':>6s}")
    for route in ROUTES:
        for noise in noises:
            link = Link.from_dict(links[route].to_dict(), noise=noise)
            case_seed = [seed, ROUTES[route], round(noise * 1e6)]
            for rule, outcome in search_estimate(link, boosts[route], searches, case_seed, tol).items():
                failed = outcome["failed"]
                share = failed.sum() / (SLICERS * searches)
                print(f"{route:<6s} {boosts[route]:>5d} {noise * 1e3:>6.1f} {str(case_seed):<14s} {rule:<12s} "
                      f"{' '.join(f'{count:3d}' for count in failed):<24s} {100 * share:>6.2f}% "
                      f"{outcome['off_centre'].sum():>10d} {outcome['worst'].max():>6.2f}")


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python3 -m indar.training")
    parser.add_argument("--links", default=str(ROOT / "tests" / "cases" / "link_tt.json"))
    parser.add_argument("--route", default="long", choices=sorted(ROUTES))
    parser.add_argument("--noise", type=float, nargs="+", default=[1e-3], help="V rms at the slicers")
    parser.add_argument("--folder", default=str(ROOT / "build" / "training"))
    parser.add_argument("--plot", help="search plot of one RTL training")
    parser.add_argument("--phase-plot", help="eye height against the phase code of the same training")
    parser.add_argument("--estimate", type=int, metavar="SEARCHES",
                        help="numpy estimate of the search under noise on both routes, in place of the RTL run")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--tol", type=int, default=1)
    parser.add_argument("--rule-sweep", action="store_true",
                        help="the phase rule on the noise-free heights of the --links case file over pad phases, "
                             "starting codes and slicer offsets, in place of the RTL run")
    parser.add_argument("--pads", type=int, default=256, help="pad phases over one UI")
    parser.add_argument("--starts", type=int, default=32, help="starting codes over the 64")
    parser.add_argument("--offsets", type=float, nargs="+", default=[0.0, 0.05, -0.05], help="slicer offsets (V)")
    parser.add_argument("--shift", type=int, help="centre shift in codes in place of the RTL's")
    parser.add_argument("--round-up", type=int, choices=(0, 1), help="rounding of the centre in place of the RTL's")
    arguments = parser.parse_args(argv)

    if arguments.rule_sweep:
        rule = rtl_rule()
        shift = rule["shift"] if arguments.shift is None else arguments.shift
        round_up = rule["round_up"] if arguments.round_up is None else bool(arguments.round_up)
        corner = json.loads(Path(arguments.links).read_text()).get("corner", "?")
        print(f"phase rule sweep of {arguments.links} ({corner}): fraction {FRACTIONS[rule['fraction']]}/8, "
              f"centre shift {shift:+d}, centre rounded {'up' if round_up else 'down'}, {arguments.pads} pad phases "
              f"over one UI, {arguments.starts} starting codes, offsets "
              f"{', '.join(f'{offset * 1e3:+.0f}' for offset in arguments.offsets)} mV, noise-free heights")
        swept = sweep_case(arguments.links, arguments.pads, arguments.starts, arguments.offsets, shift, round_up)
        for route, rows in swept.items():
            print("\n".join(format_sweep(corner, route, rows)))
        misses = sum(len(sweep_misses(rows)) for rows in swept.values())
        print(f"misses = {misses}")
        return 0

    if arguments.estimate is not None:
        boosts = reset_boosts(Path(arguments.folder) / "settings")
        print_estimate(read_links(arguments.links), boosts, arguments.noise, arguments.estimate,
                       arguments.seed, arguments.tol)
        return 0
    if (arguments.plot is None and arguments.phase_plot is None) or len(arguments.noise) != 1:
        parser.error("an RTL training needs --plot or --phase-plot, and one --noise")

    link = read_links(arguments.links, noise=arguments.noise[0], seed=1)[arguments.route]
    result = train(link, arguments.route, arguments.folder, trace=True)
    flags = sum(result["timeout"]) + sum(result["search_fail"])
    print(f"ready = {int(result['ready'])}\nflags = {flags}\nboost = {result['boost']}")
    print("codes = " + " ".join(str(code) for code in result["codes"]))
    print(f"phase = {result['phase']}\nphase_fail = {int(result['phase_fail'])}\nphase_width = {result['phase_width']}")
    if arguments.plot:
        plot_search(result["trace"], link, result["boost"], arguments.plot,
                    f"Threshold search, {arguments.route} route, typical model, boost {result['boost']}")
    if arguments.phase_plot:
        rule = rtl_rule()
        plot_phase(result, link, result["boost"], rule["fraction"], rule["shift"], arguments.phase_plot,
                   f"Phase training, {arguments.route} route, typical model, boost {result['boost']}", rule["round_up"])
    return 0 if result["ready"] and not flags and not result["phase_fail"] else 1


if __name__ == "__main__":
    sys.exit(main())
