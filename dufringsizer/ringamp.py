import argparse
import json
import math
import shutil
import sys
import time
from pathlib import Path

import numpy

from dufringsizer import design as design_file
from dufringsizer import clocked, runner, schematic
from dufringsizer.devices import DeviceError, cmim_capacitance
from dufringsizer.runner import BenchError, Refused

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "sizing"
BUILD = ROOT / "build" / "sizing"
NETLIST = ROOT / "build" / "netlist" / "ringamp.spice"
LIBRARIES = {"mos": "cornerMOSlv.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib"}

# SIZING POINTS
# name, MOS corner, resistor corner, capacitor corner, temperature
POINTS = [
    ("tt_m40", "mos_tt", "res_typ", "cap_typ", -40),
    ("tt_27", "mos_tt", "res_typ", "cap_typ", 27),
    ("tt_125", "mos_tt", "res_typ", "cap_typ", 125),
    ("ss_m40", "mos_ss", "res_wcs", "cap_wcs", -40),
    ("ss_27", "mos_ss", "res_wcs", "cap_wcs", 27),
    ("ss_125", "mos_ss", "res_wcs", "cap_wcs", 125),
    ("ff_m40", "mos_ff", "res_bcs", "cap_bcs", -40),
    ("ff_27", "mos_ff", "res_bcs", "cap_bcs", 27),
    ("ff_125", "mos_ff", "res_bcs", "cap_bcs", 125),
    ("ss_resbcs_m40", "mos_ss", "res_bcs", "cap_wcs", -40),
    ("ff_reswcs_125", "mos_ff", "res_wcs", "cap_bcs", 125),
]

# name, template, figures, recorded seconds on one thread
DECKS = {
    "reset": runner.Deck(BENCHES / "ringamp_reset.sp", (
        "supply_ua", "i1_p_ua", "i2_p_ua", "i3n_p_ua", "i3p_p_ua", "vgs_mn3_p", "vsg_mp3_p", "vth_mn3_p",
        "vth_mp3_p", "ro3_p_kohm", "i1_n_ua", "i2_n_ua", "vgs_mn3_n", "vsg_mp3_n", "out_p", "out_n",
        "gm1", "gds1", "gm2", "gds2", "gm3", "gds3"), 0.5),
    "step": runner.Deck(BENCHES / "ringamp_step.sp", (
        "vd_9ns", "vd_end", "error_mv", "overshoot_mv", "tail_pp_mv", "amplify_rest_ua"), 19.0),
    "cycle": runner.Deck(BENCHES / "ringamp_cycle.sp", ("cycle_supply_ua", "peak_supply_ua"), 9.7),
    "loopgain": runner.Deck(BENCHES / "ringamp_loopgain.sp", (
        "zero_out_p", "zero_out_n", "zero_hold_p_mv", "zero_hold_n_mv", "zero_sum_p_mv", "zero_sum_n_mv",
        "zero_gain_db", "zero_core_db",
        "step_out_p", "step_out_n", "step_hold_p_mv", "step_hold_n_mv", "step_sum_p_mv", "step_sum_n_mv",
        "step_gain_db", "step_core_db"), 0.7,
        also_refuse=("gmin stepping", "source stepping")),
    # R_S and R_F at each point for the hand figures, and the CMFB noise of make cmfb-noise
    "cmfb": runner.Deck(BENCHES / "ringamp_cmfb_noise.sp", (
        "r_f_ohm", "r_s_ohm", "density_10k_a2hz", "density_1meg_a2hz"), 0.6),
}
# the common-mode deck runs twice at each point, with the stimulus of CM_RUNS
CM = runner.Deck(BENCHES / "ringamp_cm.sp", ("cm_first_mv", "cm_last_mv"), 37.0)
CM_RUNS = ("signal", "quiet")

MAX_WORKERS = 3
SETTLE_BAND_MV = 1.0
ERROR_AFTER_NS = 9.0  # the settling row's time after the phi1 edge
END_AFTER_NS = 200.0  # long-phase reference of the step bench, after the phi1 edge
TAIL_AFTER_NS = (100.0, 200.0)  # last 100 ns of the step bench, after the phi1 edge
CYCLE_WINDOW_NS = (41.0, 61.0)  # third period of the cycle bench
LIMIT_CYCLE_MV = 1.0  # tail swing that counts as a limit cycle
LIMIT_CYCLE_LEGS = 3  # moves of that swing; a creep makes one, an overshoot two
LIMIT_CYCLE_LEGS_FLAT = 5  # the same with the straight-line fit taken out; a lone overshoot makes up to four
STEP_TOLERANCE = 0.1  # long-phase output within this fraction of the expected step
LOAD_PF = 1.0  # second integrator's sampling capacitor on each output, until it is sized

VCM_V = 0.6
PERIOD_NS = 20.0  # 50 MS/s
PHI1_RISE_NS = 1.5  # phi1 starts to rise this long into each period of the clocked decks
PHI1_FALL_NS = 11.2  # and starts to fall
T1_NS = PHI1_FALL_NS - PHI1_RISE_NS  # the amplify phase, the window of the resistive correction and its noise

# LOOP-PROBE GAIN
GAIN_SEARCH_HZ = (100.0, 1e6)  # the gain is the top of the loop-gain curve within this range
POLE_MARGIN = 30.0  # the first pole must lie at least this many times above the top
FLAT_SPAN = 3.0  # the gain is read again this many times below and above the top
FLAT_DB = 0.1  # and must not fall there by more
HOLD_MV = 1.0  # operating point of the loop-gain deck against the reset deck and the step's end
REST_POINTS = ("zero", "step")  # zero signal, and the outputs where the step bench ends

# COMMON-MODE BENCH
CM_CYCLES = 16
CM_FIT_FROM = 3  # the first cycles (the first from a DC reset) are start-up and stay out of the fit
CM_LAST = 4  # the measured worst is taken over this many last cycles
CM_START_MV = 30.0  # stated common-mode offset of Ci at the start, opposite in sign to the steady error
CM_QINJ_FC = 4.0  # stated disturbance into each summing node a cycle (1 mV of reference common mode on 4 pF)
CM_SAMPLE_BEFORE_NS = 0.1  # the output common mode is read this long before phi1 starts to fall
CM_FIT_SPREAD_MV = 0.5  # least span of the fitted cycles
CM_FIT_RESIDUE = 0.25  # rms residue of the fit against the rms change a cycle, above which the fit is refused

