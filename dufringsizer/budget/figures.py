"""Figures of the noise budget for doc/budget: tables and two plots from the last runs.

    make budget            measures and sizes (build/budget/budget.json and the run folders)
    make budget-trnoise    the transient comparisons (build/budget/trnoise_*.json)
    make amplifier-line    the amplifier line against the one-cycle transient (build/budget/line_check.json)
    make clocked-noise     the clocked noise runs (build/budget/clocked_*.json)
    make budget-report     writes doc/budget/figures.md, lines.png and densities.png from them

Every figure names the command and the date of the run that made it.
"""
import datetime
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

from dufringsizer import runner
from dufringsizer.budget import benches, lines, report, sizing
from dufringsizer.budget.benches import BenchError, Capacitors

DOC = report.ROOT / "doc" / "budget"
FIGURE_SIZE = (6.4, 3.6)


def load(path=benches.BUILD / "budget.json"):
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} not found; run make budget first")
    data = json.loads(path.read_text())
    capacitors = Capacitors(**data["capacitors"])
    measured = {name: lines.Measured(**values) for name, values in data["measured"].items()}
    return sizing.Round(capacitors, measured, data["lines"], 0.0, data.get("seconds", {})), path


def made(path):
    return datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc).strftime(
        "%Y-%m-%d %H:%M UTC")


def lines_png(round_, path, limit_uvrms):
    """Each line's rms at every point, stacked as powers, with the sizing target and the limit."""
    names = list(round_.lines)
    figure, axes = pyplot.subplots(figsize=(8.4, 3.6))
    bottom = numpy.zeros(len(names))
    for key, title in lines.LINES:
        power = numpy.array([round_.lines[name][key] for name in names]) * 1e12
        axes.bar(names, power, bottom=bottom, label=title, width=0.7)
        bottom += power
    for value, style, label in ((sizing.SIZING_TARGET_UVRMS, "--", "sizing target"),
                                (limit_uvrms, "-", "noise row")):
        axes.axhline(value ** 2, color="k", ls=style, lw=0.8)
        axes.text(len(names) - 0.5, value ** 2, f" {label} {value:g} uVrms", fontsize=7, va="bottom", ha="right")
    transients = transient_totals()
    for index, name in enumerate(names):
        for k, value in enumerate(transients.get(name, [])):
            axes.plot(index, value, "kD", ms=4, label="transient, trrandom sources" if (index, k) == (
                names.index(next(n for n in names if n in transients)), 0) else None)
    axes.set_ylabel("in-band power (uVrms^2)")
    axes.set_title(f"noise budget lines, {sizing.describe(round_.capacitors)}", fontsize=8)
    axes.tick_params(axis="x", labelsize=7, rotation=30)
    axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    top = max([1.25 * limit_uvrms ** 2] + [1.1 * v for values in transients.values() for v in values])
    axes.set_ylim(0, top)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def transient_totals():
    """In-band power (uVrms^2) of each all-source transient comparison, by point."""
    from dufringsizer.model import load_loop

    osr = load_loop(report.ROOT / "design" / "integrator1.toml").osr
    totals = {}
    for path in sorted(benches.BUILD.glob("trnoise_*.json")):
        result = json.loads(path.read_text())
        if not result.get("only"):
            totals.setdefault(result["point"], []).append(result["transient_uvrms"] ** 2 / osr)
    return totals


