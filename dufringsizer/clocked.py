"""Clocked reset and amplify cycles of the ring amplifier in a delaying integrator.

    python -m dufringsizer.clocked --write-steps

writes the fixed step table from the behavioural model. The runs themselves
belong to the sizing runner (python -m dufringsizer.ringamp).
"""
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from dufringsizer import runner
from dufringsizer.runner import BenchError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "sizing"
STEPS = BENCHES / "clocked_steps.csv"
DECK = runner.Deck(BENCHES / "ringamp_clocked.sp",
                   ("ci_start", "ci_first", "ci_last", "core_settled", "core_last"), 40.0)
VECTORS = ("outp", "outn", "sump", "sumn", "ap", "an", "cip", "cin", "phi1", "phir")

# STEP TABLE
FULL_SCALE_V = 0.3  # the settling row's differential output step
MODEL_DBFS = -4.32
MODEL_TONE_HZ = 1.55e6  # the tone of the largest phi1 step over the band
MODEL_SAMPLES = 2**12
MODEL_START = 64  # samples left for the loop's start-up
MODEL_CYCLES = 14

# CYCLE TIMING (ns)
# Edges relative to the reset opening of each cycle; the clocks of the other
# sizing decks, with a 0.1 ns ramp on every edge.
EDGE_NS = 0.1
PHI2E_AFTER = 0.2
PHI2_AFTER = 0.3
PHI1_AFTER = 0.5
AMPLIFY_NS = 9.7  # phi1 from the start of its rise to the start of its fall
RESET_NS = 9.8  # from the start of phi1's fall to the next reset opening: a 20 ns period
CLOSE_AFTER = {"phi2": 0.1, "phi2e": 0.2, "phir": 0.4, "input": 0.7}  # after phi1 starts to fall
FIRST_OPEN_NS = 1.0
SETTLED_NS = 0.5  # the deck's own DC reset, before anything moves
SAMPLE_BEFORE_NS = 0.1  # Ci is read this long before phi1 starts to fall
RESET_SAMPLE_BEFORE_NS = 0.05  # and the core input this long before the reset opens
STRETCH_NS = 200.0  # the twin's long amplify phase and long reset
TAIL_NS = 100.0  # the last part of a long phase in which a limit cycle is read

# SIZING BOUNDS (architecture, clocked operation and the reset loop; design review P2)
RESIDUE_MAX_MV = 0.2
SELF_CHECK_MV = 0.01  # the settled-start run of the first cycle must repeat it
TIME_TOLERANCE_NS = 0.01


# STEP TABLE
def model_targets(loop):
    """The behavioural model's first-integrator output at the end of each phi1, in V differential."""
    from dufringsizer.model import Stimulus, simulate

    result = simulate(loop, Stimulus(amplitude_dbfs=MODEL_DBFS, fin_hz=MODEL_TONE_HZ, samples=MODEL_SAMPLES))
    return result.o1 * loop.full_scale_v, result.fin_hz


def step_table(loop):
    """Ci targets of the fixed table: a full-scale step, the opposite one, then a stretch of the model.

    The stretch starts after the model's most negative output, the nearest it comes
    to the opposite full-scale step, so its first charge step is close to its own.
    """
    targets, fin_hz = model_targets(loop)
    start = MODEL_START + int(numpy.argmin(targets[MODEL_START:-MODEL_CYCLES])) + 1
    stretch = [float(value) for value in targets[start:start + MODEL_CYCLES]]
    return [FULL_SCALE_V, -FULL_SCALE_V] + stretch, {"start": start, "fin_hz": fin_hz}


def write_steps(loop, path=STEPS):
    targets, where = step_table(loop)
    previous = 0.0
    text = ["# Fixed step table of the clocked sizing bench, written by python -m dufringsizer.clocked --write-steps",
            f"# Cycles 3 on are samples {where['start']} to {where['start'] + MODEL_CYCLES - 1} of the behavioural "
            f"model at {MODEL_DBFS} dBFS and {where['fin_hz']:.6g} Hz ({MODEL_SAMPLES} samples, design file's loop).",
            "# target_v: differential Ci voltage after the cycle's phi1; charge_v: its change, the step on Cs.",
            "cycle,target_v,charge_v"]
    for cycle, target in enumerate(targets, 1):
        text.append(f"{cycle},{target:.6f},{target - previous:.6f}")
        previous = target
    Path(path).write_text("\n".join(text) + "\n")
    return targets


