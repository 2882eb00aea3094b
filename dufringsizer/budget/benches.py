"""ngspice runs of the noise budget: switch networks, the static phi1 case and the reset case.

Each run is one deck in its own folder under build/budget, written and run
by dufringsizer.runner.
"""
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from dufringsizer import ringamp, runner
from dufringsizer.devices import cmim_capacitance, mos_fingers

ROOT = Path(__file__).resolve().parent.parent.parent
BENCHES = ROOT / "benches" / "budget"
BUILD = ROOT / "build" / "budget"

# The nine points of the specification: MOS, resistor and capacitor corners in step.
POINTS = ringamp.POINTS[:9]

F_REFERENCE_HZ = 1e6  # in-band frequency of the measured transfers
FS_HZ = 50e6
CP_F = 0.3e-12  # wiring and switch junctions on each summing node until extraction, as in the step bench
LOAD_F = ringamp.LOAD_PF * 1e-12
HOLD_MV = 1.0  # a DC-only inductor must hold its two ends within this
OUTPUT_RANGE_V = (0.3, 0.9)  # rest point of the core output
STAGE1_RANGE_UA = (5.0, 2000.0)

# REFERENCE SWITCHES
# The excess F of a switch network is a ratio that does not depend on the
# switch width; these widths only make each network settle well within a phase.
# The integrator sizing sets the real ones.
SWITCHES = {
    "in_n": 10.0, "in_p": 20.0,  # input transmission gate
    "vcm_n": 5.0, "vcm_p": 10.0,  # vcm transmission gate
    "refp": 1.0, "refn": 0.5,  # DAC1 unit switches to vrefp (pMOS) and vrefn (nMOS)
    "sum": 10.0,  # summing-node switch to vcm (phi2e)
}
SWITCH_L_UM = 0.13

# name, template, figures, recorded seconds on one thread
DECKS = {
    "switches": runner.Deck(BENCHES / "switches.sp", (
        "c_cs", "c_cu", "c_cc", "v2_in_lo", "v2_in_mid", "v2_in_hi", "v2_vcm", "v2_refp", "v2_refn", "v2_sum",
        "v2_rst"), 0.37),
    "phi1": runner.Deck(BENCHES / "phi1.sp", (
        "out_p", "out_n", "hold_p_mv", "hold_n_mv", "sum_p", "sum_n", "i1_p_ua", "i1_n_ua", "supply_ua", "h_in",
        "h_cc", "h_q", "core_density_v2hz", "i3_p_ua", "i3_n_ua", "gm1_p", "gm1_n", "probe_in", "probe_cc"), 0.62),
    "reset": runner.Deck(BENCHES / "reset.sp", (
        "rest_p", "rest_n", "hold_p_mv", "hold_n_mv", "release_hold_p_mv", "i1_p_ua", "i1_n_ua", "c_release"),
        1.17),
}
# FINAL APPROACH
# The amplifier line is read with stage 3 held at the current that it carries when the
# differential output enters, for good, this band about its value at the end of phi1
# in the noiseless one-cycle transient. The rule is fixed, not fitted to a point.
APPROACH_BAND_MV = 1.0
PHI1_READ_BEFORE_NS = 0.05  # the transient deck reads Ci at 19.9 ns, phi1 starts to fall at 19.95 ns
TRANSIENT_VECTORS = ("outp", "outn", "i3p", "i3n", "phi1")
HELD_TOLERANCE_UA = 0.1  # the held stage 3 current against the drawn current, besides 2%

# white region of the core's input-referred noise, above the flicker corner and below the
# frequencies where the loop's transfer has fallen away
CORE_BAND_HZ = (25e6, 400e6)

BenchError = runner.BenchError


@dataclass(frozen=True)
class Capacitors:
    """Drawn cap_cmim sides in um: Cs, one DAC1 unit Cu and Ci square, C_C as drawn in the ring amplifier."""
    cs_w: float
    cu_w: float
    ci_w: float
    cc_w: float
    cc_l: float

    def at(self, cap_corner):
        """Capacitances in F at a cornerCAP corner."""
        return {
            "cs": cmim_capacitance(self.cs_w, self.cs_w, cap_corner),
            "cu": cmim_capacitance(self.cu_w, self.cu_w, cap_corner),
            "ci": cmim_capacitance(self.ci_w, self.ci_w, cap_corner),
            "cc": cmim_capacitance(self.cc_w, self.cc_l, cap_corner),
        }


