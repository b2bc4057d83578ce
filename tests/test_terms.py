# ----------------------------------------------------------------------------
# test_terms.py : aperture, threshold transfer and noise arithmetic
# ----------------------------------------------------------------------------
import numpy
import pytest

from indar import aperture, noise
from indar.aperture import ApertureError
from indar.noise import NoiseError


# ----------------------------------------------------------------------------
# Flip point and transfer
# ----------------------------------------------------------------------------
def test_flip_point_lies_between_the_last_zero_and_the_first_one():
    inputs = numpy.arange(-20, 21) * 1e-3
    assert aperture.flip_point(inputs, inputs > 4.5e-3) == pytest.approx(4.5e-3)
    assert aperture.flip_point(inputs[::-1], inputs[::-1] > -7.5e-3) == pytest.approx(-7.5e-3)


def test_flip_point_spans_a_chattering_edge():
    inputs = numpy.arange(10) * 1.0
    decisions = numpy.array([0, 0, 0, 1, 0, 1, 1, 1, 1, 1], dtype=bool)
    assert aperture.flip_point(inputs, decisions) == pytest.approx(3.5)


def test_flip_point_needs_a_change_the_right_way():
    inputs = numpy.arange(8) * 1.0
    with pytest.raises(ApertureError):
        aperture.flip_point(inputs, numpy.ones(8, dtype=bool))
    with pytest.raises(ApertureError):
        aperture.flip_point(inputs, inputs < 3.5)
    with pytest.raises(ApertureError):
        aperture.flip_point(inputs[:3], inputs[:3] > 1)


def test_transfer_of_three_codes():
    transfer = aperture.fit_transfer([-30, 0, 30], [-0.0945, 0.0030, 0.1005])
    assert transfer["lsb"] == pytest.approx(3.25e-3)
    assert transfer["offset"] == pytest.approx(0.003)
    assert transfer["low"] == pytest.approx(0.003 - 128 * 3.25e-3)
    assert transfer["high"] == pytest.approx(0.003 + 127 * 3.25e-3)
    with pytest.raises(ApertureError):
        aperture.fit_transfer([-30, 0, 30], [0.1, 0.0, -0.1])
    with pytest.raises(ApertureError):
        aperture.fit_transfer([0, 0], [0.0, 0.001])


def test_step_points_step_after_each_edge():
    points = aperture.step_points(60e-12, offsets=[-40e-12, 30e-12])
    rises = [time for (time, value), (_, after) in zip(points, points[1:]) if value < 0 < after]
    edges = aperture.CLOCK_START + 50e-12 + numpy.arange(2) * aperture.T
    assert numpy.allclose(numpy.array(rises) + aperture.STEP_EDGE / 2 - edges, [-40e-12, 30e-12])


def test_clock_edge_gives_the_rise():
    assert aperture.clock_edge(96e-12) == pytest.approx(160e-12)
    assert "pulse(0 1.2 1.0000e-09 1.6000e-10 1.6000e-10" in aperture.clock_sources(1.2, 96e-12)
    for rise in (0.0, -30e-12, aperture.T / 2):
        with pytest.raises(ApertureError):
            aperture.clock_edge(rise)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def test_flat_density_reads_the_band():
    frequency = numpy.logspace(5, 10.5, 111)
    density = 3e-9 * (1 + 1e6 / frequency)
    assert noise.flat_density(frequency, density) == pytest.approx(3e-9, rel=0.01)
    with pytest.raises(NoiseError):
        noise.flat_density(frequency[:20], density[:20])
    with pytest.raises(NoiseError):
        noise.flat_density(frequency, -density)


def test_sampled_noise_of_an_integrating_window():
    assert noise.sampled_noise(10e-9, 50e-12) == pytest.approx(1e-3)
    assert noise.sampled_noise(10e-9, 200e-12) == pytest.approx(0.5e-3)
    with pytest.raises(NoiseError):
        noise.sampled_noise(10e-9, 0.0)


def test_crossing_jitter_adds_in_quadrature():
    assert noise.crossing_jitter(0.4e-3, 0.1e9, bench=3e-12) == pytest.approx(5e-12)
    assert noise.crossing_jitter(0.0, 1e9) == pytest.approx(noise.BENCH_JITTER)
    with pytest.raises(NoiseError):
        noise.crossing_jitter(1e-3, 0.0)
    assert noise.clock_slope() == pytest.approx(0.8 / 60e-12)


def test_rise_time_of_the_last_edges():
    # trapezoid clock, 100 ps from 0 to 1.2 V, then a slower last edge
    time = numpy.arange(0.0, 6e-9, 1e-12)
    phase = time % 1.5e-9
    edge = numpy.where(time < 4.5e-9, 100e-12, 200e-12)
    wave = 1.2 * numpy.clip(numpy.minimum(phase / edge, (1.2e-9 - phase) / edge), 0.0, 1.0)
    assert noise.rise_time(time, wave, 1.2, 2) == pytest.approx(0.5 * (60e-12 + 120e-12), abs=1e-12)
    assert noise.rise_time(time, wave, 1.2, 1) == pytest.approx(120e-12, abs=1e-12)
    with pytest.raises(NoiseError):
        noise.rise_time(time, wave, 1.2, 5)
    with pytest.raises(NoiseError):
        noise.rise_time(time, 0.5 * wave, 1.2, 1)