def read_steps(path=STEPS):
    """Targets and charge steps (V) of the table; a table that does not add up is refused."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"step table {path} not found")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or rows[0] != "cycle,target_v,charge_v":
        raise BenchError(f"{path} does not start with the header cycle,target_v,charge_v")
    targets, charges = [], []
    for number, line in enumerate(rows[1:], 1):
        fields = line.split(",")
        try:
            cycle, target, charge = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise BenchError(f"{path}: unreadable row {line!r}") from None
        if len(fields) != 3 or cycle != number or not (math.isfinite(target) and math.isfinite(charge)):
            raise BenchError(f"{path}: row {line!r} is not cycle {number} with two numbers")
        if abs(target - (targets[-1] if targets else 0.0) - charge) > 2e-6:
            raise BenchError(f"{path}: cycle {cycle}'s charge step {charge} is not the change of its target")
        if abs(target) > 2 * FULL_SCALE_V:
            raise BenchError(f"{path}: cycle {cycle}'s target {target} V lies outside the amplifier's range")
        targets.append(target)
        charges.append(charge)
    if len(targets) < 4 or targets[:2] != [FULL_SCALE_V, -FULL_SCALE_V]:
        raise BenchError(f"{path} must hold at least four cycles, starting with +{FULL_SCALE_V} and "
                         f"-{FULL_SCALE_V} V")
    return targets, charges


# SCHEDULE
@dataclass(frozen=True)
class Cycle:
    charge_v: float  # differential step of the Cs bottom plates, in volts of Ci when Cs = Ci
    amplify_ns: float = AMPLIFY_NS
    reset_ns: float = RESET_NS


@dataclass(frozen=True)
class Schedule:
    cycles: tuple
    start_v: float = 0.0  # differential Ci voltage set in the first reset

    def opens(self):
        """Reset opening of each cycle (ns)."""
        times, at = [], FIRST_OPEN_NS
        for cycle in self.cycles:
            times.append(at)
            at += PHI1_AFTER + cycle.amplify_ns + cycle.reset_ns
        return times

    def phi1_falls(self):
        return [opened + PHI1_AFTER + cycle.amplify_ns for opened, cycle in zip(self.opens(), self.cycles)]

    def phi1_rises(self):
        return [opened + PHI1_AFTER for opened in self.opens()]

    @property
    def stop_ns(self):
        return self.phi1_falls()[-1] + self.cycles[-1].reset_ns

    def clock(self, name):
        """(time, level) corners of one clock; reset and the phi2 clocks idle high, phi1 low."""
        corners = [(0.0, 0.0 if name == "phi1" else 1.2)]
        for opened, fall in zip(self.opens(), self.phi1_falls()):
            if name == "phi1":
                rise = opened + PHI1_AFTER
                corners += [(rise, 0.0), (rise + EDGE_NS, 1.2), (fall, 1.2), (fall + EDGE_NS, 0.0)]
            else:
                leave = opened + {"phir": 0.0, "phi2e": PHI2E_AFTER, "phi2": PHI2_AFTER}[name]
                back = fall + CLOSE_AFTER[name]
                corners += [(leave, 1.2), (leave + EDGE_NS, 0.0), (back, 0.0), (back + EDGE_NS, 1.2)]
        return corners

    def plate(self, sign, ci_over_cs=1.0, vcm=0.6):
        """Corners of one Cs bottom plate: it moves by -sign charge / 2 in phi1; the p side takes sign +1."""
        corners = [(0.0, vcm)]
        for opened, fall, cycle in zip(self.opens(), self.phi1_falls(), self.cycles):
            level = vcm - sign * cycle.charge_v / 2 * ci_over_cs
            rise, back = opened + PHI1_AFTER, fall + CLOSE_AFTER["input"]
            corners += [(rise, vcm), (rise + EDGE_NS, level), (back, level), (back + EDGE_NS, vcm)]
        return corners


def pwl(corners):
    for (earlier, _), (later, _) in zip(corners, corners[1:]):
        if later <= earlier:
            raise BenchError(f"a clock corner at {later:g} ns does not follow the one at {earlier:g} ns")
    return " ".join(f"{time:.4f}n {level:.6g}" for time, level in corners)


def tokens(schedule, wave, ci_over_cs=1.0):
    """Placeholders of the clocked deck for one schedule."""
    opens, falls = schedule.opens(), schedule.phi1_falls()
    values = {f"@{name.upper()}@": pwl(schedule.clock(name)) for name in ("phir", "phi2e", "phi2", "phi1")}
    values.update({
        "@VIN_P@": pwl(schedule.plate(+1, ci_over_cs)), "@VIN_N@": pwl(schedule.plate(-1, ci_over_cs)),
        "@START_P@": f"{schedule.start_v / 2:.6g}", "@START_N@": f"{-schedule.start_v / 2:.6g}",
        "@STOP@": f"{schedule.stop_ns:.4f}n", "@SETTLED@": f"{SETTLED_NS:g}n",
        "@FIRST_END@": f"{falls[0] - SAMPLE_BEFORE_NS:.4f}n", "@LAST_END@": f"{falls[-1] - SAMPLE_BEFORE_NS:.4f}n",
        "@LAST_RESET@": f"{opens[-1] - RESET_SAMPLE_BEFORE_NS:.4f}n", "@WAVE@": wave,
    })
    return values


def main_schedule(charges):
    return Schedule(tuple(Cycle(charge) for charge in charges))


def twin_schedule(charges):
    """The first two cycles, the second with a long amplify phase and a long reset after it."""
    return Schedule((Cycle(charges[0]), Cycle(charges[1], STRETCH_NS, STRETCH_NS)))


def reference_schedule(targets, charges, cycle):
    """One cycle from a settled reset with Ci already at the previous target (cycle counts from 1)."""
    return Schedule((Cycle(charges[cycle - 1]),), start_v=targets[cycle - 2] if cycle > 1 else 0.0)


# WAVEFORM READING
def read(path):
    time_s, vectors = runner.read_columns(path, len(VECTORS))
    return time_s * 1e9, dict(zip(VECTORS, vectors))


def confirm_edges(time_ns, vectors, schedule, where):
    """The phi1 rises in the waveform must fall on the schedule's, so the readings are timed right."""
    from dufringsizer.ringamp import rising_edges

    try:
        found = rising_edges(time_ns, vectors["phi1"])
    except BenchError:
        found = []
    expected = schedule.phi1_rises()
    if len(found) != len(expected) or any(abs(a - b) > TIME_TOLERANCE_NS for a, b in zip(found, expected)):
        raise BenchError(f"{where}: phi1 rises at {len(found)} times, not at the schedule's {len(expected)}")
    if time_ns[-1] < schedule.stop_ns - TIME_TOLERANCE_NS:
        raise BenchError(f"{where} ends at {time_ns[-1]:.3f} ns, before the schedule's {schedule.stop_ns:.3f} ns")


