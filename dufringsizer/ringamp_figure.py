import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

from dufringsizer import clocked, ringamp

OUT = ringamp.ROOT / "doc" / "ringamp_step.png"
CM_OUT = ringamp.ROOT / "doc" / "ringamp_cm.png"
CLOCKED_OUT = ringamp.ROOT / "doc" / "ringamp_clocked.png"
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


def long_resets(build, points=ringamp.POINTS):
    """Time after the twin's long reset closes (ns) and the differential core input against its settled value (mV)."""
    _, charges = clocked.read_steps()
    twin = clocked.twin_schedule(charges)
    start = twin.phi1_falls()[-1]
    result = {}
    for point in points:
        time_ns, vectors = clocked.read(Path(build) / point[0] / "clocked_twin.txt")
        clocked.confirm_edges(time_ns, vectors, twin, point[0])
        core = vectors["ap"] - vectors["an"]
        inside = time_ns >= start
        settled = clocked.at(time_ns, core, clocked.SETTLED_NS)
        result[point[0]] = (time_ns[inside] - start, 1e3 * (core[inside] - settled))
    return result


def plot_clocked(build, out):
    path = Path(build) / "results.json"
    try:
        records = {row["point"]: row for row in json.loads(path.read_text())}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ringamp.BenchError(f"{path} is not a sizing record: {error}") from None
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(7.6, 3.2))
    for name, (time_ns, core_mv) in long_resets(build).items():
        left.plot(time_ns, core_mv, style(name), lw=0.7, label=name)
        memory = records.get(name, {}).get("memory_mv")
        if memory is None:
            raise ringamp.BenchError(f"{build}/results.json holds no memory of {name}")
        right.plot(range(1, len(memory) + 1), memory, style(name), marker=".", ms=3, lw=0.8, label=name)
    left.set_xlim(0, clocked.STRETCH_NS)
    left.set_xlabel("time after a full-scale phi1 (ns)", fontsize=8)
    left.set_ylabel("core input, differential, against DC reset (mV)", fontsize=8)
    left.set_title("long reset", fontsize=8)
    right.set_xlabel("cycle of the step table", fontsize=8)
    right.set_xticks(range(1, len(memory) + 1, 3))
    right.set_ylabel("phi1 charge against a settled start (mV)", fontsize=8)
    right.set_title("memory", fontsize=8)
    for axes in (left, right):
        axes.grid(lw=0.3)
    right.legend(fontsize=5.5, ncol=2, loc="lower right")
    return save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dufringsizer.ringamp_figure")
    parser.add_argument("--build", default=str(ringamp.BUILD), help="run folder of a sizing run")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--cm-out", default=str(CM_OUT))
    parser.add_argument("--clocked-out", default=str(CLOCKED_OUT))
    arguments = parser.parse_args(argv)
    try:
        print(plot(arguments.build, arguments.out))
        print(plot_cm(arguments.build, arguments.cm_out))
        print(plot_clocked(arguments.build, arguments.clocked_out))
    except ringamp.BenchError as error:
        print(f"ringamp_figure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
