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

    python -m dufringsizer.budget.trnoise [--points tt_27 ss_m40] [--seeds 256] [--only core]
    python -m dufringsizer.budget.trnoise --clocked [--points tt_27] [--seeds 16]
    python -m dufringsizer.budget.trnoise --line-check [--points tt_27 ss_resbcs_m40] [--seeds 128]

The first runs one reset and one amplify phase per seed with the sources of
one point and compares the input-referred variance with the budget's total
(or one source with the lines that it stands for). --clocked runs cycles of
the clocked sizing bench's step table instead and reads each cycle's error.
--line-check measures the budget's benches at any sizing point and holds the
core source alone against the C_C, amplifier and CMFB lines.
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

# source of the include, by the budget lines that it carries, and its nodes
SOURCES = {"cs": ("vncs", ("cs",)), "cu": ("vncu", ("dac",)), "cp": ("vncp", ("release",)),
           "core": ("vncore", ("cc", "amplifier", "cmfb"))}
NODES = {"cs": "csb{side} bs{side}", "cu": "cub{side} bu{side}", "cp": "cpb{side} 0", "core": "cc{side} a{side}"}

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


def include(m, capacitors, osr, kind="trnoise", switch_delay_s=None):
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
        for key, (prefix, _) in SOURCES.items():
            step, delay = (CORE_STEP_S, CORE_DELAY_S) if key == "core" else \
                (HALF_PERIOD_S, SWITCH_DELAY_S if switch_delay_s is None else switch_delay_s)
            text.append(source(f"{prefix}{side}", NODES[key].format(side=side), rms[key], step, delay, kind))
    return "\n".join(text) + "\n"


def silent_include():
    """Every source of an include at 0 V, for a noiseless run of a deck that includes them."""
    text = ["* silent sources of the noise budget, written by dufringsizer budget"]
    for side in ("p", "n"):
        text += [f"{prefix}{side} {NODES[key].format(side=side)} dc 0" for key, (prefix, _) in SOURCES.items()]
    return "\n".join(text) + "\n"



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


def _setup(point, capacitors, design):
    """Deck values and the probed cell of one point."""
    from dufringsizer import schematic

    netlist = schematic.NETLIST_DIR / "ringamp.spice"
    if not netlist.exists():
        raise BenchError(f"{netlist} not found; run make netlist first")
    return benches.tokens(point, capacitors, design), benches.probed_netlist(netlist.read_text(), capacitors)


def _fresh(build):
    build = Path(build)
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    return build


def _run_all(tasks, workers):
    """run(item) of every (name, item, run) task on a pool; any failed run fails them all."""
    runs = runner.run_points(lambda task: task[2](task[1]), tasks, workers or os.cpu_count() or 1)
    refused = [run for run in runs if isinstance(run, runner.Refused)]
    if refused:
        raise BenchError(f"{len(refused)} of {len(runs)} runs failed, first {refused[0].point}: {refused[0].reason}")
    return runs


def _check_seeds(first_seed, seeds):
    if first_seed < 1 or seeds < 2:
        raise BenchError("seed 0 is the silent reference run: the seeds must start at 1 or more, at least two")
    return [0, *range(first_seed, first_seed + seeds)]


def one_cycle(runs, capacitors, cap_corner):
    """Input-referred errors and summing-node residues of the seeds against the silent first run."""
    reference = runs[0][0]
    errors = numpy.array([input_referred(f["ci_d"] - reference["ci_d"], capacitors, cap_corner) for f, _ in runs[1:]])
    residue = numpy.array([f["sum_d"] - reference["sum_d"] for f, _ in runs[1:]])
    return errors, residue