def at(time_ns, values, when):
    return float(numpy.interp(when, time_ns, values))


def ci_voltage(vectors):
    return vectors["cip"] - vectors["sump"] - vectors["cin"] + vectors["sumn"]


def charges_read(time_ns, vectors, schedule):
    """Differential Ci at the start and at the end of each phi1 (V); the changes are the phi1 charges."""
    ci = ci_voltage(vectors)
    ends = [at(time_ns, ci, fall - SAMPLE_BEFORE_NS) for fall in schedule.phi1_falls()]
    return at(time_ns, ci, SETTLED_NS), numpy.array(ends)


def residues(time_ns, vectors, schedule, gain):
    """Core input against its settled reset value at the end of each reset after the first (mV).

    The differential part is referred to the input through gain, the summing node's
    capacitance over Cs; the common mode is left at the core input.
    """
    differential = vectors["ap"] - vectors["an"]
    common = (vectors["ap"] + vectors["an"]) / 2
    settled_d, settled_c = at(time_ns, differential, SETTLED_NS), at(time_ns, common, SETTLED_NS)
    ends = [opened - RESET_SAMPLE_BEFORE_NS for opened in schedule.opens()[1:]]
    return (numpy.array([1e3 * gain * (at(time_ns, differential, t) - settled_d) for t in ends]),
            numpy.array([1e3 * (at(time_ns, common, t) - settled_c) for t in ends]))


def worst(values):
    """(index, value) of the largest magnitude; an empty or non-finite list is refused."""
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise BenchError(f"no finite values to pick the worst of: {values!r}")
    index = int(numpy.argmax(numpy.abs(values)))
    return index, float(values[index])


