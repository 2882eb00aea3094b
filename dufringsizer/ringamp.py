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
STEP_V = 0.3  # differential output step of the step bench
LIMIT_CYCLE_MV = 1.0  # tail peak-to-peak that counts as a limit cycle
FEEDBACK = 4.0 / (4.0 + 4.0 + 4.0 + 0.3)  # Ci over the summing-node capacitance in the step bench
SETTLE_BAND_MV = 1.0
STEP_START_NS = 1.5
LOAD_PF = 1.0  # second integrator's sampling capacitor on each output, until it is sized


class BenchError(RuntimeError):
    pass


def parse_figures(text, names):
    """Figures printed as 'name = value'; every name asked for must be there."""
    for line in text.splitlines():
        if any(marker in line.lower() for marker in FAILURES):
            raise BenchError(f"ngspice reported: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"unreadable figure in line: {line.strip()}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"figures missing from the log: {', '.join(missing)}")
    return figures


def settle_time_ns(path, band_mv=SETTLE_BAND_MV):
    """Time from the phi1 edge after which the differential output stays within band of its last value."""
    path = Path(path)
    if not path.exists() or not path.read_text().strip():
        raise BenchError(f"{path} holds no waveform")
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 10:
        raise BenchError(f"{path} holds no waveform")
    time_ns = data[:, 0] * 1e9
    differential = data[:, 1] - data[:, 3]
    outside = numpy.abs(differential - differential[-1]) * 1e3 > band_mv
    if not outside.any():
        return 0.0
    return float(time_ns[numpy.nonzero(outside)[0][-1]] - STEP_START_NS)


def write_deck(template, point, folder, load_pf=LOAD_PF):
    name, mos, res, cap, temp = point
    text = (BENCHES / template).read_text()
    for token, value in (("@MOS@", mos), ("@RES@", res), ("@CAP@", cap), ("@TEMP@", str(temp)),
                         ("@LOAD@", f"{load_pf:g}p"), ("@NETLIST@", "ringamp.spice")):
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
    result["settle_ns"] = settle_time_ns(folder / "step.txt")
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
    return schematic.netlist(folder / "ringamp.sch", folder)


# TABLE
def gain_db(final):
    """Open-loop gain implied by the long-phase output of the step bench."""
    shortfall = STEP_V - final
    if final <= 0 or shortfall <= 0:
        raise BenchError(f"long-phase output {final} V does not lie below the {STEP_V} V step")
    return 20 * math.log10(final / shortfall / FEEDBACK)


def table(results):
    lines = [
        "| Point | MOS, res, cap, temp | I1 (uA) | I2 (uA) | I3 (uA) | MN3 Vgs / Vth (V) | MP3 Vsg / Vth (V) "
        "| ro3 (kOhm) | Error at 9 ns (mV) | Settled to 1 mV (ns) | Tail p-p (mV) | Static pair (uA) "
        "| Cycle pair (uA) | Long-phase output (V) | Gain estimate (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in results:
        corner = f"{row['mos'][4:]}, {row['res'][4:]}, {row['cap'][4:]}, {row['temp']} C"
        if row["tail_pp_mv"] >= LIMIT_CYCLE_MV:
            gain = "limit cycle"
        else:
            gain = f"{gain_db(row['vd_end']):.1f}"
        lines.append(
            f"| {row['point']} | {corner} | {row['i1_p_ua']:.1f} | {row['i2_p_ua']:.1f} | {row['i3n_p_ua']:.2f} "
            f"| {row['vgs_mn3_p']:.3f} / {row['vth_mn3_p']:.3f} | {row['vsg_mp3_p']:.3f} / {row['vth_mp3_p']:.3f} "
            f"| {row['ro3_p_kohm']:.0f} | {row['error_mv']:+.2f} | {row['settle_ns']:.1f} | {row['tail_pp_mv']:.2f} "
            f"| {row['supply_ua']:.0f} | {row['cycle_supply_ua']:.0f} | {row['vd_end']:.4f} "
            f"| {gain} |"
        )
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dufringsizer.ringamp")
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

    workers = max(1, min(arguments.workers, MAX_WORKERS))
    if arguments.set:
        build = BUILD / arguments.name
        design = override(design_file.load(schematic.DESIGN), arguments.set)
        netlist = variant_netlist(design, build / "xschem")
    else:
        build = BUILD / arguments.name if arguments.load != LOAD_PF else BUILD
        netlist = schematic.netlist()

    start = time.monotonic()
    results = run(points, workers, netlist, build, arguments.load)
    build.mkdir(parents=True, exist_ok=True)
    (build / "results.json").write_text(json.dumps(results, indent=1))
    print(table(results))
    seconds = {deck: max(row[f"{deck}_seconds"] for row in results) for deck in DECKS}
    print(f"\n{len(results)} points in {time.monotonic() - start:.0f} s with {workers} workers, "
          f"slowest run per deck: " + ", ".join(f"{deck} {value:.1f} s" for deck, value in seconds.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
