# ----------------------------------------------------------------------------
# ctle_bench.py : CTLE peaking, level staircase, RLM and power
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy

from . import spice
from .model import EDGE, pulse_response

CELLS        = ["rxterm", "bias", "ctle"]
CHANNEL      = spice.ROOT / "channel" / "short.sp"

UI           = 781.25e-12
HOLD         = 12 * UI
LEVEL_STEP   = 0.1333          # V differential at the matched load
LEVELS       = (-3, -1, 1, 3)
PEAK_FREQ    = 640e6
DC_FREQ_MAX  = 10e6
TX_CM        = 0.6
SETTLED      = 0.5             # share of each hold that is averaged
LOAD_CAP     = 90e-15          # six slicer inputs at 10 fF and 30 fF of route, per side
SENSE_CURRENT = 5e-6          # drawn from vcm to find its output resistance


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------
def load_table(path, columns):
    """A wrdata table with the given number of columns; anything else raises."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        table = spice.read_table(path)
    except (ValueError, spice.SpiceError) as error:
        raise BenchError(f"{path} is not a table: {error}") from None
    if table.shape[1] != columns:
        raise BenchError(f"{path} has {table.shape[1]} columns, expected {columns}")
    return table


def transfer(table):
    """Frequency and complex gain from rows of frequency, real part and imaginary part."""
    table = numpy.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 2:
        raise BenchError("an .ac table needs rows of frequency, real and imaginary part")
    if not numpy.all(numpy.isfinite(table)):
        raise BenchError("an .ac table holds a non-finite value")
    frequency = table[:, 0]
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise BenchError("the frequencies of an .ac table must be positive and rising")
    return frequency, table[:, 1] + 1j * table[:, 2]


def gain_db(table, frequency):
    """Gain in dB at one frequency, interpolated on a log-frequency axis."""
    frequencies, gain = transfer(table)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise BenchError(f"{frequency:g} Hz lies outside the .ac sweep")
    magnitude = numpy.abs(gain)
    if numpy.any(magnitude == 0):
        raise BenchError("an .ac table holds a zero gain")
    return float(numpy.interp(numpy.log(frequency), numpy.log(frequencies), 20 * numpy.log10(magnitude)))


def dc_gain_db(table):
    """Gain at the lowest swept frequency, which must lie well below the zero."""
    frequencies, _ = transfer(table)
    if frequencies[0] > DC_FREQ_MAX:
        raise BenchError(f"the sweep starts at {frequencies[0]:g} Hz, above {DC_FREQ_MAX:g} Hz")
    return gain_db(table, frequencies[0])


def peaking_db(table, frequency=PEAK_FREQ):
    return gain_db(table, frequency) - dc_gain_db(table)


def level_means(time, wave, starts, hold, settled=SETTLED):
    """Time-weighted mean over the last share of each hold that starts at starts."""
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise BenchError("a waveform needs equal time and value vectors")
    if not numpy.all(numpy.isfinite(wave)) or numpy.any(numpy.diff(time) < 0):
        raise BenchError("a waveform holds a non-finite value or time runs backwards")
    if not 0 < settled <= 1 or hold <= 0:
        raise BenchError("the averaged share and the hold must be positive")

    means = []
    for start in starts:
        first, last = start + (1 - settled) * hold, start + hold
        if first < time[0] or last > time[-1]:
            raise BenchError(f"the level from {start:g} s lies outside the waveform")
        inside = (time > first) & (time < last)
        if numpy.count_nonzero(inside) < 2:
            raise BenchError(f"the level from {start:g} s holds fewer than two samples")
        points = numpy.concatenate(([first], time[inside], [last]))
        values = numpy.interp(points, time, wave)
        means.append(float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(points)) / (2 * (last - first))))
    return means


def rlm(levels):
    """Level-mismatch ratio, 3 x the smallest spacing over the outer span."""
    levels = numpy.asarray(levels, dtype=float)
    if levels.shape != (4,) or not numpy.all(numpy.isfinite(levels)):
        raise BenchError("RLM needs four finite level means")
    spacing = numpy.diff(levels)
    if numpy.any(spacing <= 0):
        raise BenchError(f"level means {levels.tolist()} are not in rising order")
    return float(3 * spacing.min() / (levels[-1] - levels[0]))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def slice_text(vdd, code=0):
    """Bias, termination and CTLE with its load; the TX drives pads tx_p and tx_n."""
    bits = [vdd * (code >> bit & 1) for bit in range(3)]
    dummies = "\n".join(f"xmd{index} nb{index} nb{index} 0 0 sg13_lv_nmos w=6u l=0.3u" for index in range(1, 9))
    return f"""
