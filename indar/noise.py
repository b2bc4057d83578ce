# ----------------------------------------------------------------------------
# noise.py : CTLE, slicer and clock receiver noise from .noise
# ----------------------------------------------------------------------------
import numpy

from . import clock_bench, ctle_bench, measure, spice
from .model import EDGE

BENCH_JITTER   = 1e-12         # s rms of the bench clock
FLAT_BAND      = (100e6, 10e9) # where the slicer's input-referred density is read
SWEEP          = "dec 20 1e5 30e9"
CLOCK_EDGES    = 5


class NoiseError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------
def flat_density(frequency, density, band=FLAT_BAND):
    """Median of a noise density (V/rtHz) over the band, which must hold five points or more."""
    frequency, density = numpy.asarray(frequency, dtype=float), numpy.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise NoiseError("a density needs one value for each frequency")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if numpy.count_nonzero(inside) < 5:
        raise NoiseError("fewer than five points of the density lie in the band")
    if not numpy.all(numpy.isfinite(density[inside])) or numpy.any(density[inside] <= 0):
        raise NoiseError("the density must be positive and finite")
    return float(numpy.median(density[inside]))


def sampled_noise(density, integration):
    """rms of white noise of the density after an integrating window of the given length,
    whose noise bandwidth is 1/(2 window)."""
    if density <= 0 or integration <= 0:
        raise NoiseError("the density and the window must be positive")
    return float(density * numpy.sqrt(1 / (2 * integration)))


def crossing_jitter(noise, slope, bench=BENCH_JITTER):
    """rms jitter of a crossing: the bench's own and the noise over the edge's slope, in quadrature."""
    if noise < 0 or slope <= 0:
        raise NoiseError("the noise must not be negative and the slope must be positive")
    return float(numpy.hypot(bench, noise / slope))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
# KLU breaks .noise, so each noise deck selects the Sparse solver.
def ctle_deck(ws, boost):
    """Termination and CTLE into the slicer load, driven by the bench transmitter's 50 ohm."""
    vdd = ws.corner.vdd
    return f"""INDAR CTLE noise
{ws.preamble()}
.option sparse
{ctle_bench.slice_text(vdd, boost)}
vtx_p    tx_p   0   dc {ctle_bench.TX_CM} ac 1
vtx_n    tx_n   0   dc {ctle_bench.TX_CM}
rtx_p    tx_p   txs_p  50
rtx_n    tx_n   txs_n  50
cac_p    txs_p  pad_p  100n
cac_n    txs_n  pad_n  100n

.control
noise v(out_p, out_n) vtx_p {SWEEP}
setplot noise2
let ctle_noise = onoise_total
print ctle_noise
.endc
.end
"""


def slicer_deck(ws, vcm=0.82):
    """The slicer's input stage as it starts to evaluate: the tail on and the precharged
    stack nodes near vdd, held there by small noiseless sense resistors.

    A DC point of the whole slicer with its clock high is the regenerated or metastable
    state, whose input devices sit in triode and say nothing of the noise it samples. The
    threshold gates sit behind the DAC's gate resistors, whose noise lies in the band.
    """
    return f"""INDAR slicer input stage noise
{ws.preamble()}
.option sparse
vdd      vdd     0  {{vdd}}
vip      ip      0  dc {vcm} ac 0.5
vin      in      0  dc {vcm} ac -0.5
vrp      dac_p   0  {vcm}
vrn      dac_n   0  {vcm}
xgate_p  dac_p   rp  0  rppd w=2u l=1.27u b=0
xgate_n  dac_n   rn  0  rppd w=2u l=1.27u b=0
rsense_p vdd     stack_p 100 noisy=0
rsense_n vdd     stack_n 100 noisy=0

* as in the slicer
xtail    tail    vdd     0     0    sg13_lv_nmos w=12u  l=0.13u ng=4
xdata_p  stack_n ip      tail  0    sg13_lv_nmos w=4u   l=0.25u
xdata_n  stack_p in      tail  0    sg13_lv_nmos w=4u   l=0.25u
xref_p   stack_p rp      tail  0    sg13_lv_nmos w=4u   l=0.25u
xref_n   stack_n rn      tail  0    sg13_lv_nmos w=4u   l=0.25u

.control
set wr_singlescale
ac lin 1 1e6 1e6
let stage_gain = mag(v(stack_p) - v(stack_n))
print stage_gain
noise v(stack_p, stack_n) vip {SWEEP}
setplot noise1
wrdata slicer_noise.txt onoise_spectrum
.endc
.end
"""


