import argparse
import json
import math
import shutil
import sys
import time
from pathlib import Path

import numpy

from dufringsizer import design as design_file
from dufringsizer import runner, schematic
from dufringsizer.devices import DeviceError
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
        "vth_mp3_p", "ro3_p_kohm", "i1_n_ua", "i2_n_ua", "vgs_mn3_n", "vsg_mp3_n", "out_p", "out_n"), 0.5),
    "step": runner.Deck(BENCHES / "ringamp_step.sp", (
        "vd_9ns", "vd_end", "error_mv", "overshoot_mv", "tail_pp_mv", "amplify_rest_ua"), 19.0),
    "cycle": runner.Deck(BENCHES / "ringamp_cycle.sp", ("cycle_supply_ua", "peak_supply_ua"), 9.7),
}
CM_DRIFT = runner.Deck(BENCHES / "ringamp_cm_drift.sp", (
    "drift_10_mv", "drift_40_mv", "error_40_mv", "residue_40_mv", "core_error_40_mv"), 130.0)
CM_DRIFT_CHARGES_FC = (0.0, 4.0, 40.0)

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

# STEP AND CYCLE BENCH NETWORK, EACH HALF
# Ideal capacitors in pF and the input step on each Cs bottom plate in V.
STEP_BENCH = {"cs": 4.0, "cu": 4.0, "cp": 0.3, "ci": 4.0, "input_step": 0.15}
STEP_V = 2 * STEP_BENCH["input_step"] * STEP_BENCH["cs"] / STEP_BENCH["ci"]  # differential output step
FEEDBACK = STEP_BENCH["ci"] / sum(STEP_BENCH[name] for name in ("cs", "cu", "cp", "ci"))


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


def tail(path, swing_mv=LIMIT_CYCLE_MV):
    """Peak-to-peak (mV) and zigzag legs over the tail of each output, their difference and common mode.

    Legs are also counted with the straight-line fit taken out, so that an oscillation riding on a
    steady creep still counts. The fit bends a lone overshoot into more moves, hence the higher count.
    """
    time_ns, vectors, edge = step_waveform(path)
    outp, outn = vectors["outp"], vectors["outn"]
    start, stop = edge + TAIL_AFTER_NS[0], edge + TAIL_AFTER_NS[1]
    window = (time_ns >= start) & (time_ns <= stop)
    if window.sum() < 10 or time_ns[-1] < stop:
        raise BenchError(f"{path} does not reach the end of the tail at {stop:g} ns")
    signals = {"vd": outp - outn, "vc": (outp + outn) / 2, "outp": outp, "outn": outn}
    result = {}
    for name, values in signals.items():
        values = values[window] * 1e3
        slope, offset = numpy.polyfit(time_ns[window], values, 1)
        residue = values - (slope * time_ns[window] + offset)
        result[f"tail_{name}_pp_mv"] = float(values.max() - values.min())
        result[f"tail_{name}_legs"] = legs(values, swing_mv)
        result[f"tail_{name}_legs_flat"] = legs(residue, swing_mv)
    result["limit_cycle"] = any(result[f"tail_{name}_legs"] >= LIMIT_CYCLE_LEGS
                                or result[f"tail_{name}_legs_flat"] >= LIMIT_CYCLE_LEGS_FLAT for name in signals)
    return result


def values(point, load_pf=LOAD_PF):
    """Placeholders of the sizing decks at one point."""
    name, mos, res, cap, temp = point
    bench = STEP_BENCH
    return {"@MOS@": mos, "@RES@": res, "@CAP@": cap, "@TEMP@": str(temp), "@LOAD@": f"{load_pf:g}p",
            "@NETLIST@": "ringamp.spice", "@CS@": f"{bench['cs']:g}p", "@CU@": f"{bench['cu']:g}p",
            "@CP@": f"{bench['cp']:g}p", "@CI@": f"{bench['ci']:g}p",
            "@VIN_P@": f"{VCM_V - bench['input_step']:g}", "@VIN_N@": f"{VCM_V + bench['input_step']:g}"}


