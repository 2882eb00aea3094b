"""trnoise sources for the transient benches, and their check against the budget.

ngspice makes no device noise in .tran. The include file stands for the
budget's lines with white sources:

| Source | Nodes (p half; n the same) | Stands for |
|---|---|---|
| vncsp | csbp (Cs terminal) - bsp (bottom-plate drive) | the Cs line: one sample of (F_in + F_vcm) kT / (2 Cs) every 10 ns |
| vncup | cubp (31 Cu terminal) - bup | the DAC1 line: (F_ref + F_vcm) kT / (2 31 Cu) every 10 ns |
| vncpp | cpbp (Cp terminal) - 0 | the release line's charge / (2 Cp^2) every 10 ns |
| vncorep | ccp (C_C core side) - ap (core input) | the core's noise at its input, white at the density of the phi1 .noise between 25 and 400 MHz, a sample every 20 ps |

The switch sources change every half period, so that one sample falls at
each switch opening: the sampled charge is twice a sample's variance a cycle.
The core source acts in both phases, as the core's noise does: the reset
leaves part of it on C_C and phi1 adds its own, so the transient carries the
C_C, amplifier and CMFB lines together, with the real reset and amplify
times, where the budget takes each from a static .noise.

    python -m dufringsizer.budget.trnoise [--points tt_27 ss_125] [--seeds 256] [--only core]

runs one reset and one amplify phase per seed with the sources of one
point, and compares the input-referred variance with the budget's total
(or one source with the lines that it stands for).
"""
import argparse
import concurrent.futures
import json
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy

from dufringsizer.budget import benches, lines
from dufringsizer.budget.benches import BenchError, Capacitors

HALF_PERIOD_S = 1 / (2 * benches.FS_HZ)
CORE_STEP_S = 17e-12  # white to 1/(2 x 17 ps) = 29 GHz, far above the loop; 17 ps keeps its steps off the clock edges
TOLERANCE_DB = 1.5  # the prediction row's noise tolerance; 256 seeds give about 0.4 dB of scatter
SEEDS = 256
FIGURES = ["ci_d", "sum_d"]
RECORD = benches.BUILD / "budget.json"


def variances(m, capacitors, osr):
    """One sample's variance in V^2 of each source, per half, at one point."""
    c = capacitors.at(m.cap)
    kt = lines.BOLTZMANN * lines.kelvin(m.temp)
    values = lines.lines(m, capacitors, osr)
    return {
        "cs": (m.f["in"] + m.f["vcm"]) * kt / (2 * c["cs"]),
        "cu": (m.f["ref"] + m.f["vcm"]) * kt / (2 * lines.DAC1_UNITS * c["cu"]),
        "cp": values["release"] * osr / 2 / m.charge_to_input ** 2 / (2 * benches.CP_F ** 2),
        # one-sided density of a trnoise source: 2 NA^2 NT; the halves are independent
        "core": m.core_density / 2 / (2 * CORE_STEP_S),
    }


def include(m, capacitors, osr):
    """Text of the include file for one point."""
    v = variances(m, capacitors, osr)
    for name, value in v.items():
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"trnoise source {name} has no positive variance: {value!r}")
    rms = {name: math.sqrt(value) for name, value in v.items()}
    half = f"{HALF_PERIOD_S:g}"
    core = f"{CORE_STEP_S:g}"
    text = [f"* trnoise sources of the noise budget at {m.point}, written by dufringsizer budget",
            "* Nodes and sample times: see the module dufringsizer.budget.trnoise. Each rms is one sample's;",
            f"* the switch sources take a new sample every {HALF_PERIOD_S * 1e9:g} ns, the core source every "
            f"{CORE_STEP_S * 1e12:g} ps.",
            *(f"* {name}: {value * 1e6:.2f} uVrms" for name, value in rms.items())]
    for side in ("p", "n"):
        text += [
            f"vncs{side} csb{side} bs{side} dc 0 trnoise({rms['cs']:.6g} {half} 0 0)",
            f"vncu{side} cub{side} bu{side} dc 0 trnoise({rms['cu']:.6g} {half} 0 0)",
            f"vncp{side} cpb{side} 0 dc 0 trnoise({rms['cp']:.6g} {half} 0 0)",
            f"vncore{side} cc{side} a{side} dc 0 trnoise({rms['core']:.6g} {core} 0 0)",
        ]
    return "\n".join(text) + "\n"


# source of the include, by the budget lines that it carries
SOURCES = {"cs": ("vncs", ("cs",)), "cu": ("vncu", ("dac",)), "cp": ("vncp", ("release",)),
           "core": ("vncore", ("cc", "amplifier", "cmfb"))}


def silent(text, keep=None):
    """The same include with every source at zero but keep (a key of SOURCES), for reference and one-source runs."""
    prefix = SOURCES[keep][0] if keep else None
    return "\n".join(line if prefix and line.startswith(prefix) else re.sub(r"trnoise\(\S+ ", "trnoise(0 ", line)
                     for line in text.splitlines()) + "\n"


