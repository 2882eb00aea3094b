import math

import numpy
import pytest

from dufringsizer.model import ModelError, spectrum

SAMPLES = 2**14


def tone(bin_, amplitude, samples=SAMPLES):
    return amplitude * numpy.sin(2 * math.pi * bin_ * numpy.arange(samples) / samples + 0.3)


def test_tone_power():
    power = spectrum.power_spectrum(tone(101, 0.5))
    assert power[101 - 8:101 + 9].sum() == pytest.approx(0.125, rel=1e-6)


def test_white_noise_power_in_band():
    # white noise of variance s^2 leaves s^2 / OSR in the band
    noise = numpy.random.default_rng(5).normal(0.0, 1e-3, SAMPLES)
    power = spectrum.power_spectrum(noise)
    assert power[:spectrum.band_edge(SAMPLES, 8) + 1].sum() == pytest.approx(1e-6 / 8, rel=0.1)


def test_sndr_against_hand_figure():
    # 0.5 FS tone over white noise of 1e-4 FS rms at OSR 8: 0.125 / (1e-8 / 8) = 1e8, 80 dB
    noise = numpy.random.default_rng(7).normal(0.0, 1e-4, SAMPLES)
    figures = spectrum.in_band(tone(101, 0.5) + noise, 101, 8)
    assert figures["sndr_db"] == pytest.approx(80.0, abs=0.3)


def test_no_leakage_of_a_strong_out_of_band_tone():
    # a 0.9 FS tone above the band must not lift a floor 170 dB below it
    floor = numpy.random.default_rng(3).normal(0.0, 1e-8, SAMPLES)
    quiet = spectrum.in_band(tone(101, 1e-3) + floor, 101, 8)["noise"]
    loud = spectrum.in_band(tone(101, 1e-3) + floor + tone(4001, 0.9), 101, 8)["noise"]
    assert loud == pytest.approx(quiet, rel=0.05)


@pytest.mark.parametrize("bin_", [16, 505])
def test_tone_too_close_to_dc_or_band_edge(bin_):
    with pytest.raises(ModelError, match="clear of DC"):
        spectrum.in_band(tone(bin_, 0.5), bin_, 16)


def test_tone_whose_lobe_reaches_the_limits_is_accepted():
    # at OSR 16 the band ends at bin 512
    assert spectrum.in_band(tone(17, 0.5) + tone(501, 1e-6), 17, 16)["sndr_db"] > 100
    assert spectrum.in_band(tone(504, 0.5) + tone(301, 1e-6), 504, 16)["sndr_db"] > 100


@pytest.mark.parametrize("record, message", [
    (numpy.array([1.0, numpy.nan] * 64), "not a finite number"),
    (numpy.zeros(31), "at least"),
])
def test_garbled_record_fails(record, message):
    with pytest.raises(ModelError, match=message):
        spectrum.power_spectrum(record)


def test_silent_record_fails():
    with pytest.raises(ModelError, match="not a positive number"):
        spectrum.in_band(tone(101, 0.5), 101, 16)


def test_slope_needs_two_osrs():
    with pytest.raises(ModelError, match="two different"):
        spectrum.noise_slope(tone(101, 0.5), 101, [8, 8])


def test_shortest_record():
    assert spectrum.power_spectrum(numpy.ones(32)).size == 17