def check(point_name, seeds=SEEDS, workers=None, record=RECORD, build=benches.BUILD / "trnoise_check", only=None,
          first_seed=1):
    """Transient variance over seeds against the budget's total (or one source's lines) at one point."""
    from dufringsizer import design as design_file
    from dufringsizer import schematic
    from dufringsizer.model import load_loop

    seed_list = _check_seeds(first_seed, seeds)
    capacitors, measured, lines_ = load_round(record)
    if point_name not in measured:
        raise BenchError(f"the budget record has no point {point_name}")
    m = measured[point_name]
    osr = load_loop(schematic.DESIGN).osr
    build = _fresh(build)
    point = next(p for p in benches.POINTS if p[0] == point_name)
    values, probed = _setup(point, capacitors, design_file.load(schematic.DESIGN))
    text = include(m, capacitors, osr, "trrandom")
    active = silent(text, only) if only else text
    check_clearance(DECK.template.read_text(), active)

    runs = _run_all([(f"seed{seed}", seed, lambda seed: run_seed(build / f"seed{seed}", probed, values,
                                                                  silent(text) if seed == 0 else active, seed))
                     for seed in seed_list], workers)
    errors, residue = one_cycle(runs, capacitors, point[3])
    transient = float(numpy.mean(errors ** 2))
    keys = SOURCES[only][1] if only else tuple(lines_[point_name])
    budget = sum(lines_[point_name][key] for key in keys) * osr
    difference, passes = lines.compare_db(budget, transient, TOLERANCE_DB, f"trnoise check at {point_name}")
    return {"point": point_name, "seeds": seeds, "first_seed": first_seed, "only": only, "kind": "trrandom",
            "transient_uvrms": 1e6 * math.sqrt(transient), "budget_uvrms": 1e6 * math.sqrt(budget),
            "difference_db": difference, "two_sigma_db": scatter_db(errors), "passes": passes,
            "residue_uvrms": 1e6 * float(numpy.sqrt(numpy.mean(residue ** 2))),
            "seconds": max(seconds for _, seconds in runs)}


# CLOCKED RUN
CLOCKED_DECK = runner.Deck(benches.BENCHES / "clocked.sp", ("ci_last",), 60.0)
CLOCKED_CYCLES = 10  # the first cycles of the clocked sizing bench's step table
CLOCKED_FROM = 3  # the later cycles, after the two full-scale steps
CLOCKED_SEEDS = 16
# after the summing nodes are released and before phi1 rises, and after Ci opens and before they are held again
CLOCKED_SWITCH_DELAY_S = 1.35e-9
CLOCKED_VECTORS = ("cip", "sump", "cin", "sumn", "phi1")


def clocked_setup(values, capacitors, cap_corner, cycles=CLOCKED_CYCLES):
    """Deck values and the schedule of the clocked noise run."""
    from dufringsizer import clocked

    _, charges = clocked.read_steps()
    if not CLOCKED_FROM < cycles <= len(charges):
        raise BenchError(f"the clocked noise run needs {CLOCKED_FROM + 1} to {len(charges)} cycles, not {cycles}")
    schedule = clocked.main_schedule(charges[:cycles])
    c = capacitors.at(cap_corner)
    return dict(values, **clocked.tokens(schedule, "clocked.txt", c["ci"] / c["cs"])), schedule


def clocked_changes(path, schedule):
    """Change of the differential Ci over each phi1 of a clocked noise run (V)."""
    from dufringsizer import clocked

    time_s, columns = runner.read_columns(path, len(CLOCKED_VECTORS))
    time_ns, vectors = time_s * 1e9, dict(zip(CLOCKED_VECTORS, columns))
    clocked.confirm_edges(time_ns, vectors, schedule, str(path))
    start, ends = clocked.charges_read(time_ns, vectors, schedule)
    return numpy.diff(numpy.concatenate(([start], ends))), float(ends[-1])


def run_clocked_seed(folder, probed, values, schedule, sources_text, seed):
    """One clocked noise run: the phi1 changes of Ci and the seconds."""
    folder = runner.fresh_folder(folder)
    (folder / "ringamp_probed.spice").write_text(probed)
    (folder / "sources.inc").write_text(sources_text)
    figures, seconds = runner.run_deck(CLOCKED_DECK, dict(values, **{"@SOURCES@": "sources.inc",
                                                                     "@SEED@": str(seed)}), folder)
    changes, last = clocked_changes(folder / "clocked.txt", schedule)
    runner.agree("Ci at the end of the last phi1 (V)", figures["ci_last"], last, 1e-6, 0.0)
    return changes, seconds