# SIZING BOUNDS (architecture, first integrator; design review C3 and its amendment)
ERROR_MAX_MV = 1.0
GAIN_MIN_DB = 55.0
ALPHA_MIN = 0.1
CM_STEADY_MAX_MV = 10.0
CM_ROW_MAX_MV = 20.0  # the cm_error row of the specification

# STEP AND CYCLE BENCH NETWORK, EACH HALF
# Ideal capacitors in pF and the input step on each Cs bottom plate in V. The
# correction branch (c_q, each of its four capacitors) comes from the design file.
STEP_BENCH = {"cs": 4.0, "cu": 4.0, "cp": 0.3, "ci": 4.0, "input_step": 0.15}
STEP_V = 2 * STEP_BENCH["input_step"] * STEP_BENCH["cs"] / STEP_BENCH["ci"]  # differential output step


def bench_network(design):
    """The bench network in pF with c_q of the design file's correction branch at cap_typ."""
    if "correction" not in design:
        raise design_file.DesignError("the design file has no [correction] section for the common-mode branch")
    c_q = design["correction"]["c_q"]
    return dict(STEP_BENCH, c_q=cmim_capacitance(c_q["w"], c_q["l"]) * 1e12)


def feedback(network):
    """Differential feedback factor of the amplify phase: Ci over all that hangs on the summing node.

    Each summing node carries two c_q whose driven plates take opposite outputs, so
    for a differential signal they load the node and feed nothing back.
    """
    total = sum(network[name] for name in ("cs", "cu", "cp", "ci")) + 2 * network["c_q"]
    return network["ci"] / total


def summing_gain(network):
    """Summing node to input, g: all the capacitance on a summing node but Ci, over Cs."""
    return (network["cs"] + network["cu"] + network["cp"] + 2 * network["c_q"]) / network["cs"]


def alpha_hand(network, r_s_ohm, r_f_ohm, t1_ns=T1_NS):
    """Share of the output common-mode error that one phi1 corrects, by charge conservation.

    The branch takes 2 c_q (vc - vcm) from each summing node and the resistors
    (vc - vcm) T1 / (R_S + R_F); Ci gives both, so the error falls by that over
    Ci plus both.
    """
    taken_pf = 2 * network["c_q"] + t1_ns * 1e3 / (r_s_ohm + r_f_ohm)
    return taken_pf / (network["ci"] + taken_pf)


def confirm_step(final_v, expected_v=STEP_V, tolerance=STEP_TOLERANCE):
    """Refuse a long-phase differential output that is not the step the bench applies."""
    if not math.isfinite(final_v) or abs(final_v - expected_v) > tolerance * expected_v:
        raise BenchError(f"long-phase output {final_v:.4g} V is not the {expected_v:g} V step "
                         f"within {tolerance:.0%}, so the amplifier did not take the step")
    return final_v


STEP_VECTORS = ("outp", "outn", "sump", "sumn", "supply", "phi1")  # wrdata of the step deck, in order
CYCLE_VECTORS = ("supply", "phi1")


def read_waveform(path, names):
    """Time (ns) and the named vectors of a bench's wrdata file."""
    time_s, vectors = runner.read_columns(path, len(names))
    return time_s * 1e9, dict(zip(names, vectors))


