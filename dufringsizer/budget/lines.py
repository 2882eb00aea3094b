"""Lines of the noise budget, per point, from the measured switch, amplifier and reset figures.

Every line is input-referred, differential (both halves) and in-band: a
sampled white noise spreads over 0 to fs/2, so the band holds 1/OSR of it.
The table follows the Noise budget section of the architecture.
"""
import math
from dataclasses import dataclass

from dufringsizer.budget.benches import CP_F, BenchError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
DAC1_UNITS = 31
CAPACITANCE_TOLERANCE = 0.005  # measured cap_cmim against the kit formula

# The Cs line counts one kT/C for each phase that leaves charge on Cs: the
# sampling in phi2 through the input switch and the transfer in phi1 through
# the vcm switch. The prediction check tests this count on its own line.
CS_PHASES = ("phi2 sampling", "phi1 transfer")

LINES = (
    ("cs", "Cs, sampling and transfer"),
    ("dac", "DAC1, both phases"),
    ("cc", "C_C reset sample"),
    ("release", "Summing node released from vcm"),
    ("amplifier", "Ring amplifier in phi1, final approach"),
    ("cmfb", "CMFB resistors"),
)
CM_CORRECTION = ("Common-mode charge correction", "not counted; each driven plate is shared by both halves, "
                 "so the noise sampled on it is common mode")
STATIC_AMPLIFIER = "Ring amplifier in phi1, static rest point (not in the total)"


def kelvin(temp_c):
    return temp_c + KELVIN


def ktc_differential(capacitance, temp_kelvin):
    """Per-phase kT/C of one capacitor in each half, read differentially (V^2): the two halves add."""
    if capacitance <= 0 or temp_kelvin <= 0:
        raise ValueError("kT/C needs a positive capacitance and temperature")
    return 2 * BOLTZMANN * temp_kelvin / capacitance


