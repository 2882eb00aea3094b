import json
import math
import re
from pathlib import Path

import numpy
import pytest

from dufringsizer import clocked, design, ringamp, runner

import clocked_waves

EDGE_NS = 1.5  # phi1 edge of the synthetic waveforms, as in the step deck
SHORT_STEPS = Path(__file__).resolve().parent / "cases" / "clocked_steps_short.csv"


def clock(time_ns, edges_ns=(EDGE_NS,), width_ns=None):
    """phi1 rising by 1.2 V over 0.1 ns at each edge, and falling width_ns later when given."""
    level = numpy.zeros_like(time_ns)
    for edge in edges_ns:
        rise = numpy.clip((time_ns - edge) / 0.1, 0, 1)
        fall = numpy.clip((time_ns - edge - width_ns) / 0.1, 0, 1) if width_ns else 0
        level += 1.2 * (rise - fall)
    return level


def write_waveform(path, time_ns, outp, outn, supply=None, phi1=None):
    """A step-deck waveform: outp, outn, sump, sumn, the supply current and phi1, each with its time column."""
    supply = numpy.full_like(time_ns, -3e-4) if supply is None else supply
    phi1 = clock(time_ns) if phi1 is None else phi1
    vectors = [outp, outn, numpy.full_like(time_ns, 0.6), numpy.full_like(time_ns, 0.6), supply, phi1]
    columns = [column for vector in vectors for column in (time_ns * 1e-9, vector)]
    numpy.savetxt(path, numpy.column_stack(columns))
    return path


def waveform(tmp_path, last_excursion_mv, at_ns):
    """Outputs at vcm until the phi1 edge, then 0.3 V apart, with outp high by the excursion until at_ns."""
    time_ns = numpy.linspace(0, 50, 501)
    stepped = time_ns >= EDGE_NS
    outp = numpy.where(stepped, 0.75, 0.6)
    outn = numpy.where(stepped, 0.45, 0.6)
    outp[stepped & (time_ns < at_ns)] += last_excursion_mv * 1e-3
    return write_waveform(tmp_path / "step.txt", time_ns, outp, outn)


def test_settle_time_just_outside_band(tmp_path):
    path = waveform(tmp_path, 1.01, 20.0)
    assert ringamp.settle_time_ns(path) == pytest.approx(20.0 - EDGE_NS)


def test_settle_time_just_inside_band(tmp_path):
    path = waveform(tmp_path, 0.99, 20.0)
    assert ringamp.settle_time_ns(path) == pytest.approx(0.0)


def test_settle_time_on_empty_file_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("")
    with pytest.raises(ringamp.BenchError, match="no waveform"):
        ringamp.settle_time_ns(path)
    with pytest.raises(ringamp.BenchError, match="no waveform"):
        ringamp.settle_time_ns(tmp_path / "absent.txt")


def test_settle_time_on_garbled_file_fails(tmp_path):
    path = waveform(tmp_path, 0.5, 20.0)
    path.write_text(path.read_text().replace("e-09", "e-0x", 1))
    with pytest.raises(ringamp.BenchError, match="not a waveform"):
        ringamp.settle_time_ns(path)


# DEAD OUTPUT
def test_dead_output_fails(tmp_path):
    # both outputs flat at 0.6 V read 0.0 ns before the step was confirmed
    time_ns = numpy.linspace(0, 50, 501)
    path = write_waveform(tmp_path / "step.txt", time_ns, numpy.full_like(time_ns, 0.6), numpy.full_like(time_ns, 0.6))
    with pytest.raises(ringamp.BenchError, match="did not take the step"):
        ringamp.settle_time_ns(path)


def test_output_already_at_the_step_fails(tmp_path):
    time_ns = numpy.linspace(0, 50, 501)
    outp, outn = numpy.full_like(time_ns, 0.75), numpy.full_like(time_ns, 0.45)
    path = write_waveform(tmp_path / "step.txt", time_ns, outp, outn)
    with pytest.raises(ringamp.BenchError, match="never leaves the band"):
        ringamp.settle_time_ns(path)


@pytest.mark.parametrize("final, taken", [(0.2701, True), (0.2699, False), (0.3299, True), (0.3301, False),
                                          (-0.3, False), (float("nan"), False)])
def test_step_is_confirmed_within_ten_percent(final, taken):
    if taken:
        assert ringamp.confirm_step(final) == final
    else:
        with pytest.raises(ringamp.BenchError, match="did not take the step"):
            ringamp.confirm_step(final)