def crossing(time_ns, values, level, index):
    """Time at which values cross level between samples index - 1 and index, by linear interpolation."""
    t0, t1, v0, v1 = time_ns[index - 1], time_ns[index], values[index - 1], values[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def rising_edges(time_ns, clock, high=1.2):
    """Times (ns) at which a clock starts to rise, from its 10% and 90% crossings of a linear ramp."""
    edges = []
    for low_fraction in numpy.nonzero((clock[1:] >= 0.1 * high) & (clock[:-1] < 0.1 * high))[0] + 1:
        later = numpy.nonzero(clock[low_fraction:] >= 0.9 * high)[0]
        if not len(later):
            break
        high_index = low_fraction + later[0]
        t10 = crossing(time_ns, clock, 0.1 * high, low_fraction)
        t90 = crossing(time_ns, clock, 0.9 * high, high_index)
        edges.append(t10 - (t90 - t10) / 8)
    if not edges:
        raise BenchError("the clock never rises in the waveform")
    return edges


def step_waveform(path):
    """Time (ns), the vectors and the phi1 edge (ns) of the step deck's waveform file."""
    time_ns, vectors = read_waveform(path, STEP_VECTORS)
    return time_ns, vectors, rising_edges(time_ns, vectors["phi1"])[0]


def step_figures(path):
    """Second reading of the step deck's figures from its waveform, timed from the phi1 edge found in it."""
    time_ns, vectors, edge = step_waveform(path)
    if time_ns[-1] < edge + END_AFTER_NS:
        raise BenchError(f"{path} ends before {END_AFTER_NS:g} ns after the phi1 edge")
    differential = vectors["outp"] - vectors["outn"]
    at_error, at_end = edge + ERROR_AFTER_NS, edge + END_AFTER_NS
    return {"edge_ns": edge,
            "error_mv": 1e3 * float(numpy.interp(at_error, time_ns, differential)
                                    - numpy.interp(at_end, time_ns, differential)),
            "vd_end": float(numpy.interp(at_end, time_ns, differential)),
            "amplify_rest_ua": -1e6 * float(numpy.interp(at_end, time_ns, vectors["supply"]))}


def cycle_figures(path, window_ns=None):
    """Average and peak supply current (uA) over the window, which must span whole periods of phi1."""
    window_ns = window_ns or CYCLE_WINDOW_NS
    time_ns, vectors = read_waveform(path, CYCLE_VECTORS)
    edges = rising_edges(time_ns, vectors["phi1"])
    if len(edges) < 2:
        raise BenchError(f"{path} holds fewer than two phi1 edges, so the period is not known")
    period = edges[-1] - edges[-2]
    start, stop = window_ns
    periods = (stop - start) / period
    if stop > time_ns[-1] or start < time_ns[0] or periods < 0.999 or abs(periods - round(periods)) > 0.001:
        raise BenchError(f"the window {start:g} to {stop:g} ns is not whole periods of {period:g} ns within {path}")
    inside = (time_ns > start) & (time_ns < stop)
    grid = numpy.concatenate(([start], time_ns[inside], [stop]))
    supply = numpy.interp(grid, time_ns, vectors["supply"])
    average = float(numpy.sum(0.5 * (supply[1:] + supply[:-1]) * numpy.diff(grid)) / (stop - start))
    return {"cycle_supply_ua": -1e6 * average, "peak_supply_ua": -1e6 * float(supply.min())}


# LOOP-PROBE GAIN
def rest_targets(path, reset):
    """Outputs where the step bench ends, and the DC offsets that put the loop-gain deck there.

    The offsets stand in series with the DC-only path from each core output to its
    core input, so each output sits that far from the reset output.
    """
    time_ns, vectors, edge = step_waveform(path)
    at_end = edge + END_AFTER_NS
    if time_ns[-1] < at_end:
        raise BenchError(f"{path} ends before {END_AFTER_NS:g} ns after the phi1 edge")
    out_p, out_n = (float(numpy.interp(at_end, time_ns, vectors[name])) for name in ("outp", "outn"))
    return {"target_p": out_p, "target_n": out_n,
            "offset_p": out_p - reset["out_p"], "offset_n": out_n - reset["out_n"]}


def worse_rest(gains):
    """(rest point, gain in dB) of the lower gain; a gain that is not a number is refused."""
    for name, value in gains.items():
        if not math.isfinite(value):
            raise BenchError(f"the loop-probe gain at the {name} rest point is not a number")
    name = min(gains, key=gains.get)
    return name, gains[name]


def plateau(frequency_hz, gain_db, search_hz=GAIN_SEARCH_HZ):
    """Top of a gain curve within search_hz, its frequency, and the first pole above it (Hz).

    The curve must not fall by more than FLAT_DB at FLAT_SPAN times below and above
    the top, and must fall by 3 dB at least POLE_MARGIN times above it, so the top is
    read on a flat part far below the first pole.
    """
    frequency_hz, gain_db = numpy.asarray(frequency_hz, float), numpy.asarray(gain_db, float)
    inside = numpy.nonzero((frequency_hz >= search_hz[0]) & (frequency_hz <= search_hz[1]))[0]
    if len(inside) < 10 or frequency_hz[0] > search_hz[0] / FLAT_SPAN:
        raise BenchError(f"the gain curve does not cover {search_hz[0] / FLAT_SPAN:g} to {search_hz[1]:g} Hz")
    top = inside[numpy.argmax(gain_db[inside])]
    top_hz, top_db = float(frequency_hz[top]), float(gain_db[top])
    log_f = numpy.log(frequency_hz)
    for at_hz in (top_hz / FLAT_SPAN, top_hz * FLAT_SPAN):
        fall = top_db - float(numpy.interp(math.log(at_hz), log_f, gain_db))
        if fall > FLAT_DB:
            raise BenchError(f"the gain falls by {fall:.3g} dB from its top of {top_db:.2f} dB at {top_hz:.4g} Hz "
                             f"to {at_hz:.4g} Hz, so it has no flat part there")
    below = numpy.nonzero(gain_db[top:] < top_db - 3)[0]
    if not len(below):
        raise BenchError(f"the gain never falls by 3 dB above its top at {top_hz:.4g} Hz")
    index = top + below[0]
    pole_hz = float(math.exp(numpy.interp(top_db - 3, [gain_db[index], gain_db[index - 1]],
                                          [log_f[index], log_f[index - 1]])))
    if pole_hz < POLE_MARGIN * top_hz:
        raise BenchError(f"the first pole at {pole_hz:.4g} Hz lies less than {POLE_MARGIN:g} times above the top "
                         f"of the gain at {top_hz:.4g} Hz")
    return {"gain_db": top_db, "top_hz": top_hz, "pole_hz": pole_hz}


def loop_gain(figures, reset, targets, curves):
    """Gains of the loop-gain deck once its operating points and its curves are confirmed.

    The zero-signal point must sit on the reset deck's outputs and the step point
    on the outputs where the step bench ends, each within HOLD_MV, and the DC paths
    must hold. curves holds (frequency, gain, core gain) of each rest point; the
    gain is the top of its flat part (plateau), which must repeat the deck's figure.
    """
    expected = {"zero": (reset["out_p"], reset["out_n"]), "step": (targets["target_p"], targets["target_n"])}
    read = {}
    for rest in REST_POINTS:
        for side, want in zip("pn", expected[rest]):
            got = figures[f"{rest}_out_{side}"]
            if abs(got - want) * 1e3 > HOLD_MV:
                raise BenchError(f"the {rest} rest point puts out{side} at {got:.4f} V, not {want:.4f} V "
                                 f"within {HOLD_MV:g} mV")
            for what in ("hold", "sum"):
                value = figures[f"{rest}_{what}_{side}_mv"]
                if abs(value) > HOLD_MV:
                    raise BenchError(f"{rest}_{what}_{side}_mv is {value:.3g} mV, so a DC-only path does not "
                                     f"hold its ends within {HOLD_MV:g} mV")
        frequency_hz, gain_db, core_db = curves[rest]
        try:
            read[rest] = plateau(frequency_hz, gain_db)
        except BenchError as error:
            raise BenchError(f"at the {rest} rest point {error}") from None
        runner.agree(f"top of the gain at the {rest} rest point (dB)", figures[f"{rest}_gain_db"],
                     read[rest]["gain_db"], 0.01, 0.0)
        inside = (frequency_hz >= GAIN_SEARCH_HZ[0]) & (frequency_hz <= GAIN_SEARCH_HZ[1])
        runner.agree(f"top of the core gain at the {rest} rest point (dB)", figures[f"{rest}_core_db"],
                     float(numpy.max(core_db[inside])), 0.01, 0.0)
    worse, gain = worse_rest({rest: read[rest]["gain_db"] for rest in REST_POINTS})
    return {"dc_gain_db": gain, "dc_gain_at": worse, "gain_zero_db": read["zero"]["gain_db"],
            "gain_step_db": read["step"]["gain_db"], "core_zero_db": figures["zero_core_db"],
            "top_zero_hz": read["zero"]["top_hz"], "pole_zero_hz": read["zero"]["pole_hz"],
            "top_step_hz": read["step"]["top_hz"], "pole_step_hz": read["step"]["pole_hz"]}


def gain_curves(folder):
    """(frequency, gain, core gain) of each rest point, from the loop-gain deck's wrdata files."""
    curves = {}
    for rest in REST_POINTS:
        frequency_hz, (gain_db, core_db) = runner.read_columns(Path(folder) / f"loopgain_{rest}.txt", 2)
        curves[rest] = (frequency_hz, gain_db, core_db)
    return curves


def hand_gain(figures, r_s_ohm):
    """Product of the three stages' gm / (gds + load) of the p half, from the reset deck's operating point.

    That point is the loop-gain deck's zero-signal rest point. Stages 1 and 2 drive
    gates only; stage 3 drives R_S, whose far end (cm) is still for a differential
    signal. The reset switch, on in the reset deck and off in phi1, is left out.
    """
    return (figures["gm1"] / figures["gds1"]) * (figures["gm2"] / figures["gds2"]) \
        * (figures["gm3"] / (figures["gds3"] + 1 / r_s_ohm))


# COMMON-MODE CORRECTION
def falling_edges(time_ns, clock, high=1.2):
    """Times (ns) at which a clock starts to fall."""
    return rising_edges(time_ns, high - clock, high)


def cm_errors(path, cycles=CM_CYCLES):
    """Output common mode against vcm (mV) at the end of each phi1 of the common-mode deck's waveform."""
    time_ns, vectors = read_waveform(path, ("outp", "outn", "phi1"))
    try:
        falls = falling_edges(time_ns, vectors["phi1"])
    except BenchError:
        falls = []
    if len(falls) != cycles:
        raise BenchError(f"{path} holds {len(falls)} ends of phi1, not {cycles}")
    common = (vectors["outp"] + vectors["outn"]) / 2
    at = numpy.array(falls) - CM_SAMPLE_BEFORE_NS
    return 1e3 * (numpy.interp(at, time_ns, common) - VCM_V)


def cm_fit(errors, fit_from=CM_FIT_FROM, last=CM_LAST):
    """Correction a cycle, step a cycle and steady error from a decay of the output common mode.

    The fit is e[n+1] = (1 - alpha) e[n] + d + delta (-1)^n over the cycles from
    fit_from on; delta takes the part that alternates with the sign of the step.
    Its two fixed points are d / alpha -+ delta / (2 - alpha), and the steady
    error is the larger. The measured worst is the largest error of the last cycles,
    and cm_error_mv the larger of the two. Where one decay does not follow the sequence,
    "fit" says so and cm_error_mv is not a number, while the fitted figures stay for
    the table; a sequence that moves too little to show a decay keeps only the measured
    worst. A fit with no decay, or with an alternation that grows (alpha of 2 or more),
    gives an endless steady error.
    """
    errors = numpy.asarray(errors, dtype=float)
    if errors.ndim != 1 or len(errors) < fit_from + 5 or not numpy.all(numpy.isfinite(errors)):
        raise BenchError(f"the common-mode fit needs at least {fit_from + 5} finite cycles, got {errors!r}")
    before, after = errors[fit_from:-1], errors[fit_from + 1:]
    sign = (-1.0) ** numpy.arange(fit_from, len(errors) - 1)
    matrix = numpy.column_stack([before, numpy.ones_like(before), sign])
    (slope, step, alternating), *_ = numpy.linalg.lstsq(matrix, after, rcond=None)
    tail = errors[-last:]
    measured = float(tail[numpy.argmax(numpy.abs(tail))])
    residue = float(numpy.sqrt(numpy.mean((matrix @ (slope, step, alternating) - after) ** 2)))
    change = float(numpy.sqrt(numpy.mean((after - before) ** 2)))
    alpha = 1.0 - float(slope)
    if 0 < alpha < 2:  # |1 - alpha| < 1, so the error converges, by alternating sign above 1
        points = (step / alpha - alternating / (2 - alpha), step / alpha + alternating / (2 - alpha))
        steady = float(max(points, key=abs))
    else:
        steady = math.copysign(math.inf, step) if step else math.inf
    result = {"fit": "one decay", "alpha": alpha, "cm_step_mv": float(step), "cm_alternating_mv": float(alternating),
              "cm_steady_mv": steady, "cm_measured_mv": measured, "cm_fit_rms_mv": residue,
              "cm_error_mv": max((steady, measured), key=abs)}
    if numpy.ptp(before) < CM_FIT_SPREAD_MV:
        result.update(fit=f"no single decay: it spans {numpy.ptp(before):.3g} mV over the fitted cycles",
                      alpha=math.nan, cm_step_mv=math.nan, cm_alternating_mv=math.nan, cm_steady_mv=math.nan)
    elif residue > CM_FIT_RESIDUE * change:
        result["fit"] = f"no single decay: {residue:.2g} mV rms of fit against {change:.2g} mV rms of change"
    if result["fit"] != "one decay":
        result["cm_error_mv"] = math.nan
    return result


def misses(row):
    """The sizing bounds that a measured point misses, in words.

    The 9 ns error is bounded in clocked operation only: a step from a DC reset
    is compared against the wrong reference (design review N2). The quiet run
    carries the stated disturbance, so alpha and the steady error are bounded
    there; the signal run is held to the cm_error row's 20 mV.
    """
    found = clocked.misses(row)
    if row["dc_gain_db"] < GAIN_MIN_DB:
        found.append(f"loop-probe gain {row['dc_gain_db']:.1f} dB")
    if row["quiet_fit"] != "one decay":
        found.append(f"quiet common mode, {row['quiet_fit']}")
    else:
        if not row["quiet_alpha"] >= ALPHA_MIN:
            found.append(f"quiet alpha {row['quiet_alpha']:.3f}")
        if not abs(row["quiet_cm_steady_mv"]) <= CM_STEADY_MAX_MV:
            found.append(f"quiet steady common-mode error {row['quiet_cm_steady_mv']:+.1f} mV")
    if row["signal_fit"] != "one decay":
        found.append(f"signal common mode, {row['signal_fit']}")
    elif not abs(row["signal_cm_error_mv"]) <= CM_ROW_MAX_MV:
        found.append(f"signal common-mode error {row['signal_cm_error_mv']:+.1f} mV")
    if row["limit_cycle"]:
        found.append("limit cycle")
    return found


def step_level(time_ns, differential, edge_ns):
    """Mid-range of the differential output over the last third of the run after the phi1 edge.

    A limit cycle swings about this level, so the step is confirmed on it rather than on the last sample.
    """
    start = edge_ns + (time_ns[-1] - edge_ns) * 2 / 3
    late = differential[time_ns >= start]
    return float(late.max() + late.min()) / 2


def settle_time_ns(path, band_mv=SETTLE_BAND_MV):
    """Time from the phi1 edge at which the differential output enters the band about its last value for good."""
    time_ns, vectors, edge = step_waveform(path)
    differential = vectors["outp"] - vectors["outn"]
    confirm_step(step_level(time_ns, differential, edge))
    outside = numpy.nonzero(numpy.abs(differential - differential[-1]) * 1e3 > band_mv)[0]
    if not len(outside):
        raise BenchError(f"{path}: the differential output never leaves the band about its last value")
    return float(time_ns[outside[-1] + 1] - edge)


def legs(values, swing):
    """Monotonic moves of at least swing, counted as a zigzag; a creep makes one, an oscillation two a period."""
    count, direction = 0, 0
    high = low = values[0]
    for value in values[1:]:
        high, low = max(high, value), min(low, value)
        if direction <= 0 and value - low >= swing:
            count, direction, high = count + 1, 1, value
        elif direction >= 0 and high - value >= swing:
            count, direction, low = count + 1, -1, value
    return count


def tail_window(time_ns, signals, start, stop, swing_mv=LIMIT_CYCLE_MV):
    """Peak-to-peak (mV) and zigzag legs of each signal (V) over start to stop, and the signals that cycle.

    Legs are also counted with the straight-line fit taken out, so that an oscillation riding on a
    steady creep still counts. The fit bends a lone overshoot into more moves, hence the higher count.
    """
    window = (time_ns >= start) & (time_ns <= stop)
    if window.sum() < 10 or time_ns[-1] < stop:
        raise BenchError(f"the waveform does not reach the end of the window {start:g} to {stop:g} ns")
    readings, cycling = {}, []
    for name, values in signals.items():
        values = values[window] * 1e3
        slope, offset = numpy.polyfit(time_ns[window], values, 1)
        residue = values - (slope * time_ns[window] + offset)
        readings[name] = {"pp_mv": float(values.max() - values.min()), "legs": legs(values, swing_mv),
                          "legs_flat": legs(residue, swing_mv)}
        if readings[name]["legs"] >= LIMIT_CYCLE_LEGS or readings[name]["legs_flat"] >= LIMIT_CYCLE_LEGS_FLAT:
            cycling.append(name)
    return readings, cycling


def tail(path, swing_mv=LIMIT_CYCLE_MV):
    """Peak-to-peak (mV) and zigzag legs over the tail of each output, their difference and common mode."""
    time_ns, vectors, edge = step_waveform(path)
    outp, outn = vectors["outp"], vectors["outn"]
    start, stop = edge + TAIL_AFTER_NS[0], edge + TAIL_AFTER_NS[1]
    signals = {"vd": outp - outn, "vc": (outp + outn) / 2, "outp": outp, "outn": outn}
    try:
        readings, cycling = tail_window(time_ns, signals, start, stop, swing_mv)
    except BenchError:
        raise BenchError(f"{path} does not reach the end of the tail at {stop:g} ns") from None
    result = {}
    for name, reading in readings.items():
        result[f"tail_{name}_pp_mv"] = reading["pp_mv"]
        result[f"tail_{name}_legs"] = reading["legs"]
        result[f"tail_{name}_legs_flat"] = reading["legs_flat"]
    result["limit_cycle"] = bool(cycling)
    return result


def values(point, load_pf=LOAD_PF, network=None):
    """Placeholders of the sizing decks at one point; those of the loop-gain offsets come from its run."""
    name, mos, res, cap, temp = point
    bench = network or bench_network(design_file.load(schematic.DESIGN))
    step = bench["input_step"]
    first_ns = PHI1_FALL_NS - CM_SAMPLE_BEFORE_NS
    last_ns = PERIOD_NS * (CM_CYCLES - 1) + first_ns
    return {"@MOS@": mos, "@RES@": res, "@CAP@": cap, "@TEMP@": str(temp), "@LOAD@": f"{load_pf:g}p",
            "@NETLIST@": "ringamp.spice", "@CS@": f"{bench['cs']:g}p", "@CU@": f"{bench['cu']:g}p",
            "@CP@": f"{bench['cp']:g}p", "@CI@": f"{bench['ci']:g}p", "@CQ@": f"{bench['c_q']:.6g}p",
            "@VIN_P@": f"{VCM_V - step:g}", "@VIN_N@": f"{VCM_V + step:g}",
            "@FFROM@": f"{GAIN_SEARCH_HZ[0]:g}", "@FTO@": f"{GAIN_SEARCH_HZ[1]:g}",
            "@QINJ@": f"{CM_QINJ_FC:g}f", "@START@": f"{CM_START_MV / 1e3:g}",
            "@STOP@": f"{PERIOD_NS * CM_CYCLES + 2:g}n", "@FIRST@": f"{first_ns:g}n", "@LAST@": f"{last_ns:g}n"}


def cm_stimulus(run, step):
    """Steps (V) of the p side's Cs bottom plate in the common-mode deck; the n side takes the opposite.

    signal: the step in every phi1, twice the opposite step in every second phi1 from
    the first, and half the step in the first, so the amplify phases take full-scale
    steps of alternating sign. quiet: half the opposite step in the first phi1 and
    half the step in the second, then no signal.
    """
    levels = {"signal": {"STEP": -step, "DOUBLE": 2 * step, "FIRST": -step / 2, "SECOND": 0.0},
              "quiet": {"STEP": 0.0, "DOUBLE": 0.0, "FIRST": step / 2, "SECOND": -step / 2}}[run]
    tokens = {"@WAVE@": f"cm_{run}.txt"}
    for name, value in levels.items():
        tokens[f"@{name}_P@"] = f"{value:g}"
        tokens[f"@{name}_N@"] = f"{-value:g}"
    return tokens


def run_point(point, netlist=NETLIST, build=BUILD, load_pf=LOAD_PF, network=None):
    network = network or bench_network(design_file.load(schematic.DESIGN))
    folder = runner.fresh_folder(Path(build) / point[0])
    shutil.copy(netlist, folder / "ringamp.spice")
    result = {"point": point[0], "mos": point[1], "res": point[2], "cap": point[3], "temp": point[4],
              "load_pf": load_pf}
    tokens = values(point, load_pf, network)
    figures = {}
    for name, deck in DECKS.items():
        if name == "loopgain":
            try:
                targets = rest_targets(folder / "step.txt", figures["reset"])
            except BenchError as error:
                raise BenchError(f"{point[0]} loopgain: {error}") from None
            tokens.update({"@OFF_P@": f"{targets['offset_p']:.6g}", "@OFF_N@": f"{targets['offset_n']:.6g}"})
        figures[name], seconds = runner.run_deck(deck, tokens, folder)
        if name not in ("loopgain", "cmfb"):
            result.update(figures[name])
        result[f"{name}_seconds"] = round(seconds, 2)
    for run in CM_RUNS:
        deck_name = f"ringamp_cm_{run}.sp"
        runner.write(CM.template, dict(tokens, **cm_stimulus(run, network["input_step"])), folder, deck_name)
        figures[run], seconds = runner.run(folder, deck_name, CM.figures, CM.guard_s)
        result[f"cm_{run}_seconds"] = round(seconds, 2)

    # second reading of the deck's figures from its own waveforms
    try:
        result["settle_ns"] = settle_time_ns(folder / "step.txt")
        result.update(tail(folder / "step.txt"))
        step = step_figures(folder / "step.txt")
        runner.agree("tail peak-to-peak (mV)", result["tail_pp_mv"], result["tail_vd_pp_mv"], 0.01)
        runner.agree(f"error {ERROR_AFTER_NS:g} ns after the phi1 edge (mV)", result["error_mv"],
                     step["error_mv"], 0.01, 0.001)
        runner.agree(f"output {END_AFTER_NS:g} ns after the phi1 edge (V)", result["vd_end"], step["vd_end"],
                     1e-5, 0.0)
        runner.agree("amplify-phase rest current (uA)", result["amplify_rest_ua"], step["amplify_rest_ua"],
                     0.01, 0.001)
    except BenchError as error:
        raise BenchError(f"{point[0]} step: {error}") from None
    try:
        cycle = cycle_figures(folder / "cycle.txt")
        for key in ("cycle_supply_ua", "peak_supply_ua"):
            runner.agree(key, result[key], cycle[key], 0.01, 0.001)
    except BenchError as error:
        raise BenchError(f"{point[0]} cycle: {error}") from None
    try:
        result.update(loop_gain(figures["loopgain"], figures["reset"], targets, gain_curves(folder)))
    except BenchError as error:
        raise BenchError(f"{point[0]} loopgain: {error}") from None
    for run in CM_RUNS:
        try:
            errors = cm_errors(folder / f"cm_{run}.txt")
            runner.agree("output common mode at the end of the first phi1 (mV)", figures[run]["cm_first_mv"],
                         errors[0], 0.01, 0.001)
            runner.agree("output common mode at the end of the last phi1 (mV)", figures[run]["cm_last_mv"],
                         errors[-1], 0.01, 0.001)
            result.update({f"{run}_{key}": value for key, value in cm_fit(errors).items()})
            result[f"{run}_cycles_mv"] = [round(float(value), 3) for value in errors]
        except BenchError as error:
            raise BenchError(f"{point[0]} cm {run}: {error}") from None
    try:
        result.update(clocked.run_point(folder, tokens, summing_gain(network), network["ci"] / network["cs"]))
    except BenchError as error:
        raise BenchError(f"{point[0]} clocked: {error}") from None
    # the hand figures, with the resistors that the cmfb deck measures at this point
    r_s, r_f = figures["cmfb"]["r_s_ohm"], figures["cmfb"]["r_f_ohm"]
    result.update(r_s_ohm=r_s, r_f_ohm=r_f, alpha_hand=alpha_hand(network, r_s, r_f),
                  hand_gain_db=20 * math.log10(hand_gain(figures["reset"], r_s)))
    result["feedback"] = feedback(network)
    result["misses"] = misses(result)
    return result


def run(points=POINTS, workers=MAX_WORKERS, netlist=NETLIST, build=BUILD, load_pf=LOAD_PF, network=None):
    """Every deck at every point; a refused point is runner.Refused with its reason, and the others go on."""
    network = network or bench_network(design_file.load(schematic.DESIGN))
    return runner.run_points(lambda point: run_point(point, netlist, build, load_pf, network), points, workers)


# RESISTIVE CMFB NOISE
def window_variance(frequency_hz, density, window_s):
    """Variance of the charge that a one-sided current density delivers over a window of window_s.

    The window's transfer is window_s sinc(f window_s). The density is taken as
    straight in log-log between its points, and as falling off above the last.
    """
    frequency_hz, density = numpy.asarray(frequency_hz, float), numpy.asarray(density, float)
    if len(frequency_hz) < 10 or numpy.any(numpy.diff(frequency_hz) <= 0) or numpy.any(density <= 0) \
            or not numpy.all(numpy.isfinite(density)):
        raise BenchError("the noise density is not a rising frequency sweep of positive values")
    if frequency_hz[-1] < 50 / window_s:
        raise BenchError(f"the noise sweep ends at {frequency_hz[-1]:.3g} Hz, below 50 / T1")
    grid = numpy.logspace(math.log10(frequency_hz[0]), math.log10(frequency_hz[-1]), 200001)
    spectrum = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency_hz), numpy.log(density)))
    # below the first point the density is flat at its first value, where the window is flat too
    return float(numpy.trapezoid(spectrum * (window_s * numpy.sinc(grid * window_s)) ** 2, grid)
                 + density[0] * window_s ** 2 * frequency_hz[0])