def load_round(path=RECORD):
    """Capacitors and measured points of the last budget run."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} not found; run dufringsizer budget first")
    try:
        data = json.loads(path.read_text())
        capacitors = Capacitors(**data["capacitors"])
        measured = {name: lines.Measured(**values) for name, values in data["measured"].items()}
        lines_ = data["lines"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise BenchError(f"{path} is not a budget record: {error}") from None
    return capacitors, measured, lines_


def write_includes(capacitors, measured, osr, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, m in measured.items():
        (folder / f"{name}.inc").write_text(include(m, capacitors, osr))


def input_referred(ci_d, capacitors, cap_corner):
    """Differential input-referred error from the change of Ci's voltage at the end of phi1.

    Only Ci's charge reaches the next cycle and the second integrator: what
    the amplifier left on the summing node is cleared in phi2, for noise as
    for signal (the dead zone), so it is reported apart and not counted.
    """
    c = capacitors.at(cap_corner)
    return c["ci"] * ci_d / c["cs"]


def check(point_name, seeds=SEEDS, workers=None, record=RECORD, build=benches.BUILD / "trnoise_check", only=None,
          first_seed=1):
    """Transient variance over seeds against the budget's total (or one source's lines) at one point."""
    from dufringsizer import design as design_file
    from dufringsizer import schematic
    from dufringsizer.model import load_loop

    if first_seed < 1 or seeds < 2:
        raise BenchError("seed 0 is the silent reference run: the seeds must start at 1 or more, at least two")
    capacitors, measured, lines_ = load_round(record)
    if point_name not in measured:
        raise BenchError(f"the budget record has no point {point_name}")
    m = measured[point_name]
    osr = load_loop(schematic.DESIGN).osr
    build = Path(build)
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    point = next(p for p in benches.POINTS if p[0] == point_name)
    design = design_file.load(schematic.DESIGN)
    netlist = schematic.NETLIST_DIR / "ringamp.spice"
    if not netlist.exists():
        raise BenchError(f"{netlist} not found; run make netlist first")
    values = benches.tokens(point, capacitors, design)
    text = include(m, capacitors, osr)
    (build / "sources.inc").write_text(silent(text, only) if only else text)
    (build / "silent.inc").write_text(silent(text))
    probed = benches.probed_netlist(netlist.read_text(), capacitors)

    def one(seed):
        folder = benches.fresh_folder(build / f"seed{seed}")
        (folder / "ringamp_probed.spice").write_text(probed)
        source = "silent.inc" if seed == 0 else "sources.inc"
        shutil.copy(build / source, folder / source)
        benches.write_deck("trnoise.sp", dict(values, **{"@SOURCES@": source, "@SEED@": str(seed)}), folder)
        return benches.run_deck(folder, "trnoise.sp", FIGURES)

    workers = workers or os.cpu_count() or 1
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(one, [0, *range(first_seed, first_seed + seeds)]))
    reference = runs[0][0]
    errors = numpy.array([input_referred(f["ci_d"] - reference["ci_d"], capacitors, point[3]) for f, _ in runs[1:]])
    residue = numpy.array([f["sum_d"] - reference["sum_d"] for f, _ in runs[1:]])
    transient = float(numpy.mean(errors ** 2))
    keys = SOURCES[only][1] if only else tuple(lines_[point_name])
    budget = sum(lines_[point_name][key] for key in keys) * osr
    difference, passes = lines.compare_db(budget, transient, TOLERANCE_DB, f"trnoise check at {point_name}")
    return {"point": point_name, "seeds": seeds, "first_seed": first_seed, "only": only,
            "transient_uvrms": 1e6 * math.sqrt(transient), "budget_uvrms": 1e6 * math.sqrt(budget),
            "difference_db": difference, "passes": passes,
            "residue_uvrms": 1e6 * float(numpy.sqrt(numpy.mean(residue ** 2))), "seconds": max(s for _, s in runs)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dufringsizer.budget.trnoise")
    parser.add_argument("--points", nargs="+", default=["tt_27"], help="budget points, each checked in turn")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--first-seed", type=int, default=1, help="seeds run from here, one a run")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--only", choices=sorted(SOURCES), help="one source alone, against its own lines")
    arguments = parser.parse_args(argv)
    failed = False
    for point in arguments.points:
        try:
            result = check(point, arguments.seeds, arguments.workers, only=arguments.only,
                           first_seed=arguments.first_seed)
        except BenchError as error:
            print(f"trnoise check cannot run: {error}", file=sys.stderr)
            return 2
        name = (f"trnoise_{result['point']}" + (f"_{arguments.only}" if arguments.only else "")
                + (f"_from{arguments.first_seed}" if arguments.first_seed != 1 else "") + ".json")
        (benches.BUILD / name).write_text(json.dumps(result, indent=1))
        verdict = "passes" if result["passes"] else "fails"
        failed |= not result["passes"]
        what = f" ({arguments.only} alone)" if arguments.only else ""
        print(f"trnoise check at {result['point']}{what} {verdict}: {result['seeds']} seeds give "
              f"{result['transient_uvrms']:.1f} uVrms a cycle at the input against the budget's "
              f"{result['budget_uvrms']:.1f} uVrms, {result['difference_db']:+.2f} dB (within {TOLERANCE_DB:g} dB); "
              f"summing-node residue {result['residue_uvrms']:.1f} uVrms; slowest run {result['seconds']:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