def clock_deck(ws):
    """The clock receiver at the crossing of its input, loop off, with its gain at 1 MHz."""
    unused = ["nb_ctle"] + [f"nb_dac{index}" for index in range(6)] + ["nb_pi"]
    return f"""INDAR clock receiver noise at the crossing
{ws.preamble()}
.option sparse
vdd  vdd 0 {{vdd}}
vckp ckp 0 dc 0.8 ac 0.5
vckn ckn 0 dc 0.8 ac 0.5 180
rckp ckp ckpad_p 50
rckn ckn ckpad_n 50
xterm ckpad_p ckpad_n ck_p ck_n vdd 0 rxterm
iref vdd iref 50u
rref vdd iref 1meg
xbias iref vdd 0 {" ".join(unused)} nb_clk bias
{chr(10).join(f"rnb{index} {net} 0 10k" for index, net in enumerate(unused))}
ven  en 0 0
xrx  ck_p ck_n clk clkb en vctl vdd 0 nb_clk clkrx
cclk  clk  0 80f
cclkb clkb 0 80f

.control
ac lin 1 1e6 1e6
let clock_gain = mag(v(xrx.a))
print clock_gain
noise v(xrx.a) vckp {SWEEP}
setplot noise2
let clock_noise = onoise_total
print clock_noise
.endc
.end
"""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def ctle_noise(ws, boost):
    """rms noise at the slicer inputs from the source, termination and CTLE, in V."""
    values, _ = ws.run(f"noise_ctle_{boost}", ctle_deck(ws, boost))
    if "ctle_noise" not in values:
        raise NoiseError("the CTLE noise run printed no total")
    return values["ctle_noise"]


def slicer_density(ws):
    """The slicer's noise density over the flat band, referred to its differential input, V/rtHz."""
    values, _ = ws.run("noise_slicer", slicer_deck(ws))
    if values.get("stage_gain", 0) <= 0:
        raise NoiseError("the slicer's input stage printed no gain")
    table = spice.read_table(ws.folder / "slicer_noise.txt")
    return flat_density(table[:, 0], table[:, 1]) / values["stage_gain"]


def clock_noise(ws):
    """Input-referred rms noise of the clock receiver, referred to the bench clock's EMF."""
    values, _ = ws.run("noise_clock", clock_deck(ws))
    if "clock_gain" not in values or "clock_noise" not in values:
        raise NoiseError("the clock receiver noise run printed no gain or total")
    if values["clock_gain"] <= 0:
        raise NoiseError("the clock receiver has no gain at its crossing")
    return values["clock_noise"] / values["clock_gain"]


def rise_time(time, wave, vdd, count):
    """Mean 20 to 80% rise of the last count rising edges, each 80% crossing paired with the
    20% crossing before it."""
    low = measure.crossings(time, wave, 0.2 * vdd, rising=True)
    high = measure.crossings(time, wave, 0.8 * vdd, rising=True)
    if low.size == 0 or high.size == 0:
        raise NoiseError("the clock never rises through 20 and 80% of the supply")
    high = high[high > low[0]][-count:]
    if high.size < count:
        raise NoiseError(f"{high.size} whole rising edges, {count} needed")
    before = low[numpy.searchsorted(low, high) - 1]
    return float(numpy.mean(high - before))


def clock_slope():
    """Slope of the bench clock's differential EMF at its crossing, V/s."""
    return 2 * clock_bench.CLOCK_EMF / EDGE
