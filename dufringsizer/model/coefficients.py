import itertools
import json
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from dufringsizer import design
from dufringsizer.model import spectrum
from dufringsizer.model.loop import ModelError, Stimulus, check_loop, simulate

# SWEEP
K1_VALUES = (0.5, 0.75, 1.0)
K5_VALUES = (1.0, 2.0)
U_INSTANT_VALUES = (-0.5, 0.0, 0.5)
AMPLITUDE_DBFS = -4.32
SAMPLES = 2**15
TONES = 12  # input frequencies spread over the band

# BOUNDS
STEP_LIMIT_V = 0.3  # the settling row's output step
SWING_LIMIT_FS = 0.5  # each integrator output, 0.6 V differential or vcm +- 0.3 V a side
SQNR_WINDOW_DB = 1.0  # candidates within this of the best worst-case SQNR count as equal


@dataclass(frozen=True)
class Candidate:
    k1: float
    k5: float
    u_instant: float
    max_o1_fs: float
    max_o2_fs: float
    phi1_step_v: float
    o1_change_v: float
    step_fin_hz: float  # input frequency of the largest phi1 step
    worst_sqnr_db: float
    overloads: int

    @property
    def needs_hold(self):
        # the second integrator samples in phi1, so only u at n + 1/2 needs no second k5 capacitor
        return self.u_instant != 0.5


def tones(loop, samples=SAMPLES):
    last = spectrum.band_edge(samples, loop.osr) - spectrum.LOBE_BINS
    first = 2 * spectrum.LOBE_BINS + 1
    bins = numpy.unique(numpy.floor((numpy.linspace(first, last, TONES) - 1) / 2).astype(int) * 2 + 1)
    return [float(b) * loop.fs_hz / samples for b in bins]


def worst(figures):
    """Greatest swings and step, least SQNR, over the tones of one candidate."""
    if not figures:
        raise ModelError("no tone was run")
    step = max(figures, key=lambda item: item["phi1_step_v"])
    return {
        "max_o1_fs": max(item["max_o1_fs"] for item in figures),
        "max_o2_fs": max(item["max_o2_fs"] for item in figures),
        "phi1_step_v": step["phi1_step_v"],
        "o1_change_v": max(item["o1_change_v"] for item in figures),
        "step_fin_hz": step["fin_hz"],
        "worst_sqnr_db": min(item["sqnr_db"] for item in figures),
        "overloads": sum(item["overloads"] for item in figures),
    }


def profile(loop, amplitude_dbfs=AMPLITUDE_DBFS, samples=SAMPLES):
    """Swings, step and SQNR of one loop at each tone over the band."""
    figures = []
    for fin_hz in tones(loop, samples):
        stimulus = Stimulus(amplitude_dbfs=amplitude_dbfs, fin_hz=fin_hz, samples=samples)
        result = simulate(loop, stimulus, allow_overload=True)
        figures.append(dict(result.swings(), fin_hz=result.fin_hz, overloads=result.overloads,
                            sqnr_db=spectrum.in_band(result.v, result.fin_bin, loop.osr)["sndr_db"]))
    return figures


def evaluate(loop, **options):
    return Candidate(loop.k1, loop.k5, loop.u_instant, **worst(profile(loop, **options)))


def sweep(loop, k1_values=K1_VALUES, k5_values=K5_VALUES, u_instants=U_INSTANT_VALUES, **options):
    candidates = []
    for k1, k5, u_instant in itertools.product(k1_values, k5_values, u_instants):
        trial = loop.replace(k1=k1, k2=1.0 / k1, k5=k5, u_instant=u_instant)
        candidates.append(evaluate(trial, **options))
    return candidates


def step_profiles(loop, candidates, chosen):
    """Largest phi1 step against input frequency for each candidate at the chosen k1."""
    rows = []
    for candidate in candidates:
        if candidate.k1 != chosen.k1:
            continue
        trial = loop.replace(k1=candidate.k1, k2=1.0 / candidate.k1, k5=candidate.k5, u_instant=candidate.u_instant)
        figures = profile(trial)
        rows.append((f"k5 {candidate.k5:g}, u at n{candidate.u_instant:+g}", [item["fin_hz"] for item in figures],
                     [item["phi1_step_v"] for item in figures]))
    return rows