def memory(changes, references, ci_over_cs=1.0):
    """Each phi1 charge against the same step from a settled start, input-referred (mV).

    The first cycle starts from the settled reset itself, so its settled-start run
    must repeat it; a mismatch there means the two runs are not the same bench.
    """
    changes, references = numpy.asarray(changes, float), numpy.asarray(references, float)
    if changes.shape != references.shape or changes.size < 2:
        raise BenchError(f"{changes.size} phi1 charges against {references.size} settled-start runs")
    difference = 1e3 * (changes - references) * ci_over_cs
    if abs(difference[0]) > SELF_CHECK_MV:
        raise BenchError(f"the settled-start run of the first cycle reads {difference[0]:+.4f} mV off the cycle "
                         f"itself, more than {SELF_CHECK_MV:g} mV")
    index, value = worst(difference[1:])
    return {"memory_mv": [round(float(item), 4) for item in difference], "memory_worst_mv": value,
            "memory_worst_cycle": index + 2,
            "memory_spread_mv": float(difference[1:].max() - difference[1:].min())}


def signals(vectors, core=False):
    """Each output, their difference and common mode; or the same of the core inputs."""
    p, n = (vectors["ap"], vectors["an"]) if core else (vectors["outp"], vectors["outn"])
    return {"p": p, "n": n, "d": p - n, "c": (p + n) / 2}


def twin_figures(time_ns, vectors, schedule):
    """9 ns error of the second cycle against its long phase, and the limit cycles of both long phases."""
    from dufringsizer.ringamp import ERROR_AFTER_NS, tail_window

    edge = schedule.phi1_rises()[1]
    fall = schedule.phi1_falls()[1]
    differential = vectors["outp"] - vectors["outn"]
    long_value = at(time_ns, differential, fall - SAMPLE_BEFORE_NS)
    amplify, amplify_cycling = tail_window(time_ns, signals(vectors), fall - TAIL_NS, fall)
    reset, reset_cycling = tail_window(time_ns, signals(vectors), schedule.stop_ns - TAIL_NS, schedule.stop_ns)
    core, core_cycling = tail_window(time_ns, signals(vectors, core=True), schedule.stop_ns - TAIL_NS,
                                      schedule.stop_ns)
    return {"clocked_error_mv": 1e3 * (at(time_ns, differential, edge + ERROR_AFTER_NS) - long_value),
            "clocked_vd_end": long_value, "clocked_vd_9ns": at(time_ns, differential, edge + ERROR_AFTER_NS),
            "amplify_tail": amplify, "amplify_cycling": amplify_cycling,
            "reset_tail": reset, "reset_core_tail": core,
            "reset_cycling": sorted(set(reset_cycling) | {f"core {name}" for name in core_cycling})}