def step_deck(time_ns, outp, outn, supply, at_ns=EDGE_NS + 9.0):
    """The step deck's own figures of a waveform, as its meas lines take them."""
    differential = outp - outn
    end = numpy.interp(EDGE_NS + 200.0, time_ns, differential)
    late = differential[(time_ns >= EDGE_NS + 100.0) & (time_ns <= EDGE_NS + 200.0)]
    at = numpy.interp(at_ns, time_ns, differential)
    return {"vd_9ns": at, "vd_end": end, "error_mv": 1e3 * (at - end), "overshoot_mv": 0.0,
            "tail_pp_mv": 1e3 * (late.max() - late.min()),
            "amplify_rest_ua": -1e6 * numpy.interp(EDGE_NS + 200.0, time_ns, supply)}


def cycle_deck(time_ns, supply, window_ns=(41.0, 61.0)):
    inside = (time_ns >= window_ns[0]) & (time_ns <= window_ns[1])
    average = numpy.trapezoid(supply[inside], time_ns[inside]) / (window_ns[1] - window_ns[0])
    return {"cycle_supply_ua": -1e6 * average, "peak_supply_ua": -1e6 * supply[inside].min()}


def fake_ngspice(step_outputs, figures=None, at_ns=EDGE_NS + 9.0, window_ns=(41.0, 61.0)):
    """A stand-in for runner.run that writes each deck's waveform and prints the deck's figures of it."""
    def run(folder, deck_name, names, guard_s=None, failures=None):
        folder = Path(folder)
        values = dict.fromkeys(names, 0.5)
        if deck_name == "ringamp_step.sp":
            time_ns = numpy.linspace(0, 202, 2021)
            outp, outn = step_outputs(time_ns)
            supply = -3e-4 - 4e-5 * numpy.exp(-numpy.clip(time_ns - EDGE_NS, 0, None) / 60.0)
            write_waveform(folder / "step.txt", time_ns, outp, outn, supply)
            values.update(step_deck(time_ns, outp, outn, supply, at_ns))
        elif deck_name == "ringamp_cycle.sp":
            time_ns = numpy.linspace(0, 62, 6201)
            phi1 = clock(time_ns, (1.5, 21.5, 41.5, 61.5), 9.6)
            supply = -3e-4 - 2e-4 * phi1 / 1.2
            numpy.savetxt(folder / "cycle.txt", numpy.column_stack([time_ns * 1e-9, supply, time_ns * 1e-9, phi1]))
            values.update(cycle_deck(time_ns, supply, window_ns))
        elif deck_name == "ringamp_loopgain.sp":
            # both rest points where the deck is asked to put them, flat at 60 and 62 dB up to a pole at 100 kHz
            time_ns = numpy.linspace(0, 202, 2021)
            outp, outn = step_outputs(time_ns)
            end = EDGE_NS + 200.0
            values.update({"zero_out_p": 0.5, "zero_out_n": 0.5, "step_out_p": numpy.interp(end, time_ns, outp),
                           "step_out_n": numpy.interp(end, time_ns, outn), "zero_gain_db": 60.0,
                           "step_gain_db": 62.0, "zero_core_db": 60.0, "step_core_db": 62.0})
            frequency = numpy.logspace(1, 10, 181)
            for rest, top in (("zero", 60.0), ("step", 62.0)):
                gain = top - 10 * numpy.log10(1 + (frequency / 1e5) ** 2)
                numpy.savetxt(folder / f"loopgain_{rest}.txt", numpy.column_stack([frequency, gain, frequency, gain]))
        elif deck_name == "ringamp_cmfb_noise.sp":
            values.update({"r_s_ohm": 2.0e6, "r_f_ohm": 2.0e6})
        elif deck_name.startswith(("ringamp_clocked", "ringamp_settled")):
            schedule = clocked_waves.schedule_of(deck_name)
            changes = [cycle.charge_v for cycle in schedule.cycles]
            residues = [0.05e-3] * (len(changes) - 1)
            wave = deck_name.replace("ringamp_", "").replace(".sp", ".txt")
            values.update(clocked_waves.write(folder / wave, schedule, changes, residues))
        elif deck_name.startswith("ringamp_cm_"):
            errors = cm_decay(ringamp.CM_CYCLES)
            write_cm_waveform(folder / deck_name.replace("ringamp_", "").replace(".sp", ".txt"), errors)
            values.update({"cm_first_mv": errors[0], "cm_last_mv": errors[-1]})
        values.update({name: value for name, value in (figures or {}).items() if name in names})
        return {name: float(value) for name, value in values.items()}, 0.1
    return run


def cm_decay(cycles, alpha=0.137, steady_mv=-9.0, start_mv=30.0):
    """Output common mode (mV) at the end of each phi1 for a correction alpha a cycle."""
    return [steady_mv + (start_mv - steady_mv) * (1 - alpha) ** n for n in range(cycles)]