def _positive(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BenchError(f"{where} must be a positive measured figure, got {value!r}")
    return float(value)


def excess(point):
    """Excess F of each switch network over kT/C at one point, from the switch deck."""
    switches = point["switches"]
    temp = kelvin(point["temp"])
    ktc_cs = BOLTZMANN * temp / _positive("c_cs", switches["c_cs"])
    ktc_cu = BOLTZMANN * temp / _positive("c_cu", switches["c_cu"])
    ktc_cc = BOLTZMANN * temp / _positive("c_cc", switches["c_cc"])
    f = {key: _positive(f"v2_{key}", switches[f"v2_{key}"]) / ktc_cs
         for key in ("in_lo", "in_mid", "in_hi", "vcm", "sum")}
    f["refp"] = _positive("v2_refp", switches["v2_refp"]) / ktc_cu
    f["refn"] = _positive("v2_refn", switches["v2_refn"]) / ktc_cu
    f["reset_switch"] = _positive("v2_rst", switches["v2_rst"]) / ktc_cc
    # The input switch is taken at its worst level over the input range.
    f["in"] = max(f["in_lo"], f["in_mid"], f["in_hi"])
    # DAC1 units sit on vrefp or vrefn by the code; over a zero-mean input each
    # reference carries half of them on average.
    f["ref"] = (f["refp"] + f["refn"]) / 2
    return f


def check_capacitors(point, capacitors):
    """The switch deck's measured capacitances must equal the kit formula at the point's corner."""
    expected = capacitors.at(point["cap"])
    for key, name in (("cs", "c_cs"), ("cu", "c_cu"), ("cc", "c_cc")):
        measured = _positive(name, point["switches"][name])
        if abs(measured / expected[key] - 1) > CAPACITANCE_TOLERANCE:
            raise BenchError(f"{point['point']}: {name} measured {measured * 1e12:.4f} pF against "
                             f"{expected[key] * 1e12:.4f} pF from the kit formula at {point['cap']}")
    return expected


def cs_line(phase_excess, capacitance, temp_kelvin, osr):
    """The Cs line: one differential kT/Cs for each phase in CS_PHASES, times that phase's excess F."""
    if len(phase_excess) != len(CS_PHASES):
        raise ValueError(f"the Cs line needs one excess for each of {len(CS_PHASES)} phases")
    return sum(phase_excess) * ktc_differential(capacitance, temp_kelvin) / osr


def dac_line(f_ref, f_vcm, cs, cu, temp_kelvin, osr):
    """The DAC1 line: the 31 units' charge noise of both phases over Cs squared."""
    return (f_ref + f_vcm) * ktc_differential(cs, temp_kelvin) * DAC1_UNITS * cu / cs / osr


@dataclass(frozen=True)
class Measured:
    """What the benches gave at one point, reduced to what the lines need."""
    point: str
    temp: float  # C
    cap: str
    f: dict
    g: float  # summing-node to input gain, from the C_C probe over the input transfer
    h_in: float  # input to differential Ci voltage in phi1
    charge_to_input: float  # input-referred volts per coulomb on the summing node (about 1/Cs)
    cc_sample: float  # differential V^2 across C_C that the reset leaves
    release_capacitance: float  # F, summing node as the phi2e switch opens
    phi1_rest: float  # differential V^2 on Ci in phi1 at the rest point, without the CMFB resistors
    phi1_cmfb: float  # the CMFB resistors' part
    core_density: float  # V^2/Hz, phi1 noise referred to the differential core input, white region
    held_rest: float  # differential V^2 on Ci in phi1 with stage 3 held at its final-approach current
    held_h_in: float  # input to differential Ci voltage in that held deck
    held_current_ua: tuple  # net stage 3 current of each half, held there
    enter_ns: float  # when the noiseless output entered its last band, after the phi1 edge
    c_q: float  # F, each capacitor of the common-mode correction branch


# g is a ratio of capacitors whatever the loop gain. h_in is Ci/Cs times
# T/(1 + T) of the loop at the reference frequency, so it lies under about 1.03
# Ci/Cs; a weak loop can put it far lower (0.69 at ff, -40 C at the static rest
# point), so the probes themselves are read back instead of a floor on h_in.
G_TOLERANCE = 0.03
H_IN_MAX = 1.03
PROBE_TOLERANCE = 1e-3  # differential amplitude of each AC probe, 1 V


def check_probes(point_name, figures):
    """Each AC probe of a phi1 deck must drive 1 V differentially, or its transfer is scaled."""
    for key in ("probe_in", "probe_cc"):
        value = figures.get(key)
        if not isinstance(value, (int, float)) or not abs(value - 1.0) <= PROBE_TOLERANCE:
            raise BenchError(f"{point_name}: {key} drives {value!r} V, not 1 V")


def check_transfers(point_name, g, h_in, c, c_q, held_h_in=None):
    """The phi1 deck's transfers against their hand figures from the capacitors c of the point's corner.

    The summing node carries Cs, 31 Cu, Cp and two correction capacitors of c_q.
    """
    hand_g = (c["cs"] + DAC1_UNITS * c["cu"] + CP_F + 2 * c_q) / c["cs"]
    if abs(g / hand_g - 1) > G_TOLERANCE:
        raise BenchError(f"{point_name}: g measured {g:.4f} against (Cs + 31 Cu + Cp + 2 c_q) / Cs = {hand_g:.4f}, "
                         f"more than {G_TOLERANCE:.0%} apart")
    hand_h = c["ci"] / c["cs"]
    for what, value in (("input transfer", h_in), ("input transfer with stage 3 held", held_h_in)):
        if value is not None and not 0 < value <= H_IN_MAX * hand_h:
            raise BenchError(f"{point_name}: the {what} measured {value:.4f} against Ci / Cs = {hand_h:.4f}, "
                             f"above {H_IN_MAX:g} times it")


def measured(point, capacitors):
    c = check_capacitors(point, capacitors)
    phi1, reset, held = point["phi1"], point["reset"], point["held"]
    h_in = _positive("h_in", phi1["h_in"])
    g = _positive("h_cc", phi1["h_cc"]) / h_in
    c_q = _positive("c_q", point["c_q"])
    held_h_in = _positive("held h_in", held["h_in"])
    check_probes(point["point"], phi1)
    check_probes(point["point"], held)
    check_transfers(point["point"], g, h_in, c, c_q, held_h_in)
    return Measured(
        point=point["point"], temp=point["temp"], cap=point["cap"], f=excess(point),
        g=g, h_in=h_in,
        charge_to_input=_positive("h_q", phi1["h_q"]) / h_in,
        cc_sample=_positive("reset noise", reset["noise"]["total"]),
        release_capacitance=_positive("c_release", reset["c_release"]),
        phi1_rest=_positive("phi1 noise", phi1["noise"]["rest"]),
        phi1_cmfb=_positive("phi1 CMFB noise", phi1["noise"]["cmfb"]),
        core_density=_positive("core_density_v2hz", phi1["core_density_v2hz"]),
        held_rest=_positive("held phi1 noise", held["noise"]["rest"]), held_h_in=held_h_in,
        held_current_ua=(1e6 * held["i3_p"], 1e6 * held["i3_n"]), enter_ns=_positive("enter_ns", held["enter_ns"]),
        c_q=c_q,
    )


def lines(m, capacitors, osr):
    """Budget lines in V^2 at one point for the capacitors that were measured."""
    c = capacitors.at(m.cap)
    temp = kelvin(m.temp)
    f = m.f
    return {
        "cs": cs_line((f["in"], f["vcm"]), c["cs"], temp, osr),
        "dac": dac_line(f["ref"], f["vcm"], c["cs"], c["cu"], temp, osr),
        "cc": m.g ** 2 * m.cc_sample / osr,
        "release": f["sum"] * ktc_differential(m.release_capacitance, temp)
        * (m.release_capacitance * m.charge_to_input) ** 2 / osr,
        "amplifier": m.held_rest / m.held_h_in ** 2 / osr,
        "cmfb": m.phi1_cmfb / m.h_in ** 2 / osr,
    }


def static_amplifier(m, osr):
    """The amplifier line at the static phi1 rest point, printed beside the final-approach line."""
    return m.phi1_rest / m.h_in ** 2 / osr


def total(values):
    return sum(values.values())


def uvrms(power):
    return 1e6 * math.sqrt(power)


def compare_db(reference, measured, tolerance_db, what="noise comparison"):
    """Difference in dB of a measured power over a reference one, and whether it lies within the tolerance."""
    for name, value in (("reference", reference), ("measured", measured)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"the {name} figure of the {what} must be a positive power, got {value!r}")
    difference = 10 * math.log10(measured / reference)
    return difference, abs(difference) <= tolerance_db


def worst(per_point):
    """Name of the point with the largest total; per_point maps point names to line dictionaries."""
    if not per_point:
        raise BenchError("no point to pick the worst of")
    return max(per_point, key=lambda name: total(per_point[name]))


def predicted(m, reference, candidate, osr, measured_lines=None):
    """Lines for candidate capacitors, scaled from the ones measured with reference.

    kT/C lines follow their formulas with the measured F. The C_C line keeps
    the measured reset excess and recomputes g with the summing-node parasitic
    inferred from the measured g. The amplifier and CMFB lines are held at the
    measured value: with Cs and Ci doubled the final-approach line moved by 0.18
    to 2.8 times in power over the points, in both senses, so no simple scaling
    holds. The search's pick is then measured again.
    """
    if measured_lines is None:
        measured_lines = lines(m, reference, osr)
    old, new = reference.at(m.cap), candidate.at(m.cap)
    temp = kelvin(m.temp)
    parasitic = (m.g - 1) * old["cs"] - DAC1_UNITS * old["cu"]
    g_new = (new["cs"] + DAC1_UNITS * new["cu"] + parasitic) / new["cs"]
    f_reset = m.cc_sample / ktc_differential(old["cc"], temp)
    f = m.f
    return {
        "cs": cs_line((f["in"], f["vcm"]), new["cs"], temp, osr),
        "dac": dac_line(f["ref"], f["vcm"], new["cs"], new["cu"], temp, osr),
        "cc": g_new ** 2 * f_reset * ktc_differential(new["cc"], temp) / osr,
        "release": measured_lines["release"] * (old["cs"] / new["cs"]) ** 2,
        "amplifier": measured_lines["amplifier"],
        "cmfb": measured_lines["cmfb"],
    }