def clocked_figures(changes, reference, ci_over_cs, later_from=CLOCKED_FROM):
    """Input-referred error of every seed and cycle against the silent run, and its figures.

    changes holds one row of phi1 changes a seed. The clocked figure is the rms over
    the later cycles of every seed; its scatter counts each seed's mean square as one
    sample, because the cycles of one seed need not be independent.
    """
    reference = numpy.asarray(reference, float)
    try:
        changes = numpy.asarray(changes, float)
    except ValueError:
        changes = numpy.zeros((0, 0))
    if changes.ndim != 2 or changes.shape[1] != reference.size or changes.shape[0] < 2 \
            or reference.size <= later_from or not numpy.all(numpy.isfinite(changes)):
        raise BenchError(f"the clocked figures need at least two seeds of more than {later_from} cycles, "
                         f"got {changes.shape} against {reference.size} silent cycles")
    errors = (changes - reference) * ci_over_cs
    later = errors[:, later_from - 1:]
    if not numpy.any(later):
        raise BenchError("the seeded runs read exactly the silent run, so their sources did not act")
    per_seed = numpy.sqrt(numpy.mean(later ** 2, axis=1))
    lag = float(numpy.sum(later[:, 1:] * later[:, :-1]) / numpy.sum(later[:, :-1] ** 2)) if later.shape[1] > 1 \
        else math.nan
    return {"clocked_uvrms": 1e6 * float(numpy.sqrt(numpy.mean(later ** 2))),
            "first_uvrms": 1e6 * float(numpy.sqrt(numpy.mean(errors[:, 0] ** 2))),
            "per_cycle_uvrms": [round(1e6 * float(value), 2) for value in numpy.sqrt(numpy.mean(errors ** 2, axis=0))],
            "two_sigma_db": scatter_db(per_seed), "samples": int(later.size), "lag1": lag}


def check_clocked(point_name, seeds=CLOCKED_SEEDS, workers=None, record=RECORD, build=benches.BUILD / "clocked_check",
                  first_seed=1, cycles=CLOCKED_CYCLES):
    """Clocked noise run over seeds against the budget's total at one point."""
    from dufringsizer import design as design_file
    from dufringsizer import schematic
    from dufringsizer.model import load_loop

    seed_list = _check_seeds(first_seed, seeds)
    capacitors, measured, lines_ = load_round(record)
    if point_name not in measured:
        raise BenchError(f"the budget record has no point {point_name}")
    osr = load_loop(schematic.DESIGN).osr
    build = _fresh(build)
    point = next(p for p in benches.POINTS if p[0] == point_name)
    values, probed = _setup(point, capacitors, design_file.load(schematic.DESIGN))
    values, schedule = clocked_setup(values, capacitors, point[3], cycles)
    text = include(measured[point_name], capacitors, osr, "trrandom", CLOCKED_SWITCH_DELAY_S)
    deck_text = runner.fill(CLOCKED_DECK.template.read_text(), dict(values, **{"@SOURCES@": "sources.inc",
                                                                               "@SEED@": "0"}))
    check_clearance(deck_text, text)
    runs = _run_all([(f"seed{seed}", seed, lambda seed: run_clocked_seed(
        build / f"seed{seed}", probed, values, schedule, silent(text) if seed == 0 else text, seed))
        for seed in seed_list], workers)
    c = capacitors.at(point[3])
    figures = clocked_figures([changes for changes, _ in runs[1:]], runs[0][0], c["ci"] / c["cs"])
    budget = lines.total(lines_[point_name]) * osr
    return dict(figures, point=point_name, seeds=seeds, first_seed=first_seed, cycles=cycles, kind="trrandom",
                clocked_in_band_uvrms=figures["clocked_uvrms"] / math.sqrt(osr), budget_uvrms=1e6 * math.sqrt(budget),
                clocked_difference_db=lines.compare_db(budget, (figures["clocked_uvrms"] * 1e-6) ** 2, TOLERANCE_DB)[0],
                first_difference_db=lines.compare_db(budget, (figures["first_uvrms"] * 1e-6) ** 2, TOLERANCE_DB)[0],
                seconds=max(seconds for _, seconds in runs),
                seconds_per_cycle=max(seconds for _, seconds in runs) / cycles)