def write_cm_waveform(path, errors_mv):
    """A common-mode deck waveform: outp, outn and phi1 for 20 ns periods, each output held a period."""
    time_ns = numpy.linspace(0, 20 * len(errors_mv) + 2, 20 * (20 * len(errors_mv) + 2) + 1)
    phi1 = clock(time_ns, [1.5 + 20 * n for n in range(len(errors_mv))], 9.7)
    cycle = numpy.clip(numpy.floor(time_ns / 20).astype(int), 0, len(errors_mv) - 1)
    common = 0.6 + 1e-3 * numpy.asarray(errors_mv)[cycle]
    half = 0.075 * (-1.0) ** cycle
    columns = [column for vector in (common + half, common - half, phi1) for column in (time_ns * 1e-9, vector)]
    numpy.savetxt(path, numpy.column_stack(columns))
    return path


def settling(time_ns):
    settle = 1 - numpy.exp(-numpy.clip(time_ns - EDGE_NS, 0, None) / 2.0)
    return 0.6 + 0.149 * settle, 0.6 - 0.149 * settle


def run_fake(tmp_path, monkeypatch, outputs=settling, **options):
    monkeypatch.setattr(runner, "run", fake_ngspice(outputs, **options))
    monkeypatch.setattr(clocked, "STEPS", SHORT_STEPS)
    netlist = tmp_path / "ringamp.spice"
    netlist.write_text("")
    return ringamp.run_point(ringamp.POINTS[1], netlist, tmp_path)


def test_a_dead_output_fails_the_point(tmp_path, monkeypatch):
    flat = lambda time_ns: (numpy.full_like(time_ns, 0.6), numpy.full_like(time_ns, 0.6))
    with pytest.raises(ringamp.BenchError, match="tt_27 step: long-phase output 0 V is not the 0.3 V step"):
        run_fake(tmp_path, monkeypatch, flat)


def test_a_stepping_output_passes_the_point(tmp_path, monkeypatch):
    result = run_fake(tmp_path, monkeypatch)
    # 0.298 V to 1 mV with a 2 ns time constant: 2 ln(298) = 11.4 ns
    assert result["settle_ns"] == pytest.approx(2 * math.log(298), abs=0.11)
    # 9 ns after the edge: 298 mV e^-4.5 = 3.31 mV short of the end
    assert result["error_mv"] == pytest.approx(-298 * math.exp(-4.5), rel=0.01)
    # 300 uA, and 200 uA more while phi1 is high, 9.6 ns of the 20 ns period
    assert result["cycle_supply_ua"] == pytest.approx(300 + 200 * 9.6 / 20, rel=0.001)
    assert not result["limit_cycle"]
    # both common-mode runs read back the decay that the fake writes, and the hand alpha takes the deck's resistors
    for run in ringamp.CM_RUNS:
        assert result[f"{run}_alpha"] == pytest.approx(0.137, rel=1e-3)
        assert result[f"{run}_cm_steady_mv"] == pytest.approx(-9.0, rel=1e-3)
    network = ringamp.bench_network(design.load(ringamp.schematic.DESIGN))
    assert result["alpha_hand"] == pytest.approx(ringamp.alpha_hand(network, 2e6, 2e6), rel=1e-9)
    assert result["dc_gain_db"] == pytest.approx(60.0, abs=1e-4) and result["dc_gain_at"] == "zero"


def test_a_waveform_that_disagrees_with_the_deck_fails(tmp_path, monkeypatch):
    def stepped(time_ns):
        return numpy.where(time_ns < EDGE_NS, 0.6, 0.749), numpy.where(time_ns < EDGE_NS, 0.6, 0.451)
    with pytest.raises(ringamp.BenchError, match="tail peak-to-peak .* disagrees with the deck"):
        run_fake(tmp_path, monkeypatch, stepped, figures={"tail_pp_mv": 0.5})


def test_an_error_taken_at_nine_nanoseconds_from_time_zero_fails(tmp_path, monkeypatch):
    # the deck's measurement moved from 10.5 ns to 9 ns, 1.5 ns early
    with pytest.raises(ringamp.BenchError, match="tt_27 step: the waveform's error 9 ns after the phi1 edge"):
        run_fake(tmp_path, monkeypatch, at_ns=9.0)


@pytest.mark.parametrize("figure, value, message", [
    ("error_mv", -298 * math.exp(-4.5) + 0.02, "error 9 ns"),
    ("amplify_rest_ua", 300.2, "rest current"),
    ("cycle_supply_ua", 396.0 * 1.01, "cycle_supply_ua"),
    ("peak_supply_ua", 499.0, "peak_supply_ua"),
])
def test_a_current_or_error_that_its_waveform_does_not_repeat_fails(tmp_path, monkeypatch, figure, value, message):
    with pytest.raises(ringamp.BenchError, match=message):
        run_fake(tmp_path, monkeypatch, figures={figure: value})