def densities_png(round_, points, path):
    """Phi1 and reset noise densities of each point, referred to the input, with the CDS weight."""
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    for name, colour in zip(points, ("C0", "C3")):
        m = round_.measured[name]
        for deck, scale, style, label in (("phi1", 1 / m.h_in, "-", "phi1 (Ci, over the input transfer)"),
                                          ("reset", m.g, "--", "reset (C_C, times g)")):
            vectors = runner.read_raw(benches.BUILD / name / f"{deck}_noise.raw")
            frequency = vectors["frequency"]
            axes.loglog(frequency, vectors["onoise_spectrum"] * scale * 1e9, color=colour, ls=style, lw=1.0,
                        label=f"{name} {label}")
    frequency = numpy.logspace(3, 11, 400)
    twin = axes.twinx()
    twin.semilogx(frequency, benches.cds_weight(frequency), color="gray", lw=0.8)
    twin.set_ylabel("CDS weight", color="gray", fontsize=8)
    twin.set_ylim(0, 1.05)
    axes.axvline(benches.FS_HZ / 3, color="gray", lw=0.5, ls=":")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred density (nV/rtHz)")
    axes.set_ylim(1e-3, 1e5)
    axes.set_title("static .noise of the two configurations, both halves", fontsize=8)
    axes.legend(fontsize=6, loc="upper right")
    axes.grid(True, which="major", lw=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def trnoise_rows():
    rows = []
    for path in sorted(benches.BUILD.glob("trnoise_*.json")):
        result = json.loads(path.read_text())
        if result.get("kind") != "trrandom" or "two_sigma_db" not in result:
            raise BenchError(f"{path} is not a record of the seeded trrandom check; rerun make budget-trnoise")
        what = result.get("only") or "all sources"
        first = result.get("first_seed", 1)
        seeds = f"{first} to {first + result['seeds'] - 1}"
        rows.append(f"| {result['point']} | {what} | {seeds} | {result['transient_uvrms']:.1f} | "
                    f"{result['budget_uvrms']:.1f} | {result['difference_db']:+.2f} | "
                    f"{result['two_sigma_db']:.2f} | {result['residue_uvrms']:.1f} | "
                    f"{'passes' if result['passes'] else 'fails'} | {result['seconds']:.1f} | {made(path)} |")
    if not rows:
        return "No transient comparison has been run (make budget-trnoise).\n"
    head = ("| Point | Sources | Seeds | Transient (uVrms a cycle) | Budget (uVrms a cycle) | Difference (dB) "
            "| 2 sigma of the scatter (dB) | Summing-node residue (uVrms) | Within 1.5 dB | Slowest run (s) | Run |\n"
            "|---|---|---|---|---|---|---|---|---|---|---|\n")
    return head + "\n".join(rows) + "\n"


def line_check_rows(path=benches.BUILD / "line_check.json"):
    path = Path(path)
    if not path.exists():
        return "No amplifier-line check has been run (make amplifier-line).\n"
    results = json.loads(path.read_text())
    head = ("| Point | Stage 3 held, p / n (uA) | Last mV entered (ns) | Amplifier line, final approach / static "
            "(uVrms in band) | Transient (uVrms a cycle) | C_C, amplifier and CMFB lines (uVrms a cycle) "
            "| Difference (dB) | 2 sigma (dB) | Static lines' difference (dB) | Within 1.5 dB |\n"
            + "|---" * 10 + "|\n")
    rows = [f"| {row['point']} | {row['held_current_ua'][0]:+.2f} / {row['held_current_ua'][1]:+.2f} "
            f"| {row['enter_ns']:.2f} | {row['amplifier_uvrms']:.1f} / {row['static_amplifier_uvrms']:.1f} "
            f"| {row['transient_uvrms']:.1f} | {row['tool_uvrms']:.1f} | {row['difference_db']:+.2f} "
            f"| {row['two_sigma_db']:.2f} | {row['static_difference_db']:+.2f} | "
            f"{'yes' if row['passes'] else 'no'} |" for row in results]
    seeds = f"{results[0]['first_seed']} to {results[0]['first_seed'] + results[0]['seeds'] - 1}"
    return head + "\n".join(rows) + f"\n\nSeeds {seeds} at each point, run of {made(path)}.\n"


def line_check_png(path, out):
    """Transient, final-approach and static figures of the amplifier-line check at each point."""
    results = json.loads(Path(path).read_text())
    names = [row["point"] for row in results]
    positions = numpy.arange(len(names))
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    transient = numpy.array([row["transient_uvrms"] for row in results])
    spread = numpy.array([row["two_sigma_db"] for row in results])
    low, high = transient * 10 ** (-spread / 20), transient * 10 ** (spread / 20)
    axes.errorbar(positions, transient, yerr=[transient - low, high - transient], fmt="o", color="k", ms=4,
                  capsize=2, label="one-cycle transient, core alone (2 sigma)")
    axes.plot(positions, [row["tool_uvrms"] for row in results], "s", color="C0", ms=5,
              label="C_C, final-approach amplifier and CMFB lines")
    axes.plot(positions, [row["static_uvrms"] for row in results], "v", color="C3", ms=5,
              label="the same with the static amplifier line")
    axes.set_yscale("log")
    top = max(max(row["tool_uvrms"], row["transient_uvrms"]) for row in results)
    axes.set_ylim(top=6 * top)
    axes.set_xticks(positions, names, rotation=30, fontsize=7)
    axes.set_ylabel("input-referred, uVrms a cycle")
    axes.set_title("amplifier line against the one-cycle transient", fontsize=8)
    axes.legend(fontsize=6, loc="upper left", ncol=2)
    axes.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    pyplot.close(figure)


def clocked_rows():
    rows = []
    for path in sorted(benches.BUILD.glob("clocked_*.json")):
        result = json.loads(path.read_text())
        first = result["first_seed"]
        rows.append(f"| {result['point']} | {first} to {first + result['seeds'] - 1} | {result['cycles']} "
                    f"| {result['samples']} | {result['first_uvrms']:.1f} | {result['clocked_uvrms']:.1f} "
                    f"| {result['clocked_in_band_uvrms']:.1f} | {result['budget_uvrms']:.1f} "
                    f"| {result['clocked_difference_db']:+.2f} | {result['two_sigma_db']:.2f} "
                    f"| {result['lag1']:+.2f} | {result['seconds_per_cycle']:.1f} | {made(path)} |")
    if not rows:
        return "No clocked noise run has been made (make clocked-noise).\n"
    head = ("| Point | Seeds | Cycles | Later-cycle samples | First cycle (uVrms a cycle) "
            "| Later cycles (uVrms a cycle) | Later cycles (uVrms in band) | Budget (uVrms a cycle) "
            "| Difference (dB) | 2 sigma (dB) | Lag-1 correlation | Seconds a cycle | Run |\n"
            + "|---" * 13 + "|\n")
    return head + "\n".join(rows) + "\n"


def seconds_table(round_):
    """Seconds per ngspice run of each deck over the points, as measured by the budget run."""
    if not round_.seconds_per_deck:
        raise BenchError("the budget record holds no run times")
    rows = ["| Deck | Analyses | Least (s) | Mean (s) | Most (s) |", "|---|---|---|---|---|"]
    analyses = {"switches": "one .ac, eight .noise", "phi1": "two .noise, .op, three .ac, two .ac sweeps",
                "reset": "one .noise, .op, one .ac", "transient": "one reset and one phi1, silent",
                "held": "the phi1 deck with stage 3 held"}
    for deck, what in analyses.items():
        values = [row[deck] for row in round_.seconds_per_deck.values()]
        rows.append(f"| {deck} | {what} | {min(values):.2f} | {sum(values) / len(values):.2f} | {max(values):.2f} |")
    return "\n".join(rows)


def write(doc=DOC):
    from dufringsizer.model import load_loop

    round_, record = load()
    limit = report.noise_limit()
    osr = load_loop(report.ROOT / "design" / "integrator1.toml").osr
    doc.mkdir(parents=True, exist_ok=True)
    lines_png(round_, doc / "lines.png", limit)
    points = [round_.worst] + (["tt_27"] if round_.worst != "tt_27" else [])
    densities_png(round_, points, doc / "densities.png")
    if (benches.BUILD / "line_check.json").exists():
        line_check_png(benches.BUILD / "line_check.json", doc / "line_check.png")
    text = [
        "# Noise budget figures",
        "",
        "Generated by `make budget-report` (dufringsizer/budget/figures.py) from the runs of `make budget` "
        f"({made(record)}) and `make budget-trnoise`. Do not edit by hand.",
        "",
        f"Capacitors a half: {sizing.describe(round_.capacitors)}, "
        f"{sizing.capacitance_a_half(round_.capacitors) * 1e12:.2f} pF in all.",
        "",
        "![budget lines at the nine points](lines.png)",
        "",
        "## Lines at the worst point and at tt, 27 C",
        "",
        report.table(round_, limit, osr),
        "",
        "## Every point",
        "",
        report.points_table(round_, osr),
        "",
        "![phi1 and reset noise densities](densities.png)",
        "",
        "## Seconds per ngspice run",
        "",
        f"One thread a run, {len(round_.seconds_per_deck)} points run side by side on this machine's "
        "cores by the budget run.",
        "",
        seconds_table(round_),
        "",
        "## Transient with the trrandom sources",
        "",
        trnoise_rows(),
        "",
        "## Amplifier line against the one-cycle transient, core source alone",
        "",
        "![amplifier line against the one-cycle transient](line_check.png)",
        "",
        line_check_rows(),
        "",
        "## Clocked runs",
        "",
        clocked_rows(),
    ]
    (doc / "figures.md").write_text("\n".join(text))
    return doc / "figures.md"


def main():
    try:
        path = write()
    except BenchError as error:
        print(f"budget report: {error}", file=sys.stderr)
        return 2
    print(f"written {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
