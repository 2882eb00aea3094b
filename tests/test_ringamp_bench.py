import math
import re
import subprocess
from pathlib import Path

import numpy
import pytest

from dufringsizer import design, ringamp

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vd_9ns              =  2.992000e-01
error_mv = -1.47110e+00
"""


def test_figures_are_read():
    figures = ringamp.parse_figures(LOG, ["vd_9ns", "error_mv"])
    assert figures["error_mv"] == pytest.approx(-1.4711)
    assert figures["vd_9ns"] == pytest.approx(0.2992)


def test_missing_figure_fails():
    with pytest.raises(ringamp.BenchError, match="tail_pp_mv"):
        ringamp.parse_figures(LOG, ["error_mv", "tail_pp_mv"])


def test_garbled_figure_fails():
    with pytest.raises(ringamp.BenchError, match="unreadable"):
        ringamp.parse_figures("error_mv = nothing\n", ["error_mv"])


@pytest.mark.parametrize("line", [
    "Error: measure  vd_end  find(AT) : out of interval",
    "Warning: singular matrix:  check node xdut.ap",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09",
])
def test_simulator_trouble_fails(line):
    with pytest.raises(ringamp.BenchError, match="ngspice reported"):
        ringamp.parse_figures(LOG + line + "\n", ["error_mv"])


def write_waveform(path, time_ns, outp, outn):
    columns = [time_ns * 1e-9, outp, time_ns * 1e-9, outn]
    numpy.savetxt(path, numpy.column_stack(columns))
    return path


def waveform(tmp_path, last_excursion_mv, at_ns):
    """Outputs at vcm until the phi1 edge, then 0.3 V apart, with outp high by the excursion until at_ns."""
    time_ns = numpy.linspace(0, 50, 501)
    stepped = time_ns >= ringamp.STEP_START_NS
    outp = numpy.where(stepped, 0.75, 0.6)
    outn = numpy.where(stepped, 0.45, 0.6)
    outp[stepped & (time_ns < at_ns)] += last_excursion_mv * 1e-3
    return write_waveform(tmp_path / "step.txt", time_ns, outp, outn)


def test_settle_time_just_outside_band(tmp_path):
    path = waveform(tmp_path, 1.01, 20.0)
    assert ringamp.settle_time_ns(path) == pytest.approx(20.0 - ringamp.STEP_START_NS)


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


def fake_ngspice(step_outputs, figures=None):
    """A stand-in for ngspice that prints every figure of each deck and writes the step waveform."""
    values = dict.fromkeys((name for _, names in ringamp.DECKS.values() for name in names), 0.5)
    values.update(figures or {})

    def run(command, cwd, **_):
        time_ns = numpy.linspace(0, 202, 2021)
        outp, outn = step_outputs(time_ns)
        write_waveform(Path(cwd) / "step.txt", time_ns, outp, outn)
        log = "".join(f"{name} = {value}\n" for name, value in values.items())
        return subprocess.CompletedProcess(command, 0, log, "")
    return run


def test_a_dead_output_fails_the_point(tmp_path, monkeypatch):
    flat = lambda time_ns: (numpy.full_like(time_ns, 0.6), numpy.full_like(time_ns, 0.6))
    monkeypatch.setattr(ringamp.subprocess, "run", fake_ngspice(flat, {"vd_end": 0.0, "error_mv": 0.0,
                                                                        "tail_pp_mv": 0.0}))
    netlist = tmp_path / "ringamp.spice"
    netlist.write_text("")
    with pytest.raises(ringamp.BenchError, match="tt_27 step: long-phase output 0 V is not the 0.3 V step"):
        ringamp.run_point(ringamp.POINTS[1], netlist, tmp_path)


def test_a_stepping_output_passes_the_point(tmp_path, monkeypatch):
    def stepped(time_ns):
        settle = 1 - numpy.exp(-numpy.clip(time_ns - ringamp.STEP_START_NS, 0, None) / 2.0)
        return 0.6 + 0.149 * settle, 0.6 - 0.149 * settle
    monkeypatch.setattr(ringamp.subprocess, "run", fake_ngspice(stepped, {"vd_end": 0.298, "tail_pp_mv": 0.0}))
    netlist = tmp_path / "ringamp.spice"
    netlist.write_text("")
    result = ringamp.run_point(ringamp.POINTS[1], netlist, tmp_path)
    # 0.298 V to 1 mV with a 2 ns time constant: 2 ln(298) = 11.4 ns
    assert result["settle_ns"] == pytest.approx(2 * math.log(298), abs=0.11)
    assert not result["limit_cycle"]


def test_a_waveform_that_disagrees_with_the_deck_fails(tmp_path, monkeypatch):
    def stepped(time_ns):
        return numpy.where(time_ns < 1.5, 0.6, 0.749), numpy.where(time_ns < 1.5, 0.6, 0.451)
    monkeypatch.setattr(ringamp.subprocess, "run", fake_ngspice(stepped, {"vd_end": 0.298, "tail_pp_mv": 0.5}))
    netlist = tmp_path / "ringamp.spice"
    netlist.write_text("")
    with pytest.raises(ringamp.BenchError, match="disagrees with the deck"):
        ringamp.run_point(ringamp.POINTS[1], netlist, tmp_path)


# LIMIT CYCLES
def tail_waveform(tmp_path, differential_mv, common_mv=lambda time_ns: 0 * time_ns, end_ns=202.0):
    """Outputs of a settled 0.3 V step with differential and common-mode disturbances in mV."""
    time_ns = numpy.linspace(0, end_ns, int(end_ns * 50) + 1)
    stepped = numpy.where(time_ns >= ringamp.STEP_START_NS, 0.15, 0.0)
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
        difference = numpy.where(time_ns < ringamp.STEP_START_NS, 0.0, 0.298 + swing)
        return 0.6 + difference / 2, 0.6 - difference / 2
    time_ns = numpy.linspace(0, 202, 2021)
    outp, outn = cycling(time_ns)
    late = (outp - outn)[(time_ns >= 101.5) & (time_ns <= 201.5)]
    figures = {"vd_end": 0.2653, "tail_pp_mv": 1e3 * (late.max() - late.min())}
    monkeypatch.setattr(ringamp.subprocess, "run", fake_ngspice(cycling, figures))
    netlist = tmp_path / "ringamp.spice"
    netlist.write_text("")
    result = ringamp.run_point(ringamp.POINTS[1], netlist, tmp_path)
    assert result["limit_cycle"]
    assert "limit cycle" in ringamp.table([dict(row(True, 0.2653), **result)])


def test_a_refused_point_ends_the_run_with_a_message(monkeypatch, capsys):
    def refuse(*arguments):
        raise ringamp.BenchError("tt_27 step: long-phase output 0 V is not the 0.3 V step")
    monkeypatch.setattr(ringamp, "run", refuse)
    monkeypatch.setattr(ringamp.schematic, "checked_netlist", lambda design: Path("ringamp.spice"))
    assert ringamp.main(["--points", "tt_27"]) == 1
    assert "no results written" in capsys.readouterr().err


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
        ringamp.parse_figures("tail_pp_mv = nan\nvd_end = inf\n", ["tail_pp_mv", "vd_end"])
    with pytest.raises(ringamp.BenchError, match="not a number"):
        ringamp.parse_figures("vd_end = -inf\n", ["vd_end"])
    for final in (float("nan"), float("inf")):
        with pytest.raises(ringamp.BenchError):
            ringamp.gain_db(final)


def test_override_checks_values():
    sized = design.load(ringamp.schematic.DESIGN)
    changed = ringamp.override(sized, ["r_s.segments=10", "mp3.w=2.0"])
    assert changed["ringamp"]["r_s"]["segments"] == 10
    assert changed["ringamp"]["mp3"]["w"] == 2.0
    for bad in ["r_s.segments=0", "mp3.w=wide", "mp9.w=1.0", "mp3.ng=2"]:
        with pytest.raises(design.DesignError):
            ringamp.override(design.load(ringamp.schematic.DESIGN), [bad])


def test_every_point_names_a_kit_section():
    sections = {}
    for kind, name in ringamp.LIBRARIES.items():
        text = (ringamp.MODELS / "models" / name).read_text()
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
    assert ringamp.gain_db(0.2981) == pytest.approx(53.67, abs=0.02)
    assert ringamp.gain_db(0.2991) > ringamp.gain_db(0.2981)


def bench_network(text):
    """Capacitors (pF) of both halves and the stepped input levels, read back from a written deck."""
    values = {}
    for name in ("cs", "cu", "cp", "ci"):
        found = {float(value) for value in re.findall(rf"^{name}[pn] \S+ \S+ ([0-9.]+)p$", text, re.MULTILINE)}
        assert len(found) == 1, name
        values[name] = found.pop()
    pattern = r"^vin[pn] in[pn] 0 pwl\(0 0\.6 .* ([0-9.]+)\)$"
    levels = [float(value) for value in re.findall(pattern, text, re.MULTILINE)]
    return values, levels


@pytest.mark.parametrize("deck", ["ringamp_step.sp", "ringamp_cycle.sp"])
def test_bench_network_comes_from_one_place(deck, tmp_path):
    template = (ringamp.BENCHES / deck).read_text()
    assert not re.search(r"^c[suip][pn] \S+ \S+ [0-9]", template, re.MULTILINE)
    ringamp.write_deck(deck, ringamp.POINTS[1], tmp_path)
    values, _ = bench_network((tmp_path / deck).read_text())
    assert values["ci"] / (values["cs"] + values["cu"] + values["cp"] + values["ci"]) == \
        pytest.approx(ringamp.FEEDBACK, rel=1e-9)


def test_step_deck_applies_the_expected_step(tmp_path):
    ringamp.write_deck("ringamp_step.sp", ringamp.POINTS[1], tmp_path)
    values, levels = bench_network((tmp_path / "ringamp_step.sp").read_text())
    assert sorted(levels) == pytest.approx([0.45, 0.75])
    assert (levels[1] - levels[0]) * values["cs"] / values["ci"] == pytest.approx(ringamp.STEP_V)


@pytest.mark.parametrize("final", [0.3, 0.3001, 0.0, -0.1])
def test_gain_estimate_refuses_outputs_at_or_past_the_step(final):
    with pytest.raises(ringamp.BenchError, match="does not lie below"):
        ringamp.gain_db(final)


def row(limit_cycle, final):
    return {"point": "x", "mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 27,
            "i1_p_ua": 1.0, "i2_p_ua": 1.0, "i3n_p_ua": 0.1, "vgs_mn3_p": 0.3, "vth_mn3_p": 0.4,
            "vsg_mp3_p": 0.3, "vth_mp3_p": 0.4, "ro3_p_kohm": 1.0, "error_mv": 0.5, "settle_ns": 5.0,
            "tail_vd_pp_mv": 0.2, "tail_vc_pp_mv": 1.5, "limit_cycle": limit_cycle, "supply_ua": 100.0,
            "cycle_supply_ua": 120.0, "vd_end": final}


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
    ringamp.write_deck("ringamp_step.sp", point, tmp_path, 2.5)
    text = (tmp_path / "ringamp_step.sp").read_text()
    assert "clp outp 0 2.5p" in text
    assert "cln outn 0 2.5p" in text


def test_default_load_is_one_picofarad(tmp_path):
    ringamp.write_deck("ringamp_cycle.sp", ringamp.POINTS[1], tmp_path)
    assert "clp outp 0 1p" in (tmp_path / "ringamp_cycle.sp").read_text()


@pytest.mark.parametrize("load", ["-0.001", "nan", "one"])
def test_garbled_or_negative_load_is_refused(load):
    with pytest.raises(SystemExit):
        ringamp.main(["--load", load, "--points", "tt_27"])


# FIGURE
def test_figure_of_the_eleven_steps(tmp_path):
    from dufringsizer import ringamp_figure
    for point in ringamp.POINTS:
        folder = tmp_path / point[0]
        folder.mkdir()
        waveform(folder, 0.5, 20.0)
    out = tmp_path / "step.png"
    assert ringamp_figure.main(["--build", str(tmp_path), "--out", str(out)]) == 0
    assert out.read_bytes()[:4] == b"\x89PNG"


def test_figure_refuses_a_missing_or_dead_point(tmp_path, capsys):
    from dufringsizer import ringamp_figure
    for point in ringamp.POINTS[1:]:
        folder = tmp_path / point[0]
        folder.mkdir()
        waveform(folder, 0.5, 20.0)
    out = tmp_path / "step.png"
    assert ringamp_figure.main(["--build", str(tmp_path), "--out", str(out)]) == 1
    assert "tt_m40/step.txt holds no waveform" in capsys.readouterr().err
    (tmp_path / "tt_m40").mkdir()
    time_ns = numpy.linspace(0, 50, 501)
    flat = numpy.full_like(time_ns, 0.6)
    write_waveform(tmp_path / "tt_m40" / "step.txt", time_ns, flat, flat)
    assert ringamp_figure.main(["--build", str(tmp_path), "--out", str(out)]) == 1
    assert not out.exists()