def cmfb_lines(figures, frequency_hz, density, cs_f, ci_f, osr, temp_c, t1_s=T1_NS * 1e-9):
    """In-band input-referred lines (uVrms) of the resistive CMFB: the formula and two readings of .noise.

    The formula is the architecture's 8 alpha kT Ci / (Cs^2 OSR) with alpha = T1 / ((R_S + R_F) Ci).
    The white reading takes the density at the sweep's first point over T1; the windowed
    reading weights the whole sweep with the phase's window, so it sees the rise of the
    density where the resistor chains' own capacitance takes over.
    """
    from dufringsizer.budget import lines  # the budget's benches import this module

    kt = lines.BOLTZMANN * lines.kelvin(temp_c)
    r_s, r_f = figures["r_s_ohm"], figures["r_f_ohm"]
    alpha = t1_s / ((r_s + r_f) * ci_f)
    formula = 8 * alpha * kt * ci_f / (cs_f ** 2 * osr)
    white = density[0] * t1_s / 2 / (cs_f ** 2 * osr)
    windowed = window_variance(frequency_hz, density, t1_s) / (cs_f ** 2 * osr)
    return {"r_s_ohm": r_s, "r_f_ohm": r_f, "alpha_r": alpha, "density_low_a2hz": float(density[0]),
            "density_hand_a2hz": 8 * kt / r_f, "formula_uv": 1e6 * math.sqrt(formula),
            "white_uv": 1e6 * math.sqrt(white), "windowed_uv": 1e6 * math.sqrt(windowed)}