# NETLIST
PROBES = (
    ("XCCP ap inp ", "XCCP ccp inp "),
    ("XCCN an inn ", "XCCN ccn inn "),
    ("XMRP outp phir ap ", "XMRP outp phir rsp "),
    ("XMRN outn phir an ", "XMRN outn phir rsn "),
)
HEADER = ".subckt ringamp inp inn outp outn phir vdd vss"


def probed_netlist(text, capacitors):
    """The ring-amplifier cell with its core inputs and the C_C and reset-switch ends as ports.

    The bench puts a source between each pair, zero volts in the static
    benches and trnoise in the transient. C_C is drawn at the size asked for.
    """
    lines = text.splitlines()
    headers = [i for i, line in enumerate(lines) if line.strip() == HEADER]
    if len(headers) != 1:
        raise BenchError(f"the ring-amplifier netlist must hold one '{HEADER}', found {len(headers)}")
    lines[headers[0]] = HEADER.replace("ringamp ", "ringamp_probed ") + " ap an ccp ccn rsp rsn"
    for old, new in PROBES:
        found = [i for i, line in enumerate(lines) if line.startswith(old)]
        if len(found) != 1:
            raise BenchError(f"the ring-amplifier netlist must hold one line starting '{old.strip()}', "
                             f"found {len(found)}")
        line = lines[found[0]].replace(old, new, 1)
        if new.startswith("XCC"):
            line, count = re.subn(r"w=\S+ l=\S+", f"w={capacitors.cc_w:g}u l={capacitors.cc_l:g}u", line)
            if count != 1 or "cap_cmim" not in line:
                raise BenchError(f"C_C is not a cap_cmim with w and l: {lines[found[0]]}")
        lines[found[0]] = line
    return "\n".join(lines) + "\n"


# DECKS
def _switch_tokens():
    tokens = {}
    for name, width in SWITCHES.items():
        ng, finger = mos_fingers(width, SWITCH_L_UM)
        key = name.upper()
        tokens[f"@{key}_W@"] = f"{ng * finger:g}"
        tokens[f"@{key}_NG@"] = str(ng)
    return tokens


def tokens(point, capacitors, design):
    name, mos, res, cap, temp = point
    reset = design["ringamp"]["mn_reset"]
    ng, finger = mos_fingers(reset["w"], reset["l"])
    if "correction" not in design:
        raise BenchError("the design file has no [correction] section for the common-mode branch")
    c_q = design["correction"]["c_q"]
    values = {
        "@MOS@": mos, "@RES@": res, "@CAP@": cap, "@TEMP@": str(temp),
        "@NETLIST@": "ringamp_probed.spice",
        "@CS_W@": f"{capacitors.cs_w:g}", "@CU_W@": f"{capacitors.cu_w:g}", "@CI_W@": f"{capacitors.ci_w:g}",
        "@CC_W@": f"{capacitors.cc_w:g}", "@CC_L@": f"{capacitors.cc_l:g}",
        "@CP@": f"{CP_F:g}", "@LOAD@": f"{LOAD_F:g}",
        "@FREF@": f"{F_REFERENCE_HZ:g}", "@FRELEASE@": f"{FS_HZ:g}",
        "@CORE_FROM@": f"{CORE_BAND_HZ[0]:g}", "@CORE_TO@": f"{CORE_BAND_HZ[1]:g}",
        "@RST_W@": f"{ng * finger:g}", "@RST_L@": f"{reset['l']:g}", "@RST_NG@": str(ng),
        "@CQ_W@": f"{c_q['w']:g}", "@CQ_L@": f"{c_q['l']:g}",
        "@HOLD_P@": "0", "@HOLD_N@": "0", "@RAW@": "phi1_noise.raw", "@CORE_AC@": "phi1_core_ac",
        "@WAVE@": "transient.txt",
    }
    values.update(_switch_tokens())
    return values


