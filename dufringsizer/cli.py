import argparse
import datetime
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "integrator1.toml"
VARIANTS = Path(__file__).resolve().parent / "model" / "variants"


def loop_from(arguments):
    from dufringsizer.model import load_loop

    if getattr(arguments, "variant", None):
        path = VARIANTS / f"{arguments.variant}.toml"
        if not path.is_file():
            known = ", ".join(sorted(item.stem for item in VARIANTS.glob("*.toml")))
            raise SystemExit(f"dufringsizer: no loop variant {arguments.variant} (known: {known})")
        return load_loop(path)
    return load_loop(arguments.config)


# MODEL
def model(arguments):
    from dufringsizer.model import FirstIntegrator, Stimulus, simulate, spectrum, transfer

    loop = loop_from(arguments)
    if arguments.osr is not None:
        loop = loop.replace(osr=arguments.osr)
    stimulus = Stimulus(amplitude_dbfs=arguments.amplitude, fin_hz=arguments.fin, samples=arguments.samples,
                        mismatch=arguments.mismatch, dac2_mismatch=arguments.dac2_mismatch,
                        qns_mismatch=arguments.qns_mismatch, dwa=arguments.dwa, seed=arguments.seed)
    integrator = FirstIntegrator(gain_db=arguments.gain_db, settling_error=arguments.settling_error,
                                 dead_zone_v=arguments.dead_zone_mv * 1e-3, noise_uvrms=arguments.noise_uvrms,
                                 offset_mv=arguments.offset_mv)
    derived = transfer.derive(loop)
    result = simulate(loop, stimulus, integrator)
    figures = spectrum.in_band(result.v, result.fin_bin, loop.osr)
    swings = result.swings()

    print(f"loop          {loop.bits}-bit, order {loop.order}, OSR {loop.osr:g}, fs {loop.fs_hz / 1e6:g} MHz, "
          f"band {loop.band_hz / 1e6:.4g} MHz")
    print(f"coefficients  k1 {loop.k1:g}, k2 {loop.k2:g}, k3 {loop.k3:g}, k4 {loop.k4:g}, k5 {loop.k5:g}, "
          f"u at n{loop.u_instant:+g}, DAC1 gain {loop.dac1_gain:.4g}")
    mark = "that is" if transfer.is_target(loop, derived) else "not"
    print(f"NTF           {transfer.text(derived.ntf)}, {mark} (1 - z^-1)^{loop.order}")
    print(f"STF           {transfer.text(derived.stf)}")
    print(f"input         {stimulus.amplitude_dbfs:g} dBFS at {result.fin_hz / 1e3:.2f} kHz (bin {result.fin_bin} "
          f"of {stimulus.samples}), seed {stimulus.seed}")
    print(f"mismatch      DAC1 {stimulus.mismatch:g} with DWA {'on' if stimulus.dwa else 'off'}, "
          f"DAC2 {stimulus.dac2_mismatch:g}, QNS {stimulus.qns_mismatch:g}")
    print(f"swings        max |o1| {swings['max_o1_fs']:.3f} FS, max |o2| {swings['max_o2_fs']:.3f} FS, "
          f"max |y| {swings['max_y_fs']:.3f} FS")
    print(f"phi1 step     {swings['phi1_step_v']:.3f} V from the reset point, "
          f"{swings['o1_change_v']:.3f} V largest change of o1")
    print(f"noise         {figures['noise_dbfs']:.1f} dBFS in band")
    print(f"SNDR          {figures['sndr_db']:.2f} dB")
    if arguments.plot:
        from dufringsizer.model import plot

        title = (f"{loop.bits}-bit order-{loop.order} loop, OSR {loop.osr:g}, {stimulus.amplitude_dbfs:g} dBFS, "
                 f"SNDR {figures['sndr_db']:.1f} dB")
        plot.spectrum_png(result, derived, arguments.plot, title)
        print(f"spectrum      {arguments.plot}")
    return 0


# COEFFICIENTS
def coefficients(arguments):
    from dufringsizer.model import coefficients as study
    from dufringsizer.model import transfer

    loop = loop_from(arguments)
    candidates = study.sweep(loop)
    chosen = study.choose(candidates)
    print(f"{'k1':>5} {'k5':>4} {'u at':>6} {'o1 FS':>6} {'o2 FS':>6} {'step V':>7} {'change V':>8} "
          f"{'SQNR dB':>8}  misses")
    for candidate in candidates:
        mark = "*" if candidate == chosen else " "
        print(f"{candidate.k1:5g} {candidate.k5:4g} {'n%+g' % candidate.u_instant:>6} "
              f"{candidate.max_o1_fs:6.3f} {candidate.max_o2_fs:6.3f} {candidate.phi1_step_v:7.3f} "
              f"{candidate.o1_change_v:8.3f} {candidate.worst_sqnr_db:8.1f}{mark} "
              f"{'; '.join(study.misses(candidate)) or '-'}")
    why = study.reason(chosen, candidates)
    print(why)
    chosen_loop = loop.replace(k1=chosen.k1, k2=1.0 / chosen.k1, k5=chosen.k5, u_instant=chosen.u_instant)
    transfer.check_ntf(chosen_loop)
    if arguments.plot:
        from dufringsizer.model import plot

        rows = study.step_profiles(loop, candidates, chosen)
        plot.step_png(rows, arguments.plot, f"k1 = {chosen.k1:g}, {study.AMPLITUDE_DBFS} dBFS input",
                      study.STEP_LIMIT_V)
        print(f"plot written to {arguments.plot}")
    if arguments.write:
        study.write(arguments.config, chosen_loop, why)
        print(f"[loop] written to {arguments.config}")
    return 0