* supplies and reference
vdd      vdd    0   {vdd}
vddc     vddc   0   {vdd}
iref     0      iref  50u
rref     iref   0     1meg
xbias    iref vdd 0 nbc nb1 nb2 nb3 nb4 nb5 nb6 nb7 nb8 bias
{dummies}

* termination and CTLE
xterm    pad_p pad_n in_p in_n vdd 0 rxterm
xctle    in_p in_n out_p out_n vcm boost0 boost1 boost2 short vddc 0 nbc ctle
vboost0  boost0 0   {bits[0]}
vboost1  boost1 0   {bits[1]}
vboost2  boost2 0   {bits[2]}
vshort   short  0   0
isense   vcm    0   0

* slicer inputs and route
cload_p  out_p  0   {LOAD_CAP}
cload_n  out_n  0   {LOAD_CAP}
"""


def ac_deck(workspace, vdd):
    runs = []
    for code in range(8):
        runs.append("\n".join([
            f"alter vboost0 dc={vdd * (code & 1)}",
            f"alter vboost1 dc={vdd * (code >> 1 & 1)}",
            f"alter vboost2 dc={vdd * (code >> 2 & 1)}",
            "ac dec 40 1e6 20e9",
            "let gain = v(out_p) - v(out_n)",
            f"wrdata ac{code}.txt gain",
            "destroy",
        ]))
    sense = f"""alter isense dc={SENSE_CURRENT}
op
let vcm_drawn = v(vcm)
print vcm_drawn
alter isense dc={-SENSE_CURRENT}
op
let vcm_pushed = v(vcm)
print vcm_pushed
alter isense dc=0"""
    return f"""* ctle peaking
{workspace.preamble()}
{slice_text(vdd)}
* bench TX, matched input of 1 V differential
vtx_p    tx_p   0   dc {TX_CM} ac 1
vtx_n    tx_n   0   dc {TX_CM} ac -1
rtx_p    tx_p   txs_p  50
rtx_n    tx_n   txs_n  50
cac_p    txs_p  pad_p  100n
cac_n    txs_n  pad_n  100n

.control
op
let output_cm = (v(out_p) + v(out_n)) / 2
let vcm_error = v(vcm) - output_cm
let tail_vds = min(v(xctle.src_p), v(xctle.src_n))
let supply_power = -i(vddc) * {vdd}
print output_cm vcm_error tail_vds supply_power
{sense}
{chr(10).join(runs)}
.endc
.end
"""


def staircase(start=HOLD):
    """PWL points of the differential EMF and the start of each level's hold.

    Every level is entered from zero, so the channel's slow skin-effect tail leaves an
    error in proportion to the level, which RLM ignores, and not one that depends on order.
    """
    points = [(0.0, 0.0)]
    starts = []
    edge = start
    for level in LEVELS:
        for value in (2 * LEVEL_STEP * level, 0.0):
            points.append((edge, points[-1][1]))
            points.append((edge + EDGE, value))
            if value:
                starts.append(edge)
            edge += HOLD
    points.append((edge, 0.0))
    return points, starts


def tran_deck(workspace, vdd, channel, code=0, name="stair", grid=None):
    """The staircase through the short channel (or straight to the pads) at a boost code.

    A grid of (points, step) adds a linear .ac sweep of the same deck from the EMF, written
    to NAME_ac.txt, which the link model uses for the linear values of the levels.
    """
    points, _ = staircase()
    stop = points[-1][0]
    half_p = " ".join(f"{time:.6e} {TX_CM + value / 2:.6f}" for time, value in points)
    half_n = " ".join(f"{time:.6e} {TX_CM - value / 2:.6f}" for time, value in points)
    if channel:
        path = f".include {CHANNEL}\nxchan    txc_p txc_n pad_p pad_n channel_short"
    else:
        path = "rdirect_p txc_p pad_p 1m\nrdirect_n txc_n pad_n 1m"
    small = ("", "")
    sweep = ""
    if grid:
        count, step = grid
        small = (" ac 0.5", " ac 0.5 180")
        sweep = f"ac lin {count} {step:g} {count * step:g}\nlet gain = v(out_p) - v(out_n)\nwrdata {name}_ac.txt gain"
    return f"""* ctle staircase
{workspace.preamble()}
{slice_text(vdd, code)}
* bench TX, 60 ps edges, 50 ohm a side, AC coupled
vtx_p    tx_p   0   dc {TX_CM}{small[0]} pwl({half_p})
vtx_n    tx_n   0   dc {TX_CM}{small[1]} pwl({half_n})
rtx_p    tx_p   txs_p  50
rtx_n    tx_n   txs_n  50
cac_p    txs_p  txc_p  100n
cac_n    txs_n  txc_n  100n
{path}