# ONE POINT
def run_point(folder, base_tokens, gain, ci_over_cs=1.0, steps=None):
    """The clocked run, its twin and the settled-start runs in folder, with base_tokens of the point."""
    from dufringsizer.ringamp import ERROR_AFTER_NS

    targets, charges = read_steps(steps or STEPS)
    main, twin = main_schedule(charges), twin_schedule(charges)
    result, seconds = {}, {}
    runs = {"clocked": main, "clocked_twin": twin}
    read_back = {}
    for name, schedule in runs.items():
        deck = f"ringamp_{name}.sp"
        runner.write(DECK.template, dict(base_tokens, **tokens(schedule, f"{name}.txt", ci_over_cs)), folder, deck)
        figures, seconds[name] = runner.run(folder, deck, DECK.figures, DECK.guard_s)
        time_ns, vectors = read(Path(folder) / f"{name}.txt")
        confirm_edges(time_ns, vectors, schedule, name)
        start, ends = charges_read(time_ns, vectors, schedule)
        runner.agree(f"{name} Ci at the end of the first phi1 (V)", figures["ci_first"], ends[0], 1e-6, 0.0)
        runner.agree(f"{name} Ci at the end of the last phi1 (V)", figures["ci_last"], ends[-1], 1e-6, 0.0)
        core = vectors["ap"] - vectors["an"]
        runner.agree(f"{name} core input in the DC reset (V)", figures["core_settled"],
                     at(time_ns, core, SETTLED_NS), 1e-6, 0.0)
        runner.agree(f"{name} core input at the end of the last reset (V)", figures["core_last"],
                     at(time_ns, core, schedule.opens()[-1] - RESET_SAMPLE_BEFORE_NS), 1e-6, 0.0)
        read_back[name] = (time_ns, vectors, start, ends)

    # settled-start runs, one a cycle
    references = []
    for cycle in range(1, len(charges) + 1):
        schedule = reference_schedule(targets, charges, cycle)
        deck = f"ringamp_settled{cycle}.sp"
        runner.write(DECK.template, dict(base_tokens, **tokens(schedule, f"settled{cycle}.txt", ci_over_cs)),
                     folder, deck)
        figures, seconds[f"settled{cycle}"] = runner.run(folder, deck, DECK.figures, DECK.guard_s)
        references.append(figures["ci_first"] - figures["ci_start"])

    time_ns, vectors, start, ends = read_back["clocked"]
    changes = numpy.diff(numpy.concatenate(([start], ends)))
    result.update(memory(changes, references, ci_over_cs))
    differential, common = residues(time_ns, vectors, main, gain)
    index, value = worst(differential)
    result.update(residue_mv=value, residue_cycle=index + 2, residue_cm_mv=worst(common)[1],
                  residues_mv=[round(float(item), 4) for item in differential])

    time_ns, vectors, _, _ = read_back["clocked_twin"]
    result.update(twin_figures(time_ns, vectors, twin))
    main_time, main_vectors = read_back["clocked"][:2]
    edge = main.phi1_rises()[1]
    main_vd = at(main_time, main_vectors["outp"] - main_vectors["outn"], edge + ERROR_AFTER_NS)
    runner.agree("output 9 ns into the second phi1 of the clocked run and its twin (V)", main_vd,
                 result["clocked_vd_9ns"], 2e-5, 0.0)
    result.update(cycles=len(charges), clocked_seconds=seconds["clocked"],
                  twin_seconds=seconds["clocked_twin"],
                  settled_seconds=max(value for name, value in seconds.items() if name.startswith("settled")),
                  seconds_per_cycle=seconds["clocked"] / len(charges))
    return result


def worst_point(rows, key):
    """(point, value) of the largest magnitude of a figure over measured rows."""
    if not rows:
        raise BenchError("no measured point to pick the worst of")
    index, value = worst([row[key] for row in rows])
    return rows[index]["point"], value


def summary(rows):
    """One line of the worst clocked figures over the measured points."""
    parts = []
    for key, what in (("clocked_error_mv", "clocked error at 9 ns"), ("residue_mv", "reset residue"),
                      ("memory_worst_mv", "memory")):
        point, value = worst_point(rows, key)
        parts.append(f"{what} {value:+.2f} mV at {point}")
    cycling = [row["point"] for row in rows if row["reset_cycling"] or row["amplify_cycling"]]
    parts.append(f"limit cycle at {len(cycling)} of {len(rows)} points")
    return "worst clocked figures: " + ", ".join(parts)


def misses(row):
    """The clocked sizing bounds that a measured point misses, in words."""
    from dufringsizer.ringamp import ERROR_AFTER_NS, ERROR_MAX_MV

    found = []
    if abs(row["clocked_error_mv"]) > ERROR_MAX_MV:
        found.append(f"clocked error at {ERROR_AFTER_NS:g} ns {row['clocked_error_mv']:+.2f} mV")
    if abs(row["residue_mv"]) > RESIDUE_MAX_MV:
        found.append(f"reset residue {row['residue_mv']:+.2f} mV")
    if row["reset_cycling"]:
        found.append("limit cycle in reset")
    if row["amplify_cycling"]:
        found.append("limit cycle in phi1")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dufringsizer.clocked")
    parser.add_argument("--write-steps", action="store_true", help="write the fixed step table from the model")
    arguments = parser.parse_args(argv)
    if not arguments.write_steps:
        parser.error("nothing to do; the clocked runs belong to python -m dufringsizer.ringamp")
    from dufringsizer import schematic
    from dufringsizer.model import load_loop

    targets = write_steps(load_loop(schematic.DESIGN))
    print(f"{STEPS.relative_to(ROOT)}: {len(targets)} cycles, largest target {max(map(abs, targets)):.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