# AMPLIFIER LINE AGAINST THE ONE-CYCLE TRANSIENT
LINE_SEEDS = 128


def line_check(point_names, seeds=LINE_SEEDS, workers=None, build=benches.BUILD / "line_check", first_seed=1):
    """The core source alone over seeds against the C_C, amplifier and CMFB lines, at each point.

    The budget's benches run at each point with the design file's capacitors, so the
    crossed sizing points can be checked too.
    """
    from dufringsizer import design as design_file
    from dufringsizer import ringamp, schematic
    from dufringsizer.budget import report
    from dufringsizer.model import load_loop

    seed_list = _check_seeds(first_seed, seeds)
    known = {point[0]: point for point in ringamp.POINTS}
    unknown = [name for name in point_names if name not in known]
    if unknown:
        raise BenchError(f"unknown points {', '.join(unknown)}")
    design = design_file.load(schematic.DESIGN)
    capacitors = report.from_design(design)
    if capacitors is None:
        raise BenchError("the design file has no [capacitors]; run dufringsizer budget first")
    osr = load_loop(schematic.DESIGN).osr
    build = _fresh(build)
    points = [known[name] for name in point_names]
    netlist_text = (schematic.NETLIST_DIR / "ringamp.spice").read_text()
    rows = benches.run(capacitors, design, netlist_text, points, workers, build / "benches")
    refused = [row for row in rows if isinstance(row, runner.Refused)]
    if refused:
        raise BenchError(f"the budget benches refused {refused[0].point}: {refused[0].reason}")

    tasks, setups = [], {}
    for point, row in zip(points, rows):
        m = lines.measured(row, capacitors)
        values, probed = _setup(point, capacitors, design)
        text = include(m, capacitors, osr, "trrandom")
        active = silent(text, "core")
        check_clearance(DECK.template.read_text(), active)
        setups[point[0]] = (point, m, lines.lines(m, capacitors, osr))
        for seed in seed_list:
            tasks.append((f"{point[0]}_seed{seed}", (point[0], seed),
                          lambda item, values=values, probed=probed, text=text, active=active: run_seed(
                              build / f"{item[0]}_seed{item[1]}", probed, values,
                              silent(text) if item[1] == 0 else active, item[1])))
    runs = _run_all(tasks, workers)
    results = []
    for index, name in enumerate(point_names):
        point, m, values = setups[name]
        block = runs[index * len(seed_list):(index + 1) * len(seed_list)]
        errors, _ = one_cycle(block, capacitors, point[3])
        transient = float(numpy.mean(errors ** 2))
        tool = sum(values[key] for key in SOURCES["core"][1]) * osr
        static = (values["cc"] + lines.static_amplifier(m, osr) + values["cmfb"]) * osr
        difference, passes = lines.compare_db(tool, transient, TOLERANCE_DB, f"amplifier line at {name}")
        results.append({"point": name, "seeds": seeds, "first_seed": first_seed,
                        "transient_uvrms": 1e6 * math.sqrt(transient), "tool_uvrms": 1e6 * math.sqrt(tool),
                        "static_uvrms": 1e6 * math.sqrt(static), "difference_db": difference,
                        "static_difference_db": 10 * math.log10(transient / static),
                        "two_sigma_db": scatter_db(errors), "passes": passes,
                        "held_current_ua": list(m.held_current_ua), "enter_ns": m.enter_ns,
                        "amplifier_uvrms": lines.uvrms(values["amplifier"]),
                        "static_amplifier_uvrms": lines.uvrms(lines.static_amplifier(m, osr)),
                        "seconds": max(seconds for _, seconds in block)})
    return results