.control
tran 5p {stop:.6e}
let diff = v(out_p) - v(out_n)
wrdata {name}.txt diff
let tail = min(v(xctle.src_p), v(xctle.src_n))
meas tran tail_min min tail
{sweep}
.endc
.end
"""


def linear_levels(frequency, gain, step=5e-12):
    """Level means that a linear system of the given transfer from the EMF gives for the staircase."""
    time, response = pulse_response(frequency, gain, width=HOLD, rise=EDGE)
    points, starts = staircase()
    grid = numpy.arange(0.0, points[-1][0], step)
    wave = numpy.zeros(grid.size)
    for level, start in zip(LEVELS, starts):
        wave += 2 * LEVEL_STEP * level * numpy.interp(grid - start - EDGE / 2, time, response, left=0.0, right=0.0)
    return level_means(grid, wave, starts, HOLD)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
def open_workspace(corner):
    """Signoff's workspace, or a standalone one with this bench's cells only."""
    if corner is None and "SIGNOFF_HEADER" in os.environ:
        return spice.Workspace()
    leaves = spice.LEAVES
    spice.LEAVES = CELLS
    try:
        return spice.Workspace(corner)
    finally:
        spice.LEAVES = leaves


def run(corner=None, direct=False):
    if not direct and not CHANNEL.is_file():
        raise BenchError(f"{CHANNEL} is missing (--direct runs without the channel)")
    workspace = open_workspace(corner)
    vdd = workspace.corner.vdd
    figures = {}

    # operating point and peaking
    values, _ = workspace.run("ctle_ac", ac_deck(workspace, vdd))
    expected = ["output_cm", "vcm_error", "tail_vds", "supply_power", "vcm_drawn", "vcm_pushed"]
    missing = [name for name in expected if name not in values]
    if missing:
        raise BenchError(f"ctle_ac printed no {', '.join(missing)}")
    figures["output_cm_v"] = values["output_cm"]
    figures["vcm_error_mv"] = 1e3 * values["vcm_error"]
    figures["tail_vds_mv"] = 1e3 * values["tail_vds"]
    figures["power_mw"] = 1e3 * values["supply_power"]
    figures["vcm_resistance_ohm"] = (values["vcm_pushed"] - values["vcm_drawn"]) / (2 * SENSE_CURRENT)

    peaks = []
    for code in range(8):
        table = load_table(workspace.folder / f"ac{code}.txt", 3)
        if code == 0:
            figures["dc_gain_db"] = dc_gain_db(table)
        peaks.append(peaking_db(table))
        figures[f"peaking_b{code}_db"] = peaks[-1]
    figures["peaking_min_db"] = peaks[0]
    figures["peaking_max_db"] = peaks[-1]

    # staircase at code 0
    values, _ = workspace.run("ctle_stair", tran_deck(workspace, vdd, channel=not direct))
    if "tail_min" not in values:
        raise BenchError("ctle_stair printed no tail_min")
    table = load_table(workspace.folder / "stair.txt", 2)
    _, starts = staircase()
    means = level_means(table[:, 0], table[:, 1], starts, HOLD)
    for index, mean in enumerate(means):
        figures[f"level{index}_mv"] = 1e3 * mean
    figures["rlm"] = rlm(means)
    figures["tail_vds_min_mv"] = 1e3 * values["tail_min"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m indar.ctle_bench")
    parser.add_argument("--corner", help="standalone corner (tt, ss, ff); signoff sets its own")
    parser.add_argument("--direct", action="store_true", help="connect the TX to the pads without the channel")
    options = parser.parse_args(argv)
    try:
        figures = run(options.corner, options.direct)
    except (BenchError, spice.SpiceError) as error:
        print(f"ctle bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