def run_point(point, netlist=NETLIST, build=BUILD, load_pf=LOAD_PF):
    folder = runner.fresh_folder(Path(build) / point[0])
    shutil.copy(netlist, folder / "ringamp.spice")
    result = {"point": point[0], "mos": point[1], "res": point[2], "cap": point[3], "temp": point[4],
              "load_pf": load_pf}
    for name, deck in DECKS.items():
        figures, seconds = runner.run_deck(deck, values(point, load_pf), folder)
        result.update(figures)
        result[f"{name}_seconds"] = round(seconds, 2)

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
    return result


def run(points=POINTS, workers=MAX_WORKERS, netlist=NETLIST, build=BUILD, load_pf=LOAD_PF):
    """Every deck at every point; a refused point is runner.Refused with its reason, and the others go on."""
    return runner.run_points(lambda point: run_point(point, netlist, build, load_pf), points, workers)


def cm_drift(netlist=NETLIST, build=BUILD / "cm_drift", workers=MAX_WORKERS):
    """The common-mode drift deck at tt, 27 C, once for each injected charge, each run in its own folder."""
    point = POINTS[1]

    def one(item):
        folder = runner.fresh_folder(Path(build) / item[0])
        shutil.copy(netlist, folder / "ringamp.spice")
        figures, seconds = runner.run_deck(CM_DRIFT, dict(values(point), **{"@QINJ@": f"{item[1]:g}f"}), folder)
        return dict(figures, qinj_fc=item[1], seconds=round(seconds, 1))

    return runner.run_points(one, [(f"qinj_{charge:g}f", charge) for charge in CM_DRIFT_CHARGES_FC], workers)


# DESIGN VARIANTS
def override(design, settings):
    """Apply ENTRY.KEY=VALUE settings to a loaded design and check them like the file."""
    ringamp = design["ringamp"]
    for setting in settings:
        target, _, text = setting.partition("=")
        entry, _, key = target.partition(".")
        if entry not in ringamp or key not in ringamp[entry]:
            raise design_file.DesignError(f"--set {setting}: no such entry and key in [ringamp]")
        try:
            value = int(text) if key == "segments" else float(text)
        except ValueError:
            raise design_file.DesignError(f"--set {setting}: {text!r} is not a number") from None
        ringamp[entry][key] = design_file.check_value(f"--set {entry}", key, value)
    return design


