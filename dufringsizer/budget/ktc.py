"""Prediction check, kT/C line: the tool's per-phase differential kT/Cs against ngspice .noise.

At tt, 27 C the differential phi2 sampling network (nMOS input and
summing-node switches around Cs, both halves) must read the tool's
ktc_differential(Cs) within 0.5 dB, and the phi2 and phi1 networks together
must read the tool's Cs line with every excess set to 1, so that the line's
phase count is checked on its own (design review R3).

    python -m dufringsizer.budget.ktc [--config design/integrator1.toml]

Exit 0 when both lines pass, 1 when either fails, 2 when the check cannot run.
"""
import argparse
import sys
from pathlib import Path

from dufringsizer import design as design_file
from dufringsizer import ringamp, runner
from dufringsizer.budget import benches, lines, report
from dufringsizer.budget.benches import BenchError

TOLERANCE_DB = 0.5
POINT = ringamp.POINTS[1]  # tt, 27 C
DECK = runner.Deck(benches.BENCHES / "ktc.sp", ("v2_phi2", "v2_phi1", "c_cs"), 0.35)


def evaluate(figures, cs_w, temp_c):
    """Both lines of the check from the deck's figures, as (name, tool V^2, ngspice V^2, dB, pass)."""
    capacitance = benches.Capacitors(cs_w, cs_w, cs_w, cs_w, cs_w).at(POINT[3])["cs"]
    measured = figures["c_cs"]
    if not isinstance(measured, float) or abs(measured / capacitance - 1) > lines.CAPACITANCE_TOLERANCE:
        raise BenchError(f"Cs measured {measured!r} F against {capacitance:.4g} F from the kit formula")
    temp = lines.kelvin(temp_c)
    per_phase = lines.ktc_differential(capacitance, temp)
    both = lines.cs_line((1.0,) * len(lines.CS_PHASES), capacitance, temp, 1.0)
    rows = []
    for name, tool, spice in (("kT/C line", per_phase, figures["v2_phi2"]),
                              ("phase count", both, figures["v2_phi2"] + figures["v2_phi1"])):
        difference, ok = lines.compare_db(tool, spice, TOLERANCE_DB, "kT/C check")
        rows.append((name, tool, spice, difference, ok))
    return rows


def run(cs_w, build=benches.BUILD / "ktc"):
    build = runner.fresh_folder(build)
    values = {"@MOS@": POINT[1], "@RES@": POINT[2], "@CAP@": POINT[3], "@TEMP@": str(POINT[4]),
              "@CS_W@": f"{cs_w:g}"}
    values.update(benches._switch_tokens())
    return runner.run_deck(DECK, values, build)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dufringsizer.budget.ktc", description=__doc__.split("\n")[0])
    parser.add_argument("--config", type=Path, default=report.ROOT / "design" / "integrator1.toml")
    arguments = parser.parse_args(argv)
    try:
        data = design_file.load(arguments.config)
        capacitors = report.from_design(data)
        if capacitors is None:
            raise BenchError(f"{arguments.config} has no [capacitors] table; run dufringsizer budget first")
        figures, seconds = run(capacitors.cs_w)
        rows = evaluate(figures, capacitors.cs_w, POINT[4])
    except (BenchError, design_file.DesignError) as error:
        print(f"kT/C check cannot run: {error}", file=sys.stderr)
        return 2
    print(f"kT/C check at {POINT[0]}, Cs {capacitors.cs_w:g} um square, one ngspice run of {seconds:.2f} s")
    failed = False
    for name, tool, spice, difference, ok in rows:
        verdict = "passes" if ok else "fails"
        failed |= not ok
        print(f"{name} {verdict}: tool {lines.uvrms(tool):.2f} uVrms, ngspice {lines.uvrms(spice):.2f} uVrms, "
              f"{difference:+.2f} dB (within {TOLERANCE_DB:g} dB)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
