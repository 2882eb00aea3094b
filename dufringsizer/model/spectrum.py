import math

import numpy

from dufringsizer.model.loop import ModelError

# A Kaiser window with beta = 20 leaks less than -166 dB beyond 8 bins of a tone, so neither
# the tone nor the shaped noise above the band reaches the in-band floor.
WINDOW_BETA = 20.0
LOBE_BINS = 8


def window(samples):
    return numpy.kaiser(samples + 1, WINDOW_BETA)[:-1]


def power_spectrum(x):
    """One-sided power in each FFT bin, in the square of the signal's unit."""
    x = numpy.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 4 * LOBE_BINS:
        raise ModelError(f"a spectrum needs a record of at least {4 * LOBE_BINS} samples")
    if not numpy.all(numpy.isfinite(x)):
        raise ModelError("the record holds a value that is not a finite number")
    w = window(x.size)
    power = 2.0 * numpy.abs(numpy.fft.rfft(x * w)) ** 2 / (x.size * numpy.sum(w**2))
    power[0] /= 2.0
    return power


def band_edge(samples, osr):
    return int(math.floor(samples / (2.0 * osr)))


def in_band(x, fin_bin, osr):
    """Signal and in-band noise of a record with a tone at fin_bin."""
    power = power_spectrum(x)
    last = band_edge(len(x), osr)
    if fin_bin - LOBE_BINS <= LOBE_BINS or fin_bin + LOBE_BINS > last:
        raise ModelError(f"the tone at bin {fin_bin} must lie {LOBE_BINS} bins clear of DC "
                         f"and of the band edge at bin {last}")
    signal = power[fin_bin - LOBE_BINS:fin_bin + LOBE_BINS + 1].sum()
    band = power[LOBE_BINS + 1:last + 1].sum()
    noise = band - signal
    if not noise > 0.0:
        raise ModelError("the in-band noise is not a positive number")
    return {
        "signal": float(signal),
        "noise": float(noise),
        "sndr_db": float(10.0 * math.log10(signal / noise)),
        "noise_dbfs": float(10.0 * math.log10(noise / 0.5)),
    }


def noise_slope(x, fin_bin, osrs):
    """Least-squares slope of the in-band noise in dB per doubling of OSR."""
    if len(osrs) < 2 or len(set(osrs)) != len(osrs):
        raise ModelError("a slope needs at least two different OSRs")
    noise = [10.0 * math.log10(in_band(x, fin_bin, osr)["noise"]) for osr in osrs]
    slope, _ = numpy.polyfit(numpy.log2(osrs), noise, 1)
    return float(slope), noise
