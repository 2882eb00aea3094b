import argparse
import math
from pathlib import Path

import numpy

from dufringsizer.cli import DESIGN, ROOT, VARIANTS
from dufringsizer.model import FirstIntegrator, Stimulus, load_loop, plot, simulate, spectrum, transfer
from dufringsizer.model import coefficients as study

SEEDS = (1, 2, 3, 4, 5)
TEXTBOOK_TONES = (60e3, 183e3, 500e3, 1e6)
COMMAND = "make model-report"


def sndr(result):
    return spectrum.in_band(result.v, result.fin_bin, result.loop.osr)["sndr_db"]


def table(header, rows):
    def line(cells):
        return "| " + " | ".join(str(cell).replace("|", "\\|") for cell in cells) + " |"

    return "\n".join([line(header), "|" + "---|" * len(header)] + [line(row) for row in rows]) + "\n"


def loop_figures(loop):
    result = simulate(loop, Stimulus())
    figures = spectrum.in_band(result.v, result.fin_bin, loop.osr)
    swings = result.swings()
    rows = [
        ("SNDR, ideal blocks", f"{figures['sndr_db']:.2f} dB"),
        ("in-band noise", f"{figures['noise_dbfs']:.1f} dBFS"),
        ("max |o1|, max |o2|, max |y|",
         f"{swings['max_o1_fs']:.3f}, {swings['max_o2_fs']:.3f}, {swings['max_y_fs']:.3f} FS"),
        ("largest phi1 step from the reset point", f"{swings['phi1_step_v']:.3f} V"),
        ("largest change of o1 between phases", f"{swings['o1_change_v']:.3f} V"),
    ]
    return result, table(("figure", f"{result.fin_hz / 1e3:.2f} kHz, -4.32 dBFS"), rows)


def textbook(loop):
    hand = 6.02 * loop.bits + 1.76 + 10 * math.log10((2 * loop.order + 1) / math.pi ** (2 * loop.order)) \
        + (2 * loop.order + 1) * 10 * math.log10(loop.osr) - 4.32
    rows = []
    for fin in TEXTBOOK_TONES:
        result = simulate(loop, Stimulus(fin_hz=fin))
        rows.append((f"{result.fin_hz / 1e3:.1f}", f"{sndr(result):.2f}", f"{hand:.2f}"))
    return table(("input kHz", "model SQNR dB", "textbook dB"), rows)


def slopes(loop):
    rows = []
    for label, k4 in (("with QNS coupling (k4 = 2)", 2.0), ("without (k4 = 0)", 0.0)):
        result = simulate(loop.replace(k4=k4), Stimulus(fin_hz=100e3))
        slope, noise = spectrum.noise_slope(result.v, result.fin_bin, [8, 16, 32, 64])
        rows.append((label, *(f"{value:.1f}" for value in noise), f"{slope:.2f}"))
    return table(("loop", "OSR 8 dBFS", "16", "32", "64", "dB per doubling"), rows)


def dwa(loop):
    cases = [
        ("DAC1 1%", dict(mismatch=0.01)),
        ("DAC1, DAC2 and QNS 1%", dict(mismatch=0.01, dac2_mismatch=0.01, qns_mismatch=0.01)),
    ]
    rows = []
    for label, mismatch in cases:
        for switch in (True, False):
            values = [sndr(simulate(loop, Stimulus(dwa=switch, seed=seed, **mismatch))) for seed in SEEDS]
            rows.append((label, "on" if switch else "off", *(f"{value:.1f}" for value in values)))
    values = [sndr(simulate(loop, Stimulus(qns_mismatch=0.01, seed=seed))) for seed in SEEDS]
    rows.append(("QNS 1% alone", "-", *(f"{value:.1f}" for value in values)))
    for sigma in (0.01, 0.003, 0.001):
        values = [sndr(simulate(loop, Stimulus(dac2_mismatch=sigma, seed=seed))) for seed in SEEDS]
        rows.append((f"DAC2 {sigma * 100:g}% alone", "-", *(f"{value:.1f}" for value in values)))
    return table(("mismatch", "DWA", *(f"seed {seed}" for seed in SEEDS)), rows)


def non_idealities(loop):
    cases = [
        ("ideal", FirstIntegrator()),
        *((f"gain {gain} dB", FirstIntegrator(gain_db=gain)) for gain in (20, 30, 40, 55)),
        *((f"settling error {error * 100:g}%", FirstIntegrator(settling_error=error)) for error in (0.001, 0.01, 0.05)),
        *((f"dead zone {zone * 1e3:g} mV", FirstIntegrator(dead_zone_v=zone)) for zone in (0.1e-3, 0.3e-3, 1e-3, 3e-3)),
        *((f"noise {noise} uVrms", FirstIntegrator(noise_uvrms=noise)) for noise in (30.0, 60.0)),
    ]
    rows = []
    for label, integrator in cases:
        result = simulate(loop, Stimulus(), integrator)
        figures = spectrum.in_band(result.v, result.fin_bin, loop.osr)
        rows.append((label, f"{figures['sndr_db']:.1f}", f"{figures['noise_dbfs']:.1f}"))
    return table(("first integrator", "SNDR dB", "in-band noise dBFS"), rows)