# NOISE BUDGET
def budget(arguments):
    from dufringsizer import design as design_file
    from dufringsizer import schematic
    from dufringsizer.budget import benches, report, sizing, trnoise
    from dufringsizer.model import load_loop

    data = design_file.load(arguments.config)
    loop = load_loop(arguments.config)
    loop_values = {"bits": loop.bits, "osr": loop.osr, "k1": loop.k1, "dac1_gain": loop.dac1_gain}
    limit = report.noise_limit()
    start = report.from_design(data) or sizing.from_values(*FIRST_CUT_PF, loop_values)
    netlist_text = schematic.checked_netlist(data).read_text()
    chosen, rounds = sizing.size(start, data, netlist_text, loop_values, rounds=arguments.rounds,
                                 workers=arguments.workers)
    print()
    print(f"chosen: {sizing.describe(chosen.capacitors)}, {sizing.capacitance_a_half(chosen.capacitors) * 1e12:.2f} "
          f"pF a half")
    print(report.table(chosen, limit, loop.osr))
    print()
    print(report.points_table(chosen, loop.osr))
    seconds = max(max(row.values()) for row in chosen.seconds_per_deck.values())
    print(f"\nslowest deck {seconds:.2f} s; {len(rounds)} rounds of {len(chosen.lines)} points")
    report.record(chosen, benches.BUILD / "budget.json")
    trnoise.write_includes(chosen.capacitors, chosen.measured, loop.osr, benches.BUILD)
    print(f"sources of each point written to {benches.BUILD / 'trnoise'} and their trrandom twins to "
          f"{benches.BUILD / 'trrandom'}")
    meets_target = chosen.worst_uvrms <= sizing.SIZING_TARGET_UVRMS
    today = datetime.date.today().isoformat()
    lines_used = "the .noise lines with the final-approach amplifier line"
    if meets_target:
        why = (f"Sized to {sizing.SIZING_TARGET_UVRMS:g} uVrms at the worst point on {lines_used}: "
               f"{chosen.worst} reads {chosen.worst_uvrms:.1f} uVrms")
    else:
        why = (f"No set met {sizing.SIZING_TARGET_UVRMS:g} uVrms at the worst point on {lines_used}; "
               f"with these sizes {chosen.worst} reads {chosen.worst_uvrms:.1f} uVrms")
    why += f" (dufringsizer budget, {today}; the noise budget notes hold the transient comparisons)."
    if arguments.write:
        report.write(arguments.config, chosen.capacitors, why)
        print(f"[capacitors] and [ringamp] c_c written to {arguments.config}")
    return 0 if sizing.passes(chosen, limit) else 1


FIRST_CUT_PF = (4.0, 5.0)  # Cs and C_C of the architecture's first cut, when the design has no sizes yet


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dufringsizer")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("model", help="run the behavioural loop and print its SNDR")
    run.add_argument("--config", type=Path, default=DESIGN, help="TOML file with a [loop] table")
    run.add_argument("--variant", help="a packaged loop variant, such as second_order_4bit")
    run.add_argument("--osr", type=float, help="oversampling ratio, default from the loop")
    run.add_argument("--amplitude", type=float, default=-4.32, help="input amplitude in dBFS")
    run.add_argument("--fin", type=float, default=183e3, help="input frequency in Hz, snapped to an odd bin")
    run.add_argument("--dwa", action=argparse.BooleanOptionalAction, default=True)
    run.add_argument("--mismatch", type=float, default=0.0, help="DAC1 unit mismatch, one sigma")
    run.add_argument("--dac2-mismatch", type=float, default=0.0, help="DAC2 unit mismatch, one sigma")
    run.add_argument("--qns-mismatch", type=float, default=0.0, help="QNS unit mismatch, one sigma")
    run.add_argument("--seed", type=int, default=1)
    run.add_argument("--samples", type=int, default=2**16)
    run.add_argument("--gain-db", type=float, default=math.inf, help="first integrator DC gain")
    run.add_argument("--settling-error", type=float, default=0.0, help="fraction of the phi1 step left")
    run.add_argument("--dead-zone-mv", type=float, default=0.0, help="output dead band, differential")
    run.add_argument("--noise-uvrms", type=float, default=0.0, help="input-referred in-band noise")
    run.add_argument("--offset-mv", type=float, default=0.0, help="input-referred offset")
    run.add_argument("--plot", type=Path, help="write the spectrum to this PNG")
    run.set_defaults(handler=model)

    choose = commands.add_parser("coefficients", help="settle k1, k5 and the u sampling instant")
    choose.add_argument("--config", type=Path, default=DESIGN, help="design file with a [loop] table")
    choose.add_argument("--write", action="store_true", help="write the chosen [loop] into --config")
    choose.add_argument("--plot", type=Path, help="write the phi1 step over the band to this PNG")
    choose.set_defaults(handler=coefficients)

    noise = commands.add_parser("budget", help="size Cs, Cu, Ci and C_C from the noise budget at nine points")
    noise.add_argument("--config", type=Path, default=DESIGN, help="design file")
    noise.add_argument("--write", action=argparse.BooleanOptionalAction, default=True,
                       help="write the sizes into --config")
    noise.add_argument("--rounds", type=int, default=4, help="most measurement rounds")
    noise.add_argument("--workers", type=int, help="parallel ngspice runs, default the core count")
    noise.set_defaults(handler=budget)

    arguments = parser.parse_args(argv)
    from dufringsizer.budget import BenchError
    from dufringsizer.design import DesignError
    from dufringsizer.devices import DeviceError
    from dufringsizer.model import ModelError
    from dufringsizer.schematic import SchematicError

    try:
        return arguments.handler(arguments)
    except (ModelError, BenchError, DesignError, DeviceError, SchematicError) as error:
        print(f"dufringsizer: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
