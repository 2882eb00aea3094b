import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

from dufringsizer import ringamp

OUT = ringamp.ROOT / "doc" / "ringamp_step.png"
CM_OUT = ringamp.ROOT / "doc" / "ringamp_cm.png"
WINDOW_NS = (0.0, 60.0)  # after the phi1 edge
ERROR_LIMIT_MV = 25.0  # the overshoot peaks run off the top
SAMPLE_NS = 9.0


def steps(build, points=ringamp.POINTS):
    """Time after the phi1 edge (ns) and the differential error against the last value (mV) of each point."""
    result = {}
    for point in points:
        time_ns, vectors, edge = ringamp.step_waveform(Path(build) / point[0] / "step.txt")
        differential = vectors["outp"] - vectors["outn"]
        ringamp.confirm_step(ringamp.step_level(time_ns, differential, edge))
        result[point[0]] = (time_ns - edge, (differential - differential[-1]) * 1e3)
    return result


def save(figure, out):
    figure.tight_layout()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    pyplot.close(figure)
    return out


def style(name):
    """Solid lines for the tt and ss points in step, dashed for ff and the crossed points."""
    return "-" if name.startswith(("tt", "ss")) and "res" not in name else "--"


def plot(build, out):
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6))
    for name, (time_ns, error_mv) in steps(build).items():
        axes.plot(time_ns, error_mv, style(name), lw=0.9, label=name)
    axes.axhspan(-ringamp.SETTLE_BAND_MV, ringamp.SETTLE_BAND_MV, color="0.85")
    axes.axvline(SAMPLE_NS, color="k", lw=0.8)
    axes.text(SAMPLE_NS, ERROR_LIMIT_MV * 0.9, " 9 ns", fontsize=7)
    axes.set_xlim(*WINDOW_NS)
    axes.set_ylim(-ERROR_LIMIT_MV, ERROR_LIMIT_MV)
    axes.set_xlabel("time after the phi1 edge (ns)")
    axes.set_ylabel("vd against its value at 200 ns (mV)")
    axes.legend(fontsize=6, ncol=2, loc="lower right")
    axes.grid(lw=0.3)
    return save(figure, out)


def common_modes(build, points=ringamp.POINTS):
    """Output common mode against vcm (mV) at the end of each phi1 of both common-mode runs of each point."""
    return {run: {point[0]: ringamp.cm_errors(Path(build) / point[0] / f"cm_{run}.txt") for point in points}
            for run in ringamp.CM_RUNS}


def plot_cm(build, out):
    runs = common_modes(build)
    figure, panels = pyplot.subplots(1, len(runs), figsize=(7.2, 3.2), sharey=True)
    for axes, (run, points) in zip(panels, runs.items()):
        for name, errors in points.items():
            axes.plot(range(len(errors)), errors, style(name), marker=".", ms=3, lw=0.8, label=name)
        axes.axhspan(-ringamp.CM_STEADY_MAX_MV, ringamp.CM_STEADY_MAX_MV, color="0.88")
        axes.axvline(ringamp.CM_FIT_FROM - 0.5, color="k", lw=0.6)
        axes.set_title(f"{run} run", fontsize=8)
        axes.set_xticks(range(0, ringamp.CM_CYCLES, 3))
        axes.set_xlabel("cycle (fitted from the line on)", fontsize=8)
        axes.grid(lw=0.3)
    panels[0].set_ylabel("output common mode against vcm (mV)", fontsize=8)
    panels[-1].legend(fontsize=5.5, ncol=2, loc="lower left")
    return save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dufringsizer.ringamp_figure")
    parser.add_argument("--build", default=str(ringamp.BUILD), help="run folder of a sizing run")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--cm-out", default=str(CM_OUT))
    arguments = parser.parse_args(argv)
    try:
        print(plot(arguments.build, arguments.out))
        print(plot_cm(arguments.build, arguments.cm_out))
    except ringamp.BenchError as error:
        print(f"ringamp_figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