def cmfb_noise(design, netlist=NETLIST, build=BUILD / "cmfb_noise", point=POINTS[1]):
    """The CMFB noise deck at one point, with the lines of the design's Cs and Ci at its cap corner."""
    if "capacitors" not in design or "loop" not in design:
        raise BenchError("the design file needs [capacitors] and [loop] for the CMFB noise lines")
    folder = runner.fresh_folder(build)
    shutil.copy(netlist, folder / "ringamp.spice")
    figures, seconds = runner.run_deck(DECKS["cmfb"], values(point, network=bench_network(design)), folder)
    frequency_hz, (density,) = runner.read_columns(folder / "cmfb_noise.txt", 1)
    for at, name in ((1e6, "density_1meg_a2hz"), (1e4, "density_10k_a2hz")):
        runner.agree(f"density at {at:g} Hz (A^2/Hz)", figures[name], float(numpy.interp(at, frequency_hz, density)),
                     0.0, 1e-4)
    caps = design["capacitors"]
    cs = cmim_capacitance(caps["cs"]["w"], caps["cs"]["l"], point[3])
    ci = cmim_capacitance(caps["ci"]["w"], caps["ci"]["l"], point[3])
    lines = cmfb_lines(figures, frequency_hz, density, cs, ci, float(design["loop"]["osr"]), point[4])
    return dict(lines, seconds=round(seconds, 2), point=point[0])