def test_a_cycle_window_of_a_half_period_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ringamp, "CYCLE_WINDOW_NS", (41.0, 51.0))
    with pytest.raises(ringamp.BenchError, match="not whole periods of 20 ns"):
        run_fake(tmp_path, monkeypatch, window_ns=(41.0, 51.0))


def test_the_edge_is_read_from_the_clock(tmp_path):
    # a step deck whose phi1 rises 2 ns late gives an edge 2 ns late and the settling time from there
    time_ns = numpy.linspace(0, 210, 2101)
    late = time_ns >= EDGE_NS + 2.0
    path = write_waveform(tmp_path / "step.txt", time_ns, numpy.where(late, 0.75, 0.6),
                          numpy.where(late, 0.45, 0.6), phi1=clock(time_ns, (EDGE_NS + 2.0,)))
    assert ringamp.step_figures(path)["edge_ns"] == pytest.approx(EDGE_NS + 2.0, abs=1e-9)
    assert ringamp.rising_edges(time_ns, clock(time_ns, (3.5, 43.5), 5.0)) == pytest.approx([3.5, 43.5], abs=1e-9)


def deck_times(deck):
    """The phi1 edge of a sizing deck and the times of its meas lines, in ns."""
    text = (ringamp.BENCHES / deck).read_text()
    times = {}
    for name, keyword, value in re.findall(r"^meas tran (\w+) .*?(at|from)=([0-9.]+)n", text, re.MULTILINE):
        times[name] = float(value)
    windows = {name: (float(start), float(stop)) for name, start, stop in
               re.findall(r"^meas tran (\w+) .*from=([0-9.]+)n to=([0-9.]+)n", text, re.MULTILINE)}
    return text, times, windows


def test_step_deck_measures_from_the_phi1_edge():
    text, times, windows = deck_times("ringamp_step.sp")
    edge = float(re.search(r"^vphi1 phi1 0 pwl\(0 0 ([0-9.]+)n 0 ", text, re.MULTILINE).group(1))
    assert times["vd_9ns"] == pytest.approx(edge + ringamp.ERROR_AFTER_NS)
    assert times["vd_end"] == times["vc_end"] == times["supply_end"] == pytest.approx(edge + ringamp.END_AFTER_NS)
    assert windows["vd_pp_tail"] == pytest.approx((edge + 100.0, edge + 200.0))
    assert ringamp.TAIL_AFTER_NS == (100.0, 200.0)


def test_cycle_deck_averages_over_one_period():
    text, _, windows = deck_times("ringamp_cycle.sp")
    period = float(re.search(r"^vphi1 phi1 0 pulse\(.* ([0-9.]+)n\)$", text, re.MULTILINE).group(1))
    assert windows["supply_avg"] == windows["supply_peak"] == ringamp.CYCLE_WINDOW_NS
    assert ringamp.CYCLE_WINDOW_NS[1] - ringamp.CYCLE_WINDOW_NS[0] == period


# LIMIT CYCLES
def tail_waveform(tmp_path, differential_mv, common_mv=lambda time_ns: 0 * time_ns, end_ns=202.0):
    """Outputs of a settled 0.3 V step with differential and common-mode disturbances in mV."""
    time_ns = numpy.linspace(0, end_ns, int(end_ns * 50) + 1)
    stepped = numpy.where(time_ns >= EDGE_NS, 0.15, 0.0)
    difference = stepped + differential_mv(time_ns) * 1e-3 / 2
    common = 0.6 + common_mv(time_ns) * 1e-3
    return write_waveform(tmp_path / "step.txt", time_ns, common + difference, common - difference)


def sine(pp_mv, period_ns=7.3):
    return lambda time_ns: pp_mv / 2 * numpy.sin(2 * numpy.pi * time_ns / period_ns)


@pytest.mark.parametrize("pp_mv, cycling", [(1.02, True), (0.98, False)])
def test_differential_oscillation_just_past_the_limit(tmp_path, pp_mv, cycling):
    figures = ringamp.tail(tail_waveform(tmp_path, sine(pp_mv)))
    assert figures["tail_vd_pp_mv"] == pytest.approx(pp_mv, rel=0.01)
    assert figures["limit_cycle"] is cycling