# ----------------------------------------------------------------------------
# Threshold ramp
# ----------------------------------------------------------------------------
def test_windows_hold_every_expected_threshold():
    spans = aperture.windows((-30, 0, 30), 2.5e-3, 1e-3, ratio=(0.9, 1.6), reach=10e-3)
    assert numpy.array(spans) == pytest.approx(numpy.array([[-0.129, -0.0565], [-0.009, 0.011], [0.0585, 0.131]]))
    merged = aperture.windows((-3, 0, 3), 2.5e-3, 0.0, ratio=(0.9, 1.6), reach=10e-3)
    assert len(merged) == 1 and merged[0] == pytest.approx([-0.022, 0.022])


def test_ramp_crosses_each_window_at_its_step():
    spans = [[-0.12, -0.07], [-0.01, 0.01], [0.07, 0.12]]
    points = aperture.ramp_points(spans, 0.25, step=5e-3)
    times, values = numpy.array(points).T
    assert values[0] == 0.0 and values[-1] == pytest.approx(0.12 / 0.25)
    slopes = numpy.diff(values) / numpy.diff(times)
    slow = 5e-3 / 0.25 / aperture.T
    assert numpy.isclose(slopes, slow).sum() == 3
    assert numpy.all(slopes[2:] >= 0)
    with pytest.raises(ApertureError):
        aperture.ramp_points(spans, 0.0)


# ----------------------------------------------------------------------------
# Threshold frames
# ----------------------------------------------------------------------------
class RampBench:
    """Writes the table of a ramp through three thresholds on both phases, where every slicer
    pulls the input towards its own threshold by kick from 10 ps to T/4 after its clock edge."""

    def __init__(self, folder, thresholds=(-0.1, 0.0, 0.1), kick=5e-3, drop=None):
        self.folder, self.thresholds, self.kick, self.drop = folder, numpy.array(thresholds), kick, drop
        self.corner = type("Corner", (), {"vdd": 1.2})()

    def preamble(self):
        return ""


    def run(self, name, deck):
        assert name == "dac_in_situ" and "xso2" in deck
        T, start = aperture.T, aperture.CLOCK_START
        time = numpy.arange(0.0, start + 330 * T, 5e-12)
        ramp = numpy.clip((time - start - aperture.RAMP_SETTLE * T) / T * 1e-3 - 0.15, -0.15, 0.15)
        clock = ((time - start) % T < T / 2) & (time >= start)
        columns = {"v(clk)": 1.2 * clock, "v(clkb)": 1.2 * (~clock & (time >= start)), "input": ramp.copy()}
        for phase, delay in (("e", 0.0), ("o", T / 2)):
            since = (time - start - delay) % T
            edge = time - since
            sampled = numpy.interp(edge, time, ramp)
            kicked = (since > 10e-12) & (since < T / 4) & (edge >= start)
            pull = numpy.sign(sampled[:, None] - self.thresholds[None, :]).sum(axis=1)
            columns["input"] -= numpy.where(kicked, self.kick * pull, 0.0)
            for index, threshold in enumerate(self.thresholds):
                columns[f"v(q{phase}{index})"] = 1.2 * (sampled > threshold)
        if self.drop:
            del columns[self.drop]
        names = ["time", *columns]
        table = numpy.column_stack([time, *columns.values()])
        numpy.savetxt(self.folder / "thresholds.txt", table, header=" ".join(names), comments="")
        return {}, ""


def test_threshold_frames_before_and_after_the_kickback(tmp_path):
    guide = {"lsb": 2.5e-3, "offset": 0.0}
    transfer = aperture.thresholds(RampBench(tmp_path), 6, guide, 0.3, 20e-12, 96e-12)
    assert transfer["thresholds"] == pytest.approx([-0.1, 0.0, 0.1], abs=0.6e-3)
    assert transfer["lsb"] == pytest.approx(0.2 / 60, rel=0.01)

    # Two other slicers pull an outer threshold 10 mV inwards at the aperture.
    inside = transfer["aperture_frame"]
    assert inside["thresholds"] == pytest.approx([-0.09, 0.0, 0.09], abs=0.6e-3)
    assert inside["lsb"] == pytest.approx(0.18 / 60, rel=0.01)


def test_threshold_ramp_needs_both_phases(tmp_path):
    with pytest.raises(ApertureError, match="v\\(clkb\\)"):
        aperture.thresholds(RampBench(tmp_path, drop="v(clkb)"), 6, {"lsb": 2.5e-3, "offset": 0.0}, 0.3, 20e-12, 96e-12)
    with pytest.raises(ApertureError, match="v\\(qo1\\)"):
        aperture.thresholds(RampBench(tmp_path, drop="v(qo1)"), 6, {"lsb": 2.5e-3, "offset": 0.0}, 0.3, 20e-12, 96e-12)