def dac1_gain(loop, case):
    rows = []
    for label, trial in (("Cs = 32 Cu", loop), ("Cs = 31 Cu, the plan's first cut", load_loop(case))):
        candidate = study.evaluate(trial)
        rows.append((label, f"{trial.dac1_gain:.4f}", f"{candidate.max_o1_fs:.3f}", f"{candidate.phi1_step_v:.3f}",
                     f"{candidate.worst_sqnr_db:.1f}"))
    return table(("capacitors", "DAC1 gain", "max |o1| FS", "phi1 step V", "worst SQNR dB"), rows)


def amplitudes(loop):
    rows = []
    for amplitude in (-6.0, -4.32, -4.0, -3.5, -3.0, -2.0):
        candidate = study.evaluate(loop, amplitude_dbfs=amplitude)
        rows.append((f"{amplitude:g}", f"{candidate.phi1_step_v:.3f}", f"{candidate.step_fin_hz / 1e6:.2f}",
                     f"{candidate.max_o2_fs:.3f}", f"{candidate.worst_sqnr_db:.1f}", candidate.overloads))
    return table(("input dBFS", "phi1 step V", "at MHz", "max |o2| FS", "worst SQNR dB", "overloads"), rows)


def stf_out_of_band(loop):
    rows = []
    for u_instant in (0.0, 0.5):
        derived = transfer.derive(loop.replace(u_instant=u_instant))
        gains = numpy.abs(derived.evaluate("stf", [loop.band_hz / loop.fs_hz, 0.25, 0.5]))
        rows.append((f"n{u_instant:+g}", transfer.text(derived.stf),
                     *(f"{20 * math.log10(gain):.1f}" for gain in gains)))
    return table(("u at", "STF", "band edge dB", "fs/4 dB", "fs/2 dB"), rows)


def coefficient_table(candidates, chosen):
    rows = []
    for c in candidates:
        rows.append((f"{c.k1:g}", f"{c.k5:g}", f"n{c.u_instant:+g}", f"{c.max_o1_fs:.3f}", f"{c.max_o2_fs:.3f}",
                     f"{c.phi1_step_v:.3f}", f"{c.worst_sqnr_db:.1f}",
                     "chosen" if c == chosen else ("; ".join(study.misses(c)) or "meets bounds")))
    return table(("k1", "k5", "u at", "max |o1| FS", "max |o2| FS", "phi1 step V", "worst SQNR dB", "result"),
                 rows)


def variant():
    loop = load_loop(VARIANTS / "second_order_4bit.toml")
    result = simulate(loop, Stimulus())
    return (f"{loop.bits}-bit, order {loop.order}, OSR {loop.osr:g}, fs {loop.fs_hz / 1e6:g} MHz: "
            f"SNDR {sndr(result):.1f} dB at -4.32 dBFS, {result.fin_hz / 1e3:.1f} kHz\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures and plots of the behavioural model notes")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "model")
    arguments = parser.parse_args(argv)
    out = arguments.out
    out.mkdir(parents=True, exist_ok=True)

    loop = load_loop(DESIGN)
    derived = transfer.check_ntf(loop)
    candidates = study.sweep(loop)
    chosen = study.choose(candidates)
    result, summary = loop_figures(loop)

    sections = [
        f"# Behavioural model figures\n\nGenerated by `{COMMAND}` (dufringsizer/model/report.py) from "
        "design/integrator1.toml. Do not edit by hand.\n",
        f"## Loop at the defaults\n\nNTF = {transfer.text(derived.ntf)}, "
        f"STF = {transfer.text(derived.stf)}\n\n" + summary,
        "## Coefficient sweep\n\n" + coefficient_table(candidates, chosen),
        "## Input amplitude\n\n" + amplitudes(loop),
        "## STF out of band\n\n" + stf_out_of_band(loop),
        "## SQNR against the textbook estimate\n\n" + textbook(loop),
        "## In-band noise against OSR\n\n" + slopes(loop),
        "## DAC mismatch and DWA (SNDR dB)\n\n" + dwa(loop),
        "## First-integrator non-idealities\n\n" + non_idealities(loop),
        "## DAC1 gain\n\n" + dac1_gain(loop, ROOT / "tests" / "cases" / "loop_cs_31cu.toml"),
        "## Second-order 4-bit variant\n\n" + variant(),
    ]
    (out / "figures.md").write_text("\n".join(sections))

    plot.spectrum_png(result, derived, out / "spectrum.png",
                      f"ideal loop, -4.32 dBFS at {result.fin_hz / 1e3:.0f} kHz, SNDR {sndr(result):.1f} dB")
    mismatched = simulate(loop, Stimulus(mismatch=0.01, dwa=False))
    plot.spectrum_png(mismatched, derived, out / "spectrum_no_dwa.png",
                      f"1% DAC1 mismatch without DWA, SNDR {sndr(mismatched):.1f} dB")
    rows = study.step_profiles(loop, candidates, chosen)
    plot.step_png(rows, out / "phi1_step.png", f"k1 = {chosen.k1:g}, -4.32 dBFS input", study.STEP_LIMIT_V)
    print(f"figures and plots written to {out}")


if __name__ == "__main__":
    main()
