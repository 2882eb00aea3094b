import argparse
import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy

from dufringsizer import design as design_file
from dufringsizer import schematic
from dufringsizer.devices import DeviceError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "sizing"
BUILD = ROOT / "build" / "sizing"
NETLIST = ROOT / "build" / "netlist" / "ringamp.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
SPICEINIT = MODELS / ".spiceinit"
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

DECKS = {
    "reset": ("ringamp_reset.sp", ["supply_ua", "i1_p_ua", "i2_p_ua", "i3n_p_ua", "i3p_p_ua",
                                   "vgs_mn3_p", "vsg_mp3_p", "vth_mn3_p", "vth_mp3_p", "ro3_p_kohm",
                                   "i1_n_ua", "i2_n_ua", "vgs_mn3_n", "vsg_mp3_n", "out_p", "out_n"]),
    "step": ("ringamp_step.sp", ["vd_9ns", "vd_end", "error_mv", "overshoot_mv", "tail_pp_mv",
                                 "amplify_rest_ua"]),
    "cycle": ("ringamp_cycle.sp", ["cycle_supply_ua", "peak_supply_ua"]),
}

FAILURES = ("singular matrix", "timestep too small", "gmin stepping failed", "error:", "no such vector")
FIGURE = re.compile(r"^(\w+)\s+=\s+(\S+)")

MAX_WORKERS = 3
SETTLE_BAND_MV = 1.0
STEP_START_NS = 1.5
TAIL_NS = (101.5, 201.5)  # last 100 ns of the step bench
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


class BenchError(RuntimeError):
    pass


def parse_figures(text, names):
    """Figures printed as 'name = value'; every name asked for must be there and finite."""
    for line in text.splitlines():
        if any(marker in line.lower() for marker in FAILURES):
            raise BenchError(f"ngspice reported: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"unreadable figure in line: {line.strip()}") from None
        if not math.isfinite(value):
            raise BenchError(f"figure {match.group(1)} is not a number: {line.strip()}")
        figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"figures missing from the log: {', '.join(missing)}")
    return figures


def confirm_step(final_v, expected_v=STEP_V, tolerance=STEP_TOLERANCE):
    """Refuse a long-phase differential output that is not the step the bench applies."""
    if not math.isfinite(final_v) or abs(final_v - expected_v) > tolerance * expected_v:
        raise BenchError(f"long-phase output {final_v:.4g} V is not the {expected_v:g} V step "
                         f"within {tolerance:.0%}, so the amplifier did not take the step")
    return final_v


def read_step(path):
    """Time (ns) and the two outputs (V) of the step bench's waveform file."""
    path = Path(path)
    if not path.exists() or not path.read_text().strip():
        raise BenchError(f"{path} holds no waveform")
    try:
        data = numpy.loadtxt(path)
    except ValueError as error:
        raise BenchError(f"{path} is not a waveform: {error}") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] < 4:
        raise BenchError(f"{path} holds no waveform")
    if not numpy.isfinite(data).all():
        raise BenchError(f"{path} holds values that are not numbers")
    return data[:, 0] * 1e9, data[:, 1], data[:, 3]


def step_level(time_ns, differential):
    """Mid-range of the differential output over the last third of the run after the phi1 edge.

    A limit cycle swings about this level, so the step is confirmed on it rather than on the last sample.
    """
    start = STEP_START_NS + (time_ns[-1] - STEP_START_NS) * 2 / 3
    late = differential[time_ns >= start]
    return float(late.max() + late.min()) / 2


def settle_time_ns(path, band_mv=SETTLE_BAND_MV):
    """Time from the phi1 edge at which the differential output enters the band about its last value for good."""
    time_ns, outp, outn = read_step(path)
    differential = outp - outn
    confirm_step(step_level(time_ns, differential))
    outside = numpy.nonzero(numpy.abs(differential - differential[-1]) * 1e3 > band_mv)[0]
    if not len(outside):
        raise BenchError(f"{path}: the differential output never leaves the band about its last value")
    return float(time_ns[outside[-1] + 1] - STEP_START_NS)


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
    time_ns, outp, outn = read_step(path)
    window = (time_ns >= TAIL_NS[0]) & (time_ns <= TAIL_NS[1])
    if window.sum() < 10 or time_ns[-1] < TAIL_NS[1]:
        raise BenchError(f"{path} does not reach the end of the tail at {TAIL_NS[1]} ns")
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