def test_common_mode_oscillation_is_a_limit_cycle(tmp_path):
    # flat in the difference, so the deck's differential tail reads nothing
    figures = ringamp.tail(tail_waveform(tmp_path, lambda time_ns: 0 * time_ns, sine(2.0)))
    assert figures["tail_vd_pp_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["tail_vc_pp_mv"] == pytest.approx(2.0, rel=0.01)
    assert figures["limit_cycle"]


def test_oscillation_of_one_output_is_a_limit_cycle(tmp_path):
    # outp alone swings 1.2 mV, which shows at 0.6 mV in the common mode
    figures = ringamp.tail(tail_waveform(tmp_path, sine(1.2), sine(0.6)))
    assert figures["tail_outn_pp_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["tail_outp_legs"] >= ringamp.LIMIT_CYCLE_LEGS
    assert figures["limit_cycle"]


def creep(time_ns):
    # the probe's creep at ff, res wcs, 125 C: -0.78, -0.35, -0.11 mV at 120, 150 and 180 ns
    return -0.78 * numpy.exp(-(time_ns - 120.0) / 15.3)


def test_creep_is_not_a_limit_cycle(tmp_path):
    figures = ringamp.tail(tail_waveform(tmp_path, creep))
    assert figures["tail_vd_pp_mv"] > ringamp.LIMIT_CYCLE_MV
    assert figures["tail_vd_legs"] == 1
    assert not figures["limit_cycle"]


def test_oscillation_on_a_creep_is_a_limit_cycle(tmp_path):
    figures = ringamp.tail(tail_waveform(tmp_path, lambda time_ns: creep(time_ns) + sine(1.1)(time_ns)))
    assert figures["limit_cycle"]


def test_oscillation_on_a_steep_creep_is_a_limit_cycle(tmp_path):
    # 1.5 mV at a 20 ns period on 0.1 mV/ns makes a single move before the fit is taken out
    figures = ringamp.tail(tail_waveform(tmp_path, lambda time_ns: 0.1 * (time_ns - 150.0) + sine(1.5, 20.0)(time_ns)))
    assert figures["limit_cycle"]


def test_one_overshoot_in_the_tail_is_not_a_limit_cycle(tmp_path):
    def bump(time_ns):
        inside = (time_ns > 101.5) & (time_ns < 151.5)
        return 3.0 * numpy.sin(numpy.pi * (time_ns - 101.5) / 50.0) * inside
    figures = ringamp.tail(tail_waveform(tmp_path, bump))
    assert figures["tail_vd_legs"] == 2
    assert 2 < figures["tail_vd_legs_flat"] < ringamp.LIMIT_CYCLE_LEGS_FLAT
    assert not figures["limit_cycle"]


@pytest.mark.parametrize("start_ns, end_ns, cycling", [(0.0, 95.0, False), (185.0, 202.0, True)])
def test_only_the_last_hundred_nanoseconds_count(tmp_path, start_ns, end_ns, cycling):
    burst = lambda time_ns: sine(2.0, 3.0)(time_ns) * ((time_ns >= start_ns) & (time_ns <= end_ns))
    assert ringamp.tail(tail_waveform(tmp_path, burst))["limit_cycle"] is cycling


@pytest.mark.parametrize("sign", [1, -1])
def test_legs_in_both_senses(sign):
    assert ringamp.legs(sign * numpy.array([0.0, 1.0, 0.0, 1.0]), 1.0) == 3
    assert ringamp.legs(sign * numpy.array([0.0, 1.0, 0.1, 1.0]), 1.0) == 1
    assert ringamp.legs(sign * numpy.array([0.0, 0.5, 1.0, 0.0]), 1.0) == 2
    assert ringamp.legs(sign * numpy.array([5.0, 0.0, 1.2, 1.0]), 1.0) == 2


def test_a_large_limit_cycle_is_a_row_whatever_its_phase_at_the_end(tmp_path, monkeypatch):
    # 65 mV about 0.298 V, ending in a trough 0.033 V below the step, more than 10% off
    def cycling(time_ns):
        swing = 0.0327 * numpy.sin(2 * numpy.pi * (time_ns - 202.0) / 7.0 - numpy.pi / 2)
        difference = numpy.where(time_ns < EDGE_NS, 0.0, 0.298 + swing)
        return 0.6 + difference / 2, 0.6 - difference / 2
    result = run_fake(tmp_path, monkeypatch, cycling)
    assert result["vd_end"] < 0.27
    assert result["limit_cycle"]
    assert "limit cycle" in ringamp.table([dict(row(True, 0.2653), **result)])


def test_a_refused_point_is_recorded_and_the_others_go_on(tmp_path, monkeypatch, capsys):
    def point(point, netlist, build, load_pf, network):
        if point[0] == "tt_27":
            raise ringamp.BenchError("tt_27 step: long-phase output 0 V is not the 0.3 V step")
        return dict(row(False, 0.2981), point=point[0], reset_seconds=0.2, step_seconds=9.0, cycle_seconds=4.0,
                    loopgain_seconds=0.6, cmfb_seconds=0.3, cm_signal_seconds=30.0, cm_quiet_seconds=30.0,
                    clocked_seconds=35.0, twin_seconds=34.0, settled_seconds=2.5)
    monkeypatch.setattr(ringamp, "run_point", point)
    monkeypatch.setattr(ringamp, "BUILD", tmp_path)
    monkeypatch.setattr(ringamp.schematic, "checked_netlist", lambda design: Path("ringamp.spice"))
    assert ringamp.main(["--points", "tt_27", "ss_125"]) == 1
    out, err = capsys.readouterr()
    assert "tt_27 refused: tt_27 step: long-phase output 0 V" in err
    assert "| tt_27 | tt, typ, typ, 27 C | refused: tt_27 step: long-phase output" in out
    assert "| ss_125 | tt, typ, typ, 27 C | 1.0 |" in out
    records = json.loads((tmp_path / "results.json").read_text())
    assert records[0] == {"point": "tt_27", "refused": "tt_27 step: long-phase output 0 V is not the 0.3 V step"}
    assert records[1]["point"] == "ss_125" and records[1]["error_mv"] == 0.5


def test_tail_refuses_a_short_or_garbled_waveform(tmp_path):
    with pytest.raises(ringamp.BenchError, match="does not reach the end of the tail"):
        ringamp.tail(tail_waveform(tmp_path, sine(0.1), end_ns=150.0))
    path = tail_waveform(tmp_path, sine(0.1))
    lines = path.read_text().splitlines()
    lines[-3] = lines[-3].replace(lines[-3].split()[1], "nan")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ringamp.BenchError, match="not numbers"):
        ringamp.tail(path)


def test_non_numbers_fail():
    with pytest.raises(ringamp.BenchError, match="not a number"):
        runner.parse_figures("tail_pp_mv = nan\nvd_end = inf\n", ["tail_pp_mv", "vd_end"])
    with pytest.raises(ringamp.BenchError, match="not a number"):
        runner.parse_figures("vd_end = -inf\n", ["vd_end"])
    for final in (float("nan"), float("inf")):
        with pytest.raises(ringamp.BenchError):
            ringamp.gain_db(final, 0.3)


def test_override_checks_values():
    sized = design.load(ringamp.schematic.DESIGN)
    changed = ringamp.override(sized, ["r_s.segments=10", "mp3.w=2.0"])
    assert changed["ringamp"]["r_s"]["segments"] == 10
    assert changed["ringamp"]["mp3"]["w"] == 2.0
    changed = ringamp.override(design.load(ringamp.schematic.DESIGN), ["c_q.w=20", "c_q.l=20"])
    assert ringamp.bench_network(changed)["c_q"] == pytest.approx(0.6032, rel=1e-4)  # 400 um2 at 1.5 fF/um2, 80 um at 40 aF/um
    for bad in ["r_s.segments=0", "mp3.w=wide", "mp9.w=1.0", "mp3.ng=2", "c_q.segments=2", "c_q.w=0"]:
        with pytest.raises(design.DesignError):
            ringamp.override(design.load(ringamp.schematic.DESIGN), [bad])


def test_every_point_names_a_kit_section():
    sections = {}
    for kind, name in ringamp.LIBRARIES.items():
        text = (runner.MODELS / "models" / name).read_text()
        sections[kind] = set(re.findall(r"^\.LIB (\w+)", text, re.MULTILINE | re.IGNORECASE))
    for name, mos, res, cap, temp in ringamp.POINTS:
        assert mos in sections["mos"]
        assert res in sections["res"]
        assert cap in sections["cap"]
        assert temp in (-40, 27, 125)
    assert len({point[0] for point in ringamp.POINTS}) == 11


def test_gain_estimate_against_a_hand_number():
    # step bench: Ci 4 pF over 4 + 4 + 0.3 + 4 pF, beta 0.3252; 0.2981 V of 0.3 V leaves 1.9 mV,
    # so A = 0.2981 / (0.0019 * 0.3252) = 482.4, 53.67 dB
    beta = ringamp.feedback(dict(ringamp.STEP_BENCH, c_q=0.0))
    assert beta == pytest.approx(4 / 12.3, rel=1e-9)
    assert ringamp.gain_db(0.2981, beta) == pytest.approx(53.67, abs=0.02)
    assert ringamp.gain_db(0.2991, beta) > ringamp.gain_db(0.2981, beta)
    # with two c_q of 0.375 pF on each summing node, beta is 4 / 13.05
    assert ringamp.feedback(dict(ringamp.STEP_BENCH, c_q=0.375)) == pytest.approx(4 / 13.05, rel=1e-9)


def bench_network(text):
    """Capacitors (pF) of both halves and the stepped input levels, read back from a written deck."""
    values = {}
    for name, pattern in (("cs", "cs[pn]"), ("cu", "cu[pn]"), ("cp", "cp[pn]"), ("ci", "ci[pn]"),
                          ("c_q", "cq[pn][pn]")):
        found = [float(value) for value in re.findall(rf"^{pattern} \S+ \S+ ([0-9.]+)p$", text, re.MULTILINE)]
        assert len(found) == (4 if name == "c_q" else 2) and len(set(found)) == 1, name
        values[name] = found[0]
    pattern = r"^vin[pn] in[pn] 0 pwl\(0 0\.6 .* ([0-9.]+)\)$"
    levels = [float(value) for value in re.findall(pattern, text, re.MULTILINE)]
    return values, levels


@pytest.mark.parametrize("deck", ["step", "cycle", "loopgain", "cm"])
def test_bench_network_comes_from_one_place(deck, tmp_path):
    template = ringamp.CM.template if deck == "cm" else ringamp.DECKS[deck].template
    assert not re.search(r"^c(q[pn]|[suip])[pn] \S+ \S+ [0-9]", template.read_text(), re.MULTILINE)
    network = ringamp.bench_network(design.load(ringamp.schematic.DESIGN))
    tokens = dict(ringamp.values(ringamp.POINTS[1], network=network), **{"@OFF_P@": "0.1", "@OFF_N@": "-0.1"},
                  **ringamp.cm_stimulus("signal", 0.15))
    values, _ = bench_network(runner.write(template, tokens, tmp_path).read_text())
    assert values["c_q"] == pytest.approx(network["c_q"], rel=1e-5)
    assert values["ci"] / (values["cs"] + values["cu"] + values["cp"] + values["ci"] + 2 * values["c_q"]) == \
        pytest.approx(ringamp.feedback(network), rel=1e-5)


def test_step_deck_applies_the_expected_step(tmp_path):
    runner.write(ringamp.DECKS["step"].template, ringamp.values(ringamp.POINTS[1]), tmp_path)
    values, levels = bench_network((tmp_path / "ringamp_step.sp").read_text())
    assert sorted(levels) == pytest.approx([0.45, 0.75])
    assert (levels[1] - levels[0]) * values["cs"] / values["ci"] == pytest.approx(ringamp.STEP_V)


@pytest.mark.parametrize("final", [0.3, 0.3001, 0.0, -0.1])
def test_gain_estimate_refuses_outputs_at_or_past_the_step(final):
    with pytest.raises(ringamp.BenchError, match="does not lie below"):
        ringamp.gain_db(final, 0.3)


def row(limit_cycle, final):
    return {"point": "x", "mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 27,
            "i1_p_ua": 1.0, "i2_p_ua": 1.0, "i3n_p_ua": 0.1, "vgs_mn3_p": 0.3, "vth_mn3_p": 0.4,
            "vsg_mp3_p": 0.3, "vth_mp3_p": 0.4, "ro3_p_kohm": 1.0, "error_mv": 0.5, "settle_ns": 5.0,
            "tail_vd_pp_mv": 0.2, "tail_vc_pp_mv": 1.5, "limit_cycle": limit_cycle, "supply_ua": 100.0,
            "cycle_supply_ua": 120.0, "vd_end": final, "feedback": 4 / 12.3, "gain_zero_db": 60.0,
            "gain_step_db": 62.0, "dc_gain_db": 60.0, "core_zero_db": 60.3, "hand_gain_db": 60.4,
            "pole_zero_hz": 9e4, "alpha_hand": 0.2, "misses": [], "clocked_error_mv": 0.4, "residue_mv": 0.1,
            "residue_cycle": 2, "residue_cm_mv": 0.3, "memory_worst_mv": -0.2, "memory_worst_cycle": 3,
            "memory_spread_mv": 0.3, "reset_cycling": [], "amplify_cycling": [],
            **{f"{phase}_tail": {name: {"pp_mv": 0.1, "legs": 0, "legs_flat": 0} for name in "pndc"}
               for phase in ("reset", "reset_core", "amplify")},
            **{f"{run}_{key}": value for run in ringamp.CM_RUNS for key, value in
               {"fit": "one decay", "alpha": 0.137, "cm_step_mv": -1.23, "cm_steady_mv": -9.0,
                "cm_measured_mv": -5.3, "cm_error_mv": -9.0}.items()}}


def test_table_marks_a_limit_cycle():
    assert "limit cycle" in ringamp.table([row(True, 0.31)])
    assert "limit cycle" not in ringamp.table([row(False, 0.2981)])
    assert "| 0.20 / 1.50 |" in ringamp.table([row(False, 0.2981)])


def test_table_refuses_a_quiet_output_past_the_step():
    with pytest.raises(ringamp.BenchError):
        ringamp.table([row(False, 0.3002)])


# STALE SCHEMATIC
def test_sizing_refuses_a_schematic_older_than_the_design(tmp_path, monkeypatch, capsys):
    edited = tmp_path / "integrator1.toml"
    edited.write_text(ringamp.schematic.DESIGN.read_text().replace("mp3 = { w = 1.5,", "mp3 = { w = 2.0,"))
    assert edited.read_text() != ringamp.schematic.DESIGN.read_text()
    monkeypatch.setattr(ringamp, "run", lambda *arguments: pytest.fail("ran on a stale schematic"))
    assert ringamp.main(["--design", str(edited), "--points", "tt_27"]) == 1
    assert "MP3P: w is 1.5u in the schematic, 2u in the design" in capsys.readouterr().err


# OUTPUT LOAD
def test_load_is_written_into_the_step_deck(tmp_path):
    point = ringamp.POINTS[1]
    runner.write(ringamp.DECKS["step"].template, ringamp.values(point, 2.5), tmp_path)
    text = (tmp_path / "ringamp_step.sp").read_text()
    assert "clp outp 0 2.5p" in text
    assert "cln outn 0 2.5p" in text


def test_default_load_is_one_picofarad(tmp_path):
    runner.write(ringamp.DECKS["cycle"].template, ringamp.values(ringamp.POINTS[1]), tmp_path)
    assert "clp outp 0 1p" in (tmp_path / "ringamp_cycle.sp").read_text()


@pytest.mark.parametrize("load", ["-0.001", "nan", "one"])
def test_garbled_or_negative_load_is_refused(load):
    with pytest.raises(SystemExit):
        ringamp.main(["--load", load, "--points", "tt_27"])


# FIGURE
def test_figure_of_the_eleven_steps(tmp_path):
    from dufringsizer import ringamp_figure
    _, charges = clocked.read_steps()
    twin = clocked.twin_schedule(charges)
    for point in ringamp.POINTS:
        folder = tmp_path / point[0]
        folder.mkdir()
        waveform(folder, 0.5, 20.0)
        for run in ringamp.CM_RUNS:
            write_cm_waveform(folder / f"cm_{run}.txt", cm_decay(ringamp.CM_CYCLES))
        clocked_waves.write(folder / "clocked_twin.txt", twin, charges[:2], residues_v=[5e-3])
    records = [{"point": point[0], "memory_mv": [0.0] + [1.0] * (len(charges) - 1)} for point in ringamp.POINTS]
    (tmp_path / "results.json").write_text(json.dumps(records))
    out, cm_out, clocked_out = tmp_path / "step.png", tmp_path / "cm.png", tmp_path / "clocked.png"
    arguments = ["--build", str(tmp_path), "--out", str(out), "--cm-out", str(cm_out), "--clocked-out", str(clocked_out)]
    assert ringamp_figure.main(arguments) == 0
    for path in (out, cm_out, clocked_out):
        assert path.read_bytes()[:4] == b"\x89PNG"
    # a record without a point's memory, or no record, fails the figure
    (tmp_path / "results.json").write_text(json.dumps(records[1:]))
    assert ringamp_figure.main(arguments) == 1
    (tmp_path / "results.json").unlink()
    assert ringamp_figure.main(arguments) == 1
    (tmp_path / "results.json").write_text(json.dumps(records))
    # a point without its common-mode waveforms fails the figure
    (tmp_path / "ff_125" / "cm_quiet.txt").unlink()
    assert ringamp_figure.main(arguments) == 1


def test_figure_refuses_a_missing_or_dead_point(tmp_path, capsys):
    from dufringsizer import ringamp_figure
    for point in ringamp.POINTS[1:]:
        folder = tmp_path / point[0]
        folder.mkdir()
        waveform(folder, 0.5, 20.0)
    out = tmp_path / "step.png"
    assert ringamp_figure.main(["--build", str(tmp_path), "--out", str(out), "--cm-out", str(tmp_path / "cm.png")]) == 1
    assert "tt_m40/step.txt holds no waveform" in capsys.readouterr().err
    (tmp_path / "tt_m40").mkdir()
    time_ns = numpy.linspace(0, 50, 501)
    flat = numpy.full_like(time_ns, 0.6)
    write_waveform(tmp_path / "tt_m40" / "step.txt", time_ns, flat, flat)
    assert ringamp_figure.main(["--build", str(tmp_path), "--out", str(out), "--cm-out", str(tmp_path / "cm.png")]) == 1
    assert not out.exists()