def variant_netlist(design, folder):
    """Schematic copy sized from design, netlisted in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    for suffix in (".sch", ".sym"):
        shutil.copy(schematic.SCHEMATIC.with_suffix(suffix), folder / f"ringamp{suffix}")
    schematic.update(folder / "ringamp.sch", design)
    return schematic.checked_netlist(design, folder / "ringamp.sch", folder)


# TABLE
def gain_db(final):
    """Open-loop gain implied by the long-phase output of the step bench."""
    shortfall = STEP_V - final
    if not math.isfinite(final) or final <= 0 or shortfall <= 0:
        raise BenchError(f"long-phase output {final} V does not lie below the {STEP_V} V step")
    return 20 * math.log10(final / shortfall / FEEDBACK)


def table(results):
    lines = [
        "| Point | MOS, res, cap, temp | I1 (uA) | I2 (uA) | I3 (uA) | MN3 Vgs / Vth (V) | MP3 Vsg / Vth (V) "
        "| ro3 (kOhm) | Error at 9 ns (mV) | Settled to 1 mV (ns) | Tail p-p, diff / cm (mV) | Static pair (uA) "
        "| Cycle pair (uA) | Long-phase output (V) | Gain estimate (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    corners = {point[0]: point for point in POINTS}
    for row in results:
        if isinstance(row, Refused):
            _, mos, res, cap, temp = corners[row.point]
            reason = row.reason.replace("|", "/")
            lines.append(f"| {row.point} | {mos[4:]}, {res[4:]}, {cap[4:]}, {temp} C | refused: {reason} "
                         + "| - " * 12 + "|")
            continue
        corner = f"{row['mos'][4:]}, {row['res'][4:]}, {row['cap'][4:]}, {row['temp']} C"
        if row["limit_cycle"]:
            gain = "limit cycle"
        else:
            gain = f"{gain_db(row['vd_end']):.1f}"
        lines.append(
            f"| {row['point']} | {corner} | {row['i1_p_ua']:.1f} | {row['i2_p_ua']:.1f} | {row['i3n_p_ua']:.2f} "
            f"| {row['vgs_mn3_p']:.3f} / {row['vth_mn3_p']:.3f} | {row['vsg_mp3_p']:.3f} / {row['vth_mp3_p']:.3f} "
            f"| {row['ro3_p_kohm']:.0f} | {row['error_mv']:+.2f} | {row['settle_ns']:.1f} "
            f"| {row['tail_vd_pp_mv']:.2f} / {row['tail_vc_pp_mv']:.2f} "
            f"| {row['supply_ua']:.0f} | {row['cycle_supply_ua']:.0f} | {row['vd_end']:.4f} "
            f"| {gain} |"
        )
    return "\n".join(lines)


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
    parser.add_argument("--cm-drift", action="store_true",
                        help="run the common-mode drift bench at tt, 27 C instead of the sizing decks")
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
            build = BUILD / arguments.name
            netlist = variant_netlist(override(design, arguments.set), build / "xschem")
        else:
            build = BUILD / arguments.name if arguments.load != LOAD_PF else BUILD
            netlist = schematic.checked_netlist(design)
    except (design_file.DesignError, schematic.SchematicError, DeviceError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    start = time.monotonic()
    if arguments.cm_drift:
        return report_cm_drift(cm_drift(netlist, build / "cm_drift", workers), time.monotonic() - start)
    results = run(points, workers, netlist, build, arguments.load)
    build.mkdir(parents=True, exist_ok=True)
    (build / "results.json").write_text(json.dumps(
        [{"point": row.point, "refused": row.reason} if isinstance(row, Refused) else row for row in results],
        indent=1))
    print(table(results))
    measured = [row for row in results if not isinstance(row, Refused)]
    refused = [row for row in results if isinstance(row, Refused)]
    if measured:
        seconds = {deck: max(row[f"{deck}_seconds"] for row in measured) for deck in DECKS}
        print(f"\n{len(measured)} points in {time.monotonic() - start:.0f} s with {workers} workers, "
              f"slowest run per deck: " + ", ".join(f"{deck} {value:.1f} s" for deck, value in seconds.items()))
    for row in refused:
        print(f"sizing: {row.point} refused: {row.reason}", file=sys.stderr)
    return 1 if refused else 0


def report_cm_drift(results, seconds):
    refused = [row for row in results if isinstance(row, Refused)]
    for row in refused:
        print(f"cm-drift: {row.point} refused: {row.reason}", file=sys.stderr)
    if refused:
        return 1
    print("| qinj a period | Drift over periods 1 to 10 (mV) | Drift over periods 1 to 40 (mV) "
          "| Error against vcm after 40 periods (mV) | Summing node against vcm at the end of phi1 (mV) "
          "| Core input against its reset level (mV) |")
    print("|---|---|---|---|---|---|")
    for row in results:
        print(f"| {row['qinj_fc']:g} fC | {row['drift_10_mv']:+.2f} | {row['drift_40_mv']:+.2f} "
              f"| {row['error_40_mv']:+.1f} | {row['residue_40_mv']:+.2f} | {row['core_error_40_mv']:+.2f} |")
    print(f"\n{len(results)} runs in {seconds:.0f} s, slowest {max(row['seconds'] for row in results):.0f} s "
          "on one thread")
    return 0


if __name__ == "__main__":
    sys.exit(main())