def misses(candidate):
    """The bounds that a candidate misses, empty when it meets them all."""
    found = []
    if candidate.phi1_step_v > STEP_LIMIT_V:
        found.append(f"phi1 step {candidate.phi1_step_v:.3f} V over {STEP_LIMIT_V} V")
    if candidate.max_o1_fs > SWING_LIMIT_FS:
        found.append(f"max |o1| {candidate.max_o1_fs:.3f} FS over {SWING_LIMIT_FS} FS")
    if candidate.max_o2_fs > SWING_LIMIT_FS:
        found.append(f"max |o2| {candidate.max_o2_fs:.3f} FS over {SWING_LIMIT_FS} FS")
    if candidate.overloads:
        found.append(f"quantizer overload at {candidate.overloads} samples")
    return found


def choose(candidates):
    """The candidate that meets the bounds, then the largest k1, no hold capacitor and the smallest step."""
    passing = [candidate for candidate in candidates if not misses(candidate)]
    if not passing:
        raise ModelError("no candidate meets the step, swing and overload bounds")
    best_sqnr = max(candidate.worst_sqnr_db for candidate in passing)
    equal = [c for c in passing if c.worst_sqnr_db >= best_sqnr - SQNR_WINDOW_DB]
    return min(equal, key=lambda c: (-c.k1, c.needs_hold, c.phi1_step_v))


def reason(chosen, candidates):
    others = [c for c in candidates if c.k1 == chosen.k1 and c != chosen and not misses(c)]
    where = "at the end of phi1, where the second integrator samples" if not chosen.needs_hold else \
        "with a second k5 capacitor to hold it"
    text = (f"k1 = {chosen.k1:g} is the largest k1 tried that meets the bounds within {SQNR_WINDOW_DB:g} dB of "
            f"the best worst-case SQNR, so Ci = Cs / k1 stays small. "
            f"With k5 = {chosen.k5:g} and u sampled {chosen.u_instant:+g} period after instant n ({where}) "
            f"the largest phi1 step is {chosen.phi1_step_v:.3f} V at {chosen.step_fin_hz / 1e6:.2f} MHz "
            f"for {AMPLITUDE_DBFS} dBFS over the band, against the {STEP_LIMIT_V} V step of the settling row, "
            f"with max |o1| {chosen.max_o1_fs:.3f} FS, max |o2| {chosen.max_o2_fs:.3f} FS and a worst SQNR "
            f"of {chosen.worst_sqnr_db:.1f} dB.")
    if others:
        text += f" {len(others)} other settings at this k1 also meet the bounds and rank lower."
    else:
        text += " No other setting at this k1 meets the bounds."
    return text


# DESIGN FILE
LABEL = "# LOOP, WRITTEN BY dufringsizer coefficients"


def loop_section(loop, why):
    lines = [
        LABEL,
        "[loop]",
        f"bits = {loop.bits}",
        f"osr = {loop.osr!r}",
        f"fs_hz = {loop.fs_hz!r}",
        f"full_scale_v = {loop.full_scale_v!r}  # differential peak",
        f"k1 = {loop.k1!r}",
        f"k2 = {loop.k2!r}",
        f"k3 = {loop.k3!r}",
        f"k4 = {loop.k4!r}",
        f"k5 = {loop.k5!r}",
        f"u_instant = {loop.u_instant!r}  # periods after instant n at which the k5 branch samples u",
        f"feedback_factor = {loop.feedback_factor!r}  # Ci over the summing-node capacitance",
        f"dac1_gain = {loop.dac1_gain!r}  # DAC1 unit charge over Cs FS / 2^bits",
        f"reason = {json.dumps(why, ensure_ascii=False)}",
    ]
    return lines


def write(path, loop, why):
    """Replace the [loop] table of a design file, or append one, and read it back."""
    path = Path(path)
    try:
        text = design.replace_section(path.read_text(), "loop", loop_section(loop, why), LABEL)
    except design.DesignError as error:
        raise ModelError(f"{path}: {error}") from None

    try:
        table = tomllib.loads(text)["loop"]
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"the [loop] written to {path} is not valid TOML: {error}") from None
    if check_loop(table, str(path)) != loop.replace(reason=why):
        raise ModelError(f"the [loop] written to {path} does not read back as written")
    path.write_text(text)
