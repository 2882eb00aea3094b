import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

from dufringsizer.model import spectrum

FIGURE_SIZE = (6.4, 3.6)


def spectrum_png(result, transfer, path, title):
    """Output spectrum in dBFS with the quantization noise that |NTF|^2 predicts."""
    loop = result.loop
    samples = len(result.v)
    power = spectrum.power_spectrum(result.v)
    frequency = numpy.arange(power.size) * loop.fs_hz / samples
    expected = (2.0 / loop.levels) ** 2 / 12.0 * 2.0 / samples
    ntf = numpy.abs(transfer.evaluate("ntf", frequency[1:] / loop.fs_hz)) ** 2 * expected

    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    axes.semilogx(frequency[1:] / 1e6, 10 * numpy.log10(power[1:] / 0.5), lw=0.5, label="model output")
    axes.semilogx(frequency[1:] / 1e6, 10 * numpy.log10(ntf / 0.5), lw=1.0, color="k", ls="--",
                  label=r"$|NTF|^2\,\Delta^2/12$ per bin")
    axes.axvline(loop.band_hz / 1e6, color="gray", lw=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power per bin (dBFS)")
    axes.set_ylim(-200, 10)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def step_png(rows, path, title, limit_v):
    """Largest phi1 step against input frequency, one line a candidate."""
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    for label, frequency_hz, step_v in rows:
        axes.plot(numpy.asarray(frequency_hz) / 1e6, step_v, marker=".", lw=1.0, label=label)
    axes.axhline(limit_v, color="k", lw=0.8, ls="--")
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("largest phi1 step (V, differential)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
