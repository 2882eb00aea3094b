"""Random sources for the transient benches, and their check against the budget.

ngspice makes no device noise in .tran. The include files stand for the
budget's lines with white sources, written twice: as trnoise sources, and as
trrandom twins of the same density, which repeat from their seed where
trnoise does not. The transient check runs the trrandom twins.

| Source | Nodes (p half; n the same) | Stands for |
|---|---|---|
| vncsp | csbp (Cs terminal) - bsp (bottom-plate drive) | the Cs line: one sample of (F_in + F_vcm) kT / (2 Cs) every 10 ns |
| vncup | cubp (31 Cu terminal) - bup | the DAC1 line: (F_ref + F_vcm) kT / (2 31 Cu) every 10 ns |
| vncpp | cpbp (Cp terminal) - 0 | the release line's charge / (2 Cp^2) every 10 ns |
| vncorep | ccp (C_C core side) - ap (core input) | the core's noise at its input, white at the density of the phi1 .noise between 25 and 400 MHz, a sample every 25 ps |

The switch sources change every half period, so that one sample is held at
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
import json
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy

from dufringsizer import runner
from dufringsizer.budget import benches, lines
from dufringsizer.budget.benches import BenchError, Capacitors

HALF_PERIOD_S = 1 / (2 * benches.FS_HZ)
CORE_STEP_S = 25e-12  # white to 1/(2 x 25 ps) = 20 GHz, far above the loop

# A trrandom source steps at once, and a step a few picoseconds before a
# clock edge stops ngspice with "timestep too small". The deck's edges lie on
# a 50 ps grid: the core source steps half a step off it, and the switch
# sources 0.2 ns after each 10 ns mark, after phi2e has opened and before phi1.
CORE_DELAY_S = CORE_STEP_S / 2
SWITCH_DELAY_S = 0.2e-9
CLEARANCE_S = 5e-12  # least distance of a source step from a clock edge
KINDS = ("trnoise", "trrandom")

TOLERANCE_DB = 1.5  # the prediction row's noise tolerance; 256 seeds give about 0.4 dB of scatter
SEEDS = 256
DECK = runner.Deck(benches.BENCHES / "transient.sp", ("ci_d", "sum_d"), 12.0)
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


def source(name, nodes, rms, step, delay, kind):
    """One white source line: trnoise, or its trrandom twin that holds a Gaussian value for each step."""
    if kind == "trnoise":
        return f"{name} {nodes} dc 0 trnoise({rms:.6g} {step:g} 0 0)"
    if kind == "trrandom":
        return f"{name} {nodes} dc 0 trrandom(2 {step:g} {delay:g} {rms:.6g} 0)"
    raise BenchError(f"unknown source kind {kind!r}, not one of {', '.join(KINDS)}")


def include(m, capacitors, osr, kind="trnoise"):
    """Text of the include file for one point, of trnoise or of trrandom sources."""
    v = variances(m, capacitors, osr)
    for name, value in v.items():
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{kind} source {name} has no positive variance: {value!r}")
    rms = {name: math.sqrt(value) for name, value in v.items()}
    text = [f"* {kind} sources of the noise budget at {m.point}, written by dufringsizer budget",
            "* Nodes and sample times: see the module dufringsizer.budget.trnoise. Each rms is one sample's;",
            f"* the switch sources take a new sample every {HALF_PERIOD_S * 1e9:g} ns, the core source every "
            f"{CORE_STEP_S * 1e12:g} ps.",
            *(f"* {name}: {value * 1e6:.2f} uVrms" for name, value in rms.items())]
    for side in ("p", "n"):
        text += [
            source(f"vncs{side}", f"csb{side} bs{side}", rms["cs"], HALF_PERIOD_S, SWITCH_DELAY_S, kind),
            source(f"vncu{side}", f"cub{side} bu{side}", rms["cu"], HALF_PERIOD_S, SWITCH_DELAY_S, kind),
            source(f"vncp{side}", f"cpb{side} 0", rms["cp"], HALF_PERIOD_S, SWITCH_DELAY_S, kind),
            source(f"vncore{side}", f"cc{side} a{side}", rms["core"], CORE_STEP_S, CORE_DELAY_S, kind),
        ]
    return "\n".join(text) + "\n"


# source of the include, by the budget lines that it carries
SOURCES = {"cs": ("vncs", ("cs",)), "cu": ("vncu", ("dac",)), "cp": ("vncp", ("release",)),
           "core": ("vncore", ("cc", "amplifier", "cmfb"))}

SILENT = re.compile(r"^(\w+) \w+ \w+ dc 0$")
TRNOISE = re.compile(r"^(\w+) .* trnoise\((\S+) (\S+) 0 0\)$")
TRRANDOM = re.compile(r"^(\w+) .* trrandom\(2 (\S+) (\S+) (\S+) 0\)$")


def spice_number(text):
    """A SPICE number with its scale suffix, such as 10n or 2.5e-11."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise BenchError(f"{text!r} is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def sources(text):
    """The white sources of an include: name -> (kind, rms, step, delay); a silent one has no step."""
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        trnoise, trrandom, quiet = TRNOISE.match(line), TRRANDOM.match(line), SILENT.match(line)
        if quiet:
            found[quiet.group(1)] = ("silent", 0.0, None, None)
        elif trnoise:
            found[trnoise.group(1)] = ("trnoise", spice_number(trnoise.group(2)), spice_number(trnoise.group(3)), 0.0)
        elif trrandom:
            found[trrandom.group(1)] = ("trrandom", spice_number(trrandom.group(4)),
                                        spice_number(trrandom.group(2)), spice_number(trrandom.group(3)))
        else:
            raise BenchError(f"unreadable source line in an include: {line!r}")
    if not found:
        raise BenchError("the include holds no source")
    return found