# DESIGN VARIANTS
def override(design, settings):
    """Apply ENTRY.KEY=VALUE settings to a loaded design and check them like the file.

    ENTRY is a [ringamp] entry or c_q of the [correction] branch.
    """
    for setting in settings:
        target, _, text = setting.partition("=")
        entry, _, key = target.partition(".")
        section = next((design[name] for name in ("ringamp", "correction") if entry in design.get(name, {})), None)
        if section is None or key not in section[entry]:
            raise design_file.DesignError(f"--set {setting}: no such entry and key in [ringamp] or [correction]")
        try:
            value = int(text) if key == "segments" else float(text)
        except ValueError:
            raise design_file.DesignError(f"--set {setting}: {text!r} is not a number") from None
        section[entry][key] = design_file.check_value(f"--set {entry}", key, value)
    return design


def variant_netlist(design, folder):
    """Schematic copy sized from design, netlisted in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    for suffix in (".sch", ".sym"):
        shutil.copy(schematic.SCHEMATIC.with_suffix(suffix), folder / f"ringamp{suffix}")
    schematic.update(folder / "ringamp.sch", design)
    return schematic.checked_netlist(design, folder / "ringamp.sch", folder)


# TABLE
def gain_db(final, beta):
    """Open-loop gain implied by the long-phase output of the step bench at feedback factor beta."""
    shortfall = STEP_V - final
    if not math.isfinite(final) or final <= 0 or shortfall <= 0:
        raise BenchError(f"long-phase output {final} V does not lie below the {STEP_V} V step")
    return 20 * math.log10(final / shortfall / beta)


def _refused_row(row, columns):
    _, mos, res, cap, temp = {point[0]: point for point in POINTS}[row.point]
    reason = row.reason.replace("|", "/")
    return f"| {row.point} | {mos[4:]}, {res[4:]}, {cap[4:]}, {temp} C | refused: {reason} " + "| - " * (columns - 3) + "|"


def _corner(row):
    return f"{row['mos'][4:]}, {row['res'][4:]}, {row['cap'][4:]}, {row['temp']} C"


def _cm_cell(row, run):
    measured = f"{row[f'{run}_cm_measured_mv']:+.1f}"
    if math.isnan(row[f"{run}_alpha"]):
        return f"flat, {measured}"
    steady = row[f"{run}_cm_steady_mv"]
    steady = f"{steady:+.1f}" if math.isfinite(steady) else "no decay"
    figures = f"{row[f'{run}_alpha']:.3f}, {row[f'{run}_cm_step_mv']:+.2f}, {steady}, {measured}"
    return figures if row[f"{run}_fit"] == "one decay" else f"no single decay: {figures}"


def _rows(results, header, row_text):
    """A table of one row a point, a refused point with its reason."""
    columns = header.count("|") - 1
    lines = [header, "|" + "---|" * columns]
    for row in results:
        lines.append(_refused_row(row, columns) if isinstance(row, Refused) else row_text(row))
    return lines


def _step_row(row):
    gain = "limit cycle" if row["limit_cycle"] else f"{gain_db(row['vd_end'], row['feedback']):.1f}"
    return (f"| {row['point']} | {_corner(row)} | {row['i1_p_ua']:.1f} | {row['i2_p_ua']:.1f} | {row['i3n_p_ua']:.2f} "
            f"| {row['vgs_mn3_p']:.3f} / {row['vth_mn3_p']:.3f} | {row['vsg_mp3_p']:.3f} / {row['vth_mp3_p']:.3f} "
            f"| {row['ro3_p_kohm']:.0f} | {row['error_mv']:+.2f} | {row['settle_ns']:.1f} "
            f"| {row['tail_vd_pp_mv']:.2f} / {row['tail_vc_pp_mv']:.2f} "
            f"| {row['supply_ua']:.0f} | {row['cycle_supply_ua']:.0f} | {row['vd_end']:.4f} | {gain} |")


def _gain_row(row):
    return (f"| {row['point']} | {_corner(row)} | {row['error_mv']:+.2f} "
            f"| {row['gain_zero_db']:.1f} / {row['gain_step_db']:.1f} | {row['dc_gain_db']:.1f} "
            f"| {row['core_zero_db']:.1f} / {row['hand_gain_db']:.1f} | {row['pole_zero_hz'] / 1e3:.0f} "
            f"| {row['alpha_hand']:.3f} | {_cm_cell(row, 'quiet')} | {_cm_cell(row, 'signal')} "
            f"| {'; '.join(row['misses']) or 'none'} |")


STEP_HEADER = ("| Point | MOS, res, cap, temp | I1 (uA) | I2 (uA) | I3 (uA) | MN3 Vgs / Vth (V) | MP3 Vsg / Vth (V) "
               "| ro3 (kOhm) | Error at 9 ns (mV) | Settled to 1 mV (ns) | Tail p-p, diff / cm (mV) | Static pair (uA) "
               "| Cycle pair (uA) | Long-phase output (V) | Gain estimate (dB) |")
GAIN_HEADER = ("| Point | MOS, res, cap, temp | Error at 9 ns (mV) | Loop-probe gain, zero / step (dB) "
               "| dc_gain_db (dB) | Core, zero: probe / hand (dB) | First pole, zero (kHz) | alpha by hand "
               "| Quiet: alpha, d (mV), steady (mV), measured (mV) | Signal: alpha, d (mV), steady (mV), measured (mV) "
               "| Misses |")


def _cycling(tail, cycling):
    """Peak-to-peak of the differential and common mode, with the signals that count as a limit cycle."""
    figures = f"{tail['d']['pp_mv']:.2f} / {tail['c']['pp_mv']:.2f}"
    return f"{figures}, limit cycle" if cycling else figures


def _clocked_row(row):
    return (f"| {row['point']} | {_corner(row)} | {row['error_mv']:+.2f} | {row['clocked_error_mv']:+.2f} "
            f"| {row['residue_mv']:+.2f} ({row['residue_cycle']}) | {row['residue_cm_mv']:+.2f} "
            f"| {_cycling(row['reset_core_tail'], [])} | {_cycling(row['reset_tail'], row['reset_cycling'])} "
            f"| {_cycling(row['amplify_tail'], row['amplify_cycling'])} "
            f"| {row['memory_worst_mv']:+.2f} ({row['memory_worst_cycle']}) | {row['memory_spread_mv']:.2f} "
            f"| {'; '.join(clocked.misses(row)) or 'none'} |")


CLOCKED_HEADER = ("| Point | MOS, res, cap, temp | Error at 9 ns from a DC reset (mV) | Clocked error at 9 ns (mV) "
                  "| Reset residue, input-referred (mV, cycle) | Residue, core-input cm (mV) "
                  "| Long reset, core input p-p diff / cm (mV) | Long reset, outputs p-p diff / cm (mV) "
                  "| Long phi1, outputs p-p diff / cm (mV) | Memory, worst (mV, cycle) | Memory spread (mV) "
                  "| Clocked misses |")


def table(results):
    """The step and operating-point table, the gain and common-mode table and the clocked table, a row a point."""
    return "\n".join(_rows(results, STEP_HEADER, _step_row) + [""] + _rows(results, GAIN_HEADER, _gain_row)
                     + [""] + _rows(results, CLOCKED_HEADER, _clocked_row))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dufringsizer.ringamp")
    parser.add_argument("--design", default=str(schematic.DESIGN), help="design file")
    parser.add_argument("--points", nargs="*", help="point names, default all")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS)
    parser.add_argument("--set", action="append", default=[], metavar="ENTRY.KEY=VALUE",
                        help="size a variant of the design file, run under build/sizing/NAME")
    parser.add_argument("--name", default="variant", help="folder name of a variant run")
    parser.add_argument("--load", type=float, default=LOAD_PF, metavar="PF",
                        help="load on each output in pF, run under build/sizing/NAME when changed")
    parser.add_argument("--cmfb-noise", action="store_true",
                        help="compare the resistive CMFB's noise by .noise with its formula at tt, 27 C instead")
    arguments = parser.parse_args(argv)
    if not math.isfinite(arguments.load) or arguments.load < 0:
        parser.error(f"--load must be a capacitance of 0 pF or more, got {arguments.load}")

    points = POINTS
    if arguments.points:
        known = {point[0]: point for point in POINTS}
        unknown = [name for name in arguments.points if name not in known]
        if unknown:
            parser.error(f"unknown points {', '.join(unknown)}")
        points = [known[name] for name in arguments.points]

    # The runs take the committed schematic, so it must hold the sizes of the design file.
    workers = max(1, min(arguments.workers, MAX_WORKERS))
    try:
        design = design_file.load(arguments.design)
        if arguments.set:
            override(design, arguments.set)
        network = bench_network(design)
        if arguments.set:
            build = BUILD / arguments.name
            netlist = variant_netlist(design, build / "xschem")
        else:
            build = BUILD / arguments.name if arguments.load != LOAD_PF else BUILD
            netlist = schematic.checked_netlist(design)
    except (design_file.DesignError, schematic.SchematicError, DeviceError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    start = time.monotonic()
    if arguments.cmfb_noise:
        try:
            return report_cmfb_noise(cmfb_noise(design, netlist, build / "cmfb_noise"))
        except BenchError as error:
            print(f"cmfb-noise: {error}", file=sys.stderr)
            return 1
    results = run(points, workers, netlist, build, arguments.load, network)
    build.mkdir(parents=True, exist_ok=True)
    (build / "results.json").write_text(json.dumps(
        [{"point": row.point, "refused": row.reason} if isinstance(row, Refused) else row for row in results],
        indent=1))
    print(table(results))
    measured = [row for row in results if not isinstance(row, Refused)]
    refused = [row for row in results if isinstance(row, Refused)]
    if measured:
        seconds = {deck: max(row[f"{deck}_seconds"] for row in measured)
                   for deck in list(DECKS) + [f"cm_{run}" for run in CM_RUNS] + ["clocked", "twin", "settled"]}
        print(f"\n{clocked.summary(measured)}")
        print(f"{len(measured)} points in {time.monotonic() - start:.0f} s with {workers} workers, "
              f"slowest run per deck: " + ", ".join(f"{deck} {value:.1f} s" for deck, value in seconds.items()))
    for row in refused:
        print(f"sizing: {row.point} refused: {row.reason}", file=sys.stderr)
    return 1 if refused else 0


def report_cmfb_noise(lines):
    print(f"R_S {lines['r_s_ohm'] / 1e6:.3f} MOhm, R_F {lines['r_f_ohm'] / 1e6:.3f} MOhm, "
          f"alpha of the resistors alone {lines['alpha_r']:.2e} a phi1")
    print(f"differential current into the summing nodes at 1 kHz: {lines['density_low_a2hz']:.4g} A^2/Hz by .noise, "
          f"{lines['density_hand_a2hz']:.4g} A^2/Hz as 8 kT / R_F")
    print(f"in-band input-referred line at {lines['point']}: formula {lines['formula_uv']:.2f} uVrms, "
          f".noise white {lines['white_uv']:.2f} uVrms, .noise over the phase window {lines['windowed_uv']:.2f} uVrms")
    print(f"one run of {lines['seconds']:.1f} s on one thread")
    return 0


if __name__ == "__main__":
    sys.exit(main())