def cds_weight(frequency, fs=FS_HZ):
    """Weight of the reset's correlated double sampling, half a period apart.

    Below fs/3 the sample on C_C and the amplify sample share their noise and
    it cancels as 4 sin^2(pi f / 2 fs), which reaches 1 at fs/3; from there
    on the weight is 1 and each configuration's noise is counted once, in
    its own line.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    return numpy.where(frequency >= fs / 3, 1.0, 4 * numpy.sin(numpy.pi * frequency / (2 * fs)) ** 2)


def integrate(frequency, density):
    """Integral of a density squared (V^2/Hz) over frequency, trapezoidal on the deck's grid."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.size < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise BenchError("a noise spectrum needs a rising frequency grid")
    power = density ** 2
    return float(numpy.sum(0.5 * (power[1:] + power[:-1]) * numpy.diff(frequency)))


def device_totals(vectors):
    """Per-device output noise densities, leaving out each device's sub-sources."""
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    return {name[len("onoise_"):]: vectors[name] for name in names
            if not any(name != other and name.startswith(other + "_") for other in names)}


CMFB = re.compile(r"\.xdut\.xr[sf][pn]\[")


def split_noise(path, fs=FS_HZ):
    """Weighted output noise power of a raw file: total, CMFB resistors, and the rest."""
    vectors = runner.read_raw(path)
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise BenchError(f"{path} holds no noise spectrum")
    frequency = vectors["frequency"]
    weight = numpy.sqrt(cds_weight(frequency, fs))
    total = integrate(frequency, vectors["onoise_spectrum"] * weight)
    devices = device_totals(vectors)
    if not devices:
        raise BenchError(f"{path} holds no device noise; the deck must ask for a summary")
    parts = {name: integrate(frequency, density * weight) for name, density in devices.items()}
    summed = sum(parts.values())
    if abs(summed - total) > 0.01 * total:
        raise BenchError(f"{path}: device noise adds up to {summed:.4g} V^2 against a total of {total:.4g} V^2")
    cmfb = sum(value for name, value in parts.items() if CMFB.search(name))
    return {"total": total, "cmfb": cmfb, "rest": total - cmfb}


# ONE POINT
def _check_range(where, value, low, high):
    if not low <= value <= high:
        raise BenchError(f"{where} = {value:g} lies outside {low:g} to {high:g}")


def approach_current(path, band_mv=APPROACH_BAND_MV):
    """Net stage 3 current of each half (A, into its output) as the output enters its last band.

    The differential output must leave the band about its value at the end of
    phi1 after phi1 rises, or the transient held no step to approach.
    """
    from dufringsizer.ringamp import falling_edges, rising_edges

    time_s, columns = runner.read_columns(path, len(TRANSIENT_VECTORS))
    time_ns, vectors = time_s * 1e9, dict(zip(TRANSIENT_VECTORS, columns))
    try:
        rises, falls = rising_edges(time_ns, vectors["phi1"]), falling_edges(time_ns, vectors["phi1"])
    except BenchError:
        rises, falls = [], []
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise BenchError(f"{path} holds {len(rises)} rises and {len(falls)} falls of phi1, not one phase")
    end = falls[0] - PHI1_READ_BEFORE_NS
    differential = vectors["outp"] - vectors["outn"]
    final = float(numpy.interp(end, time_ns, differential))
    inside = numpy.nonzero((time_ns >= rises[0]) & (time_ns <= end))[0]
    outside = inside[numpy.abs(differential[inside] - final) * 1e3 > band_mv]
    if not len(outside):
        raise BenchError(f"{path}: the output never leaves the {band_mv:g} mV band about its final value in phi1")
    last = outside[-1]
    if last + 1 >= len(time_ns) or time_ns[last + 1] > end:
        raise BenchError(f"{path}: the output is still outside the {band_mv:g} mV band at the end of phi1")
    # crossing of the band's edge between the last sample outside and the next
    distance = numpy.abs(differential - final) * 1e3 - band_mv
    fraction = distance[last] / (distance[last] - distance[last + 1])
    enter = float(time_ns[last] + fraction * (time_ns[last + 1] - time_ns[last]))
    return {"enter_ns": enter - rises[0],
            "i3_p": float(numpy.interp(enter, time_ns, vectors["i3p"])),
            "i3_n": float(numpy.interp(enter, time_ns, vectors["i3n"]))}