def density(rms, step):
    """One-sided low-frequency density (V^2/Hz) of white samples of that rms, a new one every step: 2 rms^2 step."""
    return 2 * rms ** 2 * step


def silent(text, keep=None):
    """The same include with every source at 0 V but keep (a key of SOURCES), for reference and one-source runs.

    A silent source is written as plain dc 0, not as a random source of zero
    rms: the zero-rms trrandom still steps every 25 ps, and two one-source
    runs of 129 stopped with "timestep too small" where it stepped just after
    the first step of the active switch source.
    """
    prefix = SOURCES[keep][0] if keep else None
    quiet = []
    for line in text.splitlines():
        if not (prefix and line.startswith(prefix)):
            line = re.sub(r" (trnoise|trrandom)\([^)]*\)$", "", line)
        quiet.append(line)
    return "\n".join(quiet) + "\n"


def clock_edges(deck_text):
    """Corner times (s) of every pwl source of a deck."""
    edges = set()
    for body in re.findall(r"pwl\(([^)]*)\)", deck_text, re.IGNORECASE):
        numbers = body.split()
        if len(numbers) % 2:
            raise BenchError(f"a pwl of the deck has an odd count of numbers: pwl({body})")
        edges.update(spice_number(value) for value in numbers[0::2])
    if not edges:
        raise BenchError("the deck holds no pwl clock to check the sources against")
    return sorted(edges)