def write_deck(template, point, folder, load_pf=LOAD_PF):
    name, mos, res, cap, temp = point
    text = (BENCHES / template).read_text()
    bench = STEP_BENCH
    tokens = [("@MOS@", mos), ("@RES@", res), ("@CAP@", cap), ("@TEMP@", str(temp)),
              ("@LOAD@", f"{load_pf:g}p"), ("@NETLIST@", "ringamp.spice"),
              ("@CS@", f"{bench['cs']:g}p"), ("@CU@", f"{bench['cu']:g}p"), ("@CP@", f"{bench['cp']:g}p"),
              ("@CI@", f"{bench['ci']:g}p"), ("@VIN_P@", f"{VCM_V - bench['input_step']:g}"),
              ("@VIN_N@", f"{VCM_V + bench['input_step']:g}")]
    for token, value in tokens:
        text = text.replace(token, value)
    if "@" in re.sub(r"@n\.\S+", "", text):
        raise BenchError(f"{template} still holds a placeholder")
    (folder / template).write_text(text)


def run_point(point, netlist=NETLIST, build=BUILD, load_pf=LOAD_PF):
    folder = Path(build) / point[0]
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    shutil.copy(netlist, folder / "ringamp.spice")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    result = {"point": point[0], "mos": point[1], "res": point[2], "cap": point[3], "temp": point[4],
              "load_pf": load_pf}
    for deck, (template, names) in DECKS.items():
        write_deck(template, point, folder, load_pf)
        start = time.monotonic()
        run = subprocess.run(["ngspice", "-b", template], cwd=folder, env=environment,
                             capture_output=True, text=True)
        seconds = time.monotonic() - start
        log = run.stdout + run.stderr
        (folder / f"{deck}.log").write_text(log)
        if run.returncode != 0:
            raise BenchError(f"{point[0]} {deck}: ngspice exited with {run.returncode}")
        try:
            figures = parse_figures(log, names)
        except BenchError as error:
            raise BenchError(f"{point[0]} {deck}: {error}") from None
        result.update(figures)
        result[f"{deck}_seconds"] = round(seconds, 2)
    try:
        result["settle_ns"] = settle_time_ns(folder / "step.txt")
        result.update(tail(folder / "step.txt"))
    except BenchError as error:
        raise BenchError(f"{point[0]} step: {error}") from None
    if abs(result["tail_vd_pp_mv"] - result["tail_pp_mv"]) > 0.01 + 0.01 * result["tail_pp_mv"]:
        raise BenchError(f"{point[0]} step: the waveform's tail of {result['tail_vd_pp_mv']:.3f} mV "
                         f"disagrees with the deck's {result['tail_pp_mv']:.3f} mV")
    return result


def run(points=POINTS, workers=MAX_WORKERS, netlist=NETLIST, build=BUILD, load_pf=LOAD_PF):
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda point: run_point(point, netlist, build, load_pf), points))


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
    for row in results:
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
    try:
        results = run(points, workers, netlist, build, arguments.load)
    except BenchError as error:
        print(f"sizing: {error}; no results written", file=sys.stderr)
        return 1
    build.mkdir(parents=True, exist_ok=True)
    (build / "results.json").write_text(json.dumps(results, indent=1))
    print(table(results))
    seconds = {deck: max(row[f"{deck}_seconds"] for row in results) for deck in DECKS}
    print(f"\n{len(results)} points in {time.monotonic() - start:.0f} s with {workers} workers, "
          f"slowest run per deck: " + ", ".join(f"{deck} {value:.1f} s" for deck, value in seconds.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