def check_held(point, approach, figures):
    """The held deck's stage 3 must carry the drawn current, in the sense the transient gave."""
    for side in "pn":
        drawn, held = 1e6 * approach[f"i3_{side}"], figures[f"i3_{side}_ua"]
        if abs(held - drawn) > HELD_TOLERANCE_UA + 0.02 * abs(drawn):
            raise BenchError(f"{point}: stage 3 of the {side} half carries {held:.3f} uA in the held phi1 deck "
                             f"against {drawn:.3f} uA drawn from its output")


def check_operating_point(point, phi1, reset, approach=None):
    """Fail on an operating point that the DC-only elements did not hold (design review R4)."""
    decks = ((phi1, "phi1"), (reset, "reset")) + (((approach, "phi1 held"),) if approach else ())
    for figures, deck in decks:
        for key in ("hold_p_mv", "hold_n_mv"):
            _check_range(f"{point} {deck} {key}", abs(figures[key]), 0.0, HOLD_MV)
        for key in ("i1_p_ua", "i1_n_ua"):
            _check_range(f"{point} {deck} {key}", figures[key], *STAGE1_RANGE_UA)
    _check_range(f"{point} reset release_hold_p_mv", abs(reset["release_hold_p_mv"]), 0.0, HOLD_MV)
    for figures, deck in ((phi1, "phi1"),) + (((approach, "phi1 held"),) if approach else ()):
        for key in ("out_p", "out_n"):
            _check_range(f"{point} {deck} {key}", figures[key], *OUTPUT_RANGE_V)
        for key in ("sum_p", "sum_n"):
            _check_range(f"{point} {deck} {key}", figures[key], 0.59, 0.61)
    for key in ("rest_p", "rest_n"):
        _check_range(f"{point} reset {key}", reset[key], *OUTPUT_RANGE_V)


def run_point(point, capacitors, design, netlist_text, build):
    folder = runner.fresh_folder(Path(build) / point[0])
    (folder / "ringamp_probed.spice").write_text(probed_netlist(netlist_text, capacitors))
    values = tokens(point, capacitors, design)
    result = {"point": point[0], "mos": point[1], "res": point[2], "cap": point[3], "temp": point[4]}
    seconds = {}
    decks = {}
    for name, deck in DECKS.items():
        decks[name], seconds[name] = runner.run_deck(deck, values, folder)

    # noiseless one-cycle transient, then phi1 with stage 3 held where it stood on the final approach
    from dufringsizer.budget import trnoise
    (folder / "silent.inc").write_text(trnoise.silent_include())
    _, seconds["transient"] = runner.run_deck(trnoise.DECK, dict(values, **{"@SOURCES@": "silent.inc",
                                                                             "@SEED@": "0"}), folder)
    approach = approach_current(folder / "transient.txt")
    held = {"@HOLD_P@": f"{approach['i3_p']:.6g}", "@HOLD_N@": f"{approach['i3_n']:.6g}",
            "@RAW@": "phi1_held_noise.raw", "@CORE_AC@": "phi1_held_core_ac"}
    runner.write(DECKS["phi1"].template, dict(values, **held), folder, "phi1_held.sp")
    decks["held"], seconds["held"] = runner.run(folder, "phi1_held.sp", DECKS["phi1"].figures,
                                                DECKS["phi1"].guard_s)
    check_held(point[0], approach, decks["held"])
    check_operating_point(point[0], decks["phi1"], decks["reset"], decks["held"])
    result["switches"] = decks["switches"]
    result["phi1"] = dict(decks["phi1"], noise=split_noise(folder / "phi1_noise.raw"))
    result["held"] = dict(decks["held"], noise=split_noise(folder / "phi1_held_noise.raw"), **approach)
    result["c_q"] = cmim_capacitance(float(values["@CQ_W@"]), float(values["@CQ_L@"]), point[3])
    result["reset"] = dict(decks["reset"], noise=split_noise(folder / "reset_noise.raw"))
    result["seconds"] = seconds
    return result


def run(capacitors, design, netlist_text, points=POINTS, workers=None, build=BUILD):
    """Every deck at every point; a point that fails is runner.Refused with its reason, and the rest go on."""
    workers = workers or min(len(points), os.cpu_count() or 1)
    return runner.run_points(lambda point: run_point(point, capacitors, design, netlist_text, build), points,
                             workers)