def tran_stop(deck_text):
    """Stop time (s) of the deck's one tran."""
    found = re.findall(r"^\s*tran\s+(\S+)\s+(\S+)", deck_text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise BenchError(f"the deck must hold one tran, found {len(found)}")
    return spice_number(found[0][1])


def check_clearance(deck_text, include_text):
    """Refuse a trrandom source that steps within CLEARANCE_S of a clock edge of the deck's run."""
    stop_s = tran_stop(deck_text)
    edges = numpy.array([edge for edge in clock_edges(deck_text) if edge > 0])
    for name, (kind, _, step, delay) in sources(include_text).items():
        if kind != "trrandom":
            continue
        steps = delay + step * numpy.arange(0, int(stop_s / step) + 2)
        gap = numpy.min(numpy.abs(steps[:, None] - edges[None, :]))
        if gap < CLEARANCE_S:
            raise BenchError(f"source {name} steps {gap * 1e12:.1f} ps from a clock edge of the deck, "
                             f"under the {CLEARANCE_S * 1e12:g} ps that keeps ngspice's time step in hand")
    return True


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
    """POINT.inc of every point into folder/trnoise and folder/trrandom."""
    for kind in KINDS:
        target = Path(folder) / kind
        target.mkdir(parents=True, exist_ok=True)
        for name, m in measured.items():
            (target / f"{name}.inc").write_text(include(m, capacitors, osr, kind))


def input_referred(ci_d, capacitors, cap_corner):
    """Differential input-referred error from the change of Ci's voltage at the end of phi1.

    Only Ci's charge reaches the next cycle and the second integrator: what
    the amplifier left on the summing node is cleared in phi2, for noise as
    for signal (the dead zone), so it is reported apart and not counted.
    """
    c = capacitors.at(cap_corner)
    return c["ci"] * ci_d / c["cs"]


def run_seed(folder, probed, values, sources_text, seed):
    """One run of the transient deck with an include and a seed: the figures ci_d and sum_d, and the seconds."""
    folder = runner.fresh_folder(folder)
    (folder / "ringamp_probed.spice").write_text(probed)
    (folder / "sources.inc").write_text(sources_text)
    return runner.run_deck(DECK, dict(values, **{"@SOURCES@": "sources.inc", "@SEED@": str(seed)}), folder)


def scatter_db(errors):
    """Two standard deviations of the mean square of errors, in dB above it."""
    power = numpy.asarray(errors, dtype=float) ** 2
    if power.size < 2 or not numpy.all(numpy.isfinite(power)) or not power.mean() > 0:
        raise BenchError("the scatter needs at least two finite errors, not all zero")
    relative = power.std(ddof=1) / power.mean() / math.sqrt(power.size)
    return 10 * math.log10(1 + 2 * relative)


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
    text = include(m, capacitors, osr, "trrandom")
    active = silent(text, only) if only else text
    check_clearance(DECK.template.read_text(), active)
    probed = benches.probed_netlist(netlist.read_text(), capacitors)

    seed_list = [0, *range(first_seed, first_seed + seeds)]
    runs = runner.run_points(
        lambda item: run_seed(build / item[0], probed, values, silent(text) if item[1] == 0 else active, item[1]),
        [(f"seed{seed}", seed) for seed in seed_list], workers or os.cpu_count() or 1)
    refused = [run for run in runs if isinstance(run, runner.Refused)]
    if refused:
        raise BenchError(f"{len(refused)} of {len(runs)} runs failed, first {refused[0].point}: {refused[0].reason}")
    reference = runs[0][0]
    errors = numpy.array([input_referred(f["ci_d"] - reference["ci_d"], capacitors, point[3]) for f, _ in runs[1:]])
    residue = numpy.array([f["sum_d"] - reference["sum_d"] for f, _ in runs[1:]])
    transient = float(numpy.mean(errors ** 2))
    keys = SOURCES[only][1] if only else tuple(lines_[point_name])
    budget = sum(lines_[point_name][key] for key in keys) * osr
    difference, passes = lines.compare_db(budget, transient, TOLERANCE_DB, f"trnoise check at {point_name}")
    return {"point": point_name, "seeds": seeds, "first_seed": first_seed, "only": only, "kind": "trrandom",
            "transient_uvrms": 1e6 * math.sqrt(transient), "budget_uvrms": 1e6 * math.sqrt(budget),
            "difference_db": difference, "two_sigma_db": scatter_db(errors), "passes": passes,
            "residue_uvrms": 1e6 * float(numpy.sqrt(numpy.mean(residue ** 2))),
            "seconds": max(seconds for _, seconds in runs)}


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
              f"{result['budget_uvrms']:.1f} uVrms, {result['difference_db']:+.2f} dB (within {TOLERANCE_DB:g} dB, "
              f"2 sigma {result['two_sigma_db']:.2f} dB); "
              f"summing-node residue {result['residue_uvrms']:.1f} uVrms; slowest run {result['seconds']:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