def report_line_check(results):
    print("| Point | Held stage 3, p / n (uA) | Entered last mV (ns) | Amplifier line, final approach / static "
          "(uVrms in band) | Transient, core alone (uVrms a cycle) | C_C, amplifier, CMFB lines (uVrms a cycle) "
          "| Difference (dB) | 2 sigma (dB) | Static lines' difference (dB) |")
    print("|---" * 9 + "|")
    for row in results:
        print(f"| {row['point']} | {row['held_current_ua'][0]:+.2f} / {row['held_current_ua'][1]:+.2f} "
              f"| {row['enter_ns']:.2f} | {row['amplifier_uvrms']:.1f} / {row['static_amplifier_uvrms']:.1f} "
              f"| {row['transient_uvrms']:.1f} | {row['tool_uvrms']:.1f} | {row['difference_db']:+.2f} "
              f"| {row['two_sigma_db']:.2f} | {row['static_difference_db']:+.2f} |")
    misses = [row for row in results if not row["passes"]]
    print(f"\n{len(results) - len(misses)} of {len(results)} points within {TOLERANCE_DB:g} dB, "
          f"{results[0]['seeds']} seeds from {results[0]['first_seed']} each; slowest run "
          f"{max(row['seconds'] for row in results):.1f} s")
    for row in misses:
        print(f"miss at {row['point']}: transient {row['transient_uvrms']:.1f} against the tool's "
              f"{row['tool_uvrms']:.1f} uVrms a cycle, {row['difference_db']:+.2f} dB")
    return 1 if misses else 0


def report_clocked(result):
    print(f"clocked noise at {result['point']}: {result['seeds']} seeds from {result['first_seed']}, "
          f"cycles {CLOCKED_FROM} to {result['cycles']}, {result['samples']} samples: {result['clocked_uvrms']:.1f} "
          f"uVrms a cycle at the input ({result['clocked_in_band_uvrms']:.1f} uVrms in band), "
          f"{result['clocked_difference_db']:+.2f} dB over the budget's {result['budget_uvrms']:.1f} uVrms a cycle, "
          f"2 sigma {result['two_sigma_db']:.2f} dB, lag-1 correlation {result['lag1']:+.2f}; first cycle "
          f"{result['first_uvrms']:.1f} uVrms ({result['first_difference_db']:+.2f} dB); per cycle "
          + ", ".join(f"{value:.0f}" for value in result["per_cycle_uvrms"])
          + f" uVrms; slowest run {result['seconds']:.1f} s, {result['seconds_per_cycle']:.1f} s a cycle")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dufringsizer.budget.trnoise")
    parser.add_argument("--points", nargs="+", default=["tt_27"], help="points, each checked in turn")
    parser.add_argument("--seeds", type=int)
    parser.add_argument("--first-seed", type=int, default=1, help="seeds run from here, one a run")
    parser.add_argument("--workers", type=int)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--only", choices=sorted(SOURCES), help="one source alone, against its own lines")
    mode.add_argument("--clocked", action="store_true",
                      help=f"the first {CLOCKED_CYCLES} cycles of the clocked step table, against the budget")
    mode.add_argument("--line-check", action="store_true",
                      help="the core source alone against the tool's C_C, amplifier and CMFB lines at the points")
    arguments = parser.parse_args(argv)
    if arguments.line_check:
        seeds = arguments.seeds or LINE_SEEDS
        try:
            results = line_check(arguments.points, seeds, arguments.workers, first_seed=arguments.first_seed)
        except BenchError as error:
            print(f"amplifier line check cannot run: {error}", file=sys.stderr)
            return 2
        (benches.BUILD / "line_check.json").write_text(json.dumps(results, indent=1))
        return report_line_check(results)
    failed = False
    for point in arguments.points:
        try:
            if arguments.clocked:
                result = check_clocked(point, arguments.seeds or CLOCKED_SEEDS, arguments.workers,
                                       first_seed=arguments.first_seed)
            else:
                result = check(point, arguments.seeds or SEEDS, arguments.workers, only=arguments.only,
                               first_seed=arguments.first_seed)
        except BenchError as error:
            print(f"trnoise check cannot run: {error}", file=sys.stderr)
            return 2
        name = (("clocked_" if arguments.clocked else "trnoise_") + result["point"]
                + (f"_{arguments.only}" if arguments.only else "")
                + (f"_from{arguments.first_seed}" if arguments.first_seed != 1 else "") + ".json")
        (benches.BUILD / name).write_text(json.dumps(result, indent=1))
        if arguments.clocked:
            report_clocked(result)
            continue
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
