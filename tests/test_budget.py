import json
import cmath
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dufringsizer import design, devices, runner
from dufringsizer.budget import benches, ktc, lines, report, sizing, trnoise
from dufringsizer.budget.benches import BenchError, Capacitors

from budget_points import CAPS, LOOP, OSR, measured

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"


# HAND CALCULATIONS
def test_ktc_of_one_picofarad_at_300_kelvin():
    per_side = math.sqrt(lines.BOLTZMANN * 300 / 1e-12)
    assert 1e6 * per_side == pytest.approx(64.4, abs=0.05)
    # per phase and differential: the two halves add
    assert lines.ktc_differential(1e-12, 300) == pytest.approx(2 * per_side ** 2, rel=1e-6, abs=0)
    assert lines.uvrms(lines.ktc_differential(1e-12, 300)) == pytest.approx(91.0, abs=0.05)


def test_cs_line_counts_two_phases():
    assert lines.CS_PHASES == ("phi2 sampling", "phi1 transfer")
    one = lines.ktc_differential(4e-12, 300)
    assert lines.cs_line((1.0, 1.0), 4e-12, 300, 1.0) == pytest.approx(2 * one, rel=1e-6, abs=0)
    assert lines.cs_line((1.4, 1.0), 4e-12, 300, 16.0) == pytest.approx(2.4 * one / 16, rel=1e-6, abs=0)
    with pytest.raises(ValueError, match="one excess for each"):
        lines.cs_line((1.0,), 4e-12, 300, 1.0)


def test_lines_follow_the_plan_formulas():
    m = measured()
    c = CAPS.at("cap_typ")
    kt = lines.BOLTZMANN * 300.15
    values = lines.lines(m, CAPS, OSR)
    assert values["cs"] == pytest.approx(2 * (1.4 + 1.4) * kt / c["cs"] / OSR, rel=1e-6, abs=0)
    assert values["dac"] == pytest.approx(2 * (1.45 + 1.4) * kt * 31 * c["cu"] / c["cs"] ** 2 / OSR, rel=1e-6, abs=0)
    assert values["cc"] == pytest.approx(2.05 ** 2 * 8.5e-10 / OSR, rel=1e-6, abs=0)
    assert values["release"] == pytest.approx(2 * 1.0 * kt * 0.55e-12 / 4e-12 ** 2 / OSR, rel=1e-6, abs=0)
    assert values["amplifier"] == pytest.approx(1.6e-8 / 0.998 ** 2 / OSR, rel=1e-6, abs=0)
    assert lines.static_amplifier(m, OSR) == pytest.approx(1.2e-9 / 0.99 ** 2 / OSR, rel=1e-6, abs=0)
    assert values["cmfb"] == pytest.approx(1.7e-11 / 0.99 ** 2 / OSR, rel=1e-6, abs=0)


def test_cmim_capacitance_against_the_kit_model():
    # 58 x 58 um: 1.5 fF/um2 of area and 40 aF/um of perimeter; ngspice read 5.05528 pF at typ
    assert devices.cmim_capacitance(58, 58) == pytest.approx(5.05528e-12, rel=1e-5, abs=0)
    assert devices.cmim_capacitance(58, 58, "cap_bcs") == pytest.approx(0.9 * 5.046e-12 + 9.28e-15, rel=1e-6, abs=0)
    assert devices.cmim_capacitance(58, 58, "cap_wcs") > devices.cmim_capacitance(58, 58)
    with pytest.raises(devices.DeviceError, match="corner"):
        devices.cmim_capacitance(58, 58, "cap_nokit")


def test_cmim_square_is_the_least_side_on_the_grid():
    side = devices.cmim_square(4e-12)
    assert devices.cmim_capacitance(side, side) >= 4e-12
    assert devices.cmim_capacitance(side - 0.005, side - 0.005) < 4e-12
    assert round(side / 0.005, 6) == round(side / 0.005)
    with pytest.raises(devices.DeviceError, match="outside"):
        devices.cmim_square(20e-12)
    with pytest.raises(devices.DeviceError, match="positive"):
        devices.cmim_square(-1e-12)


# LIMITS AND WORST POINTS
def round_of(capacitors, per_point):
    return sizing.Round(capacitors, {name: m for name, m in per_point.items()},
                        {name: lines.lines(m, capacitors, OSR) for name, m in per_point.items()}, 0.0, {})


def test_a_cs_just_past_the_limit_fails_the_budget():
    m = measured(point="ss_125", temp=125.0, cap="cap_wcs", cc_sample=3e-9, phi1_rest=6e-9)
    # the smallest Cs on the grid whose worst total stays at or under 60 uVrms, and the next one down
    side = 60.0
    while True:
        caps = Capacitors(side, CAPS.cu_w, side, CAPS.cc_w, CAPS.cc_l)
        if round_of(caps, {"ss_125": m}).worst_uvrms > 60.0:
            break
        side = round(side - 0.005, 3)
    failing = round_of(Capacitors(side, CAPS.cu_w, side, CAPS.cc_w, CAPS.cc_l), {"ss_125": m})
    passing = round_of(Capacitors(side + 0.005, CAPS.cu_w, side + 0.005, CAPS.cc_w, CAPS.cc_l), {"ss_125": m})
    assert 60.0 < failing.worst_uvrms <= 60.1
    assert not sizing.passes(failing, 60.0)
    assert sizing.passes(passing, 60.0)
    assert "FAILS the noise row" in report.table(round_of(failing.capacitors, {"ss_125": m, "tt_27": measured()}),
                                                 60.0, OSR)
    with pytest.raises(ValueError):
        sizing.passes(passing, float("nan"))


@pytest.mark.parametrize("order", [("ff_125", "ss_125"), ("ss_125", "ff_125")])
def test_worst_point_in_both_orders(order):
    values = {"ff_125": {"cs": 2e-10, "cc": 1e-10}, "ss_125": {"cs": 2e-10, "cc": 3e-10}}
    per_point = {name: values[name] for name in order}
    assert lines.worst(per_point) == "ss_125"
    with pytest.raises(BenchError):
        lines.worst({})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choose_takes_the_least_capacitance_that_meets_in_both_orders(order):
    small, large = Capacitors(40.0, 7.2, 40.0, 60.0, 60.0), Capacitors(50.0, 9.0, 50.0, 60.0, 60.0)
    rounds = [round_of(small, {"tt_27": measured()}), round_of(large, {"tt_27": measured()})]
    chosen = sizing.choose([rounds[i] for i in order], target_uvrms=60.0)
    assert chosen.capacitors == small
    # when none meets, the lowest total wins
    chosen = sizing.choose([rounds[i] for i in order], target_uvrms=1.0)
    assert chosen.capacitors == large


def test_search_meets_the_target_at_every_point():
    per_point = {"tt_27": measured(), "ss_125": measured("ss_125", 125.0, "cap_wcs", 3e-9, 5e-9)}
    pick = sizing.search(per_point, CAPS, LOOP, target_uvrms=50.0)
    assert pick is not None
    worst = max(lines.total(lines.predicted(m, CAPS, pick, OSR)) for m in per_point.values())
    assert lines.uvrms(worst) <= 50.0
    c = pick.at("cap_typ")
    assert c["cu"] * 32 / c["cs"] == pytest.approx(1.0, abs=0.01)  # DAC1 gain 1
    assert c["ci"] == c["cs"]  # k1 = 1
    assert sizing.search(per_point, CAPS, LOOP, target_uvrms=5.0) is None


def test_prediction_at_the_measured_sizes_is_the_measurement():
    m = measured()
    assert lines.predicted(m, CAPS, CAPS, OSR) == pytest.approx(lines.lines(m, CAPS, OSR), rel=1e-6, abs=0)


# MEASUREMENT CODE
def test_noise_is_split_and_weighted():
    split = benches.split_noise(CASES / "noise_small.raw")
    # 5 nV/rtHz over 100 to 300 MHz, above fs/3 where the weight is 1
    assert split["total"] == pytest.approx(25e-18 * 2e8, rel=1e-6, abs=0)
    assert split["cmfb"] == pytest.approx(9e-18 * 2e8, rel=1e-6, abs=0)
    assert split["rest"] == pytest.approx(16e-18 * 2e8, rel=1e-6, abs=0)


def test_cds_weight():
    assert benches.cds_weight(0.0) == 0.0
    assert benches.cds_weight(1e3) == pytest.approx((math.pi * 1e3 / 50e6) ** 2, rel=1e-3)
    assert benches.cds_weight(50e6 / 3 * 0.999) == pytest.approx(1.0, rel=3e-3)
    # above fs/3 the weight stays 1, also where 4 sin^2 would fall back to zero (2 fs)
    assert list(benches.cds_weight([50e6 / 3, 100e6, 1e9])) == [1.0, 1.0, 1.0]


def test_integrate_needs_a_rising_grid():
    assert benches.integrate([0.0, 10.0], [1.0, 1.0]) == pytest.approx(10.0)
    with pytest.raises(BenchError, match="rising"):
        benches.integrate([10.0, 0.0], [1.0, 1.0])


def test_device_totals_leave_out_sub_sources():
    vectors = {"onoise_spectrum": 1, "onoise_n.x.m1.nsg13_lv_nmos": 2, "onoise_n.x.m1.nsg13_lv_nmos_flicker": 3,
               "onoise_r.x.r1": 4, "onoise_r.x.r1_thermal": 5}
    assert benches.device_totals(vectors) == {"n.x.m1.nsg13_lv_nmos": 2, "r.x.r1": 4}


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(BenchError, match="not written"):
        runner.read_raw(tmp_path / "phi1_noise.raw")


def test_garbled_raw_file_fails(tmp_path):
    with pytest.raises(BenchError, match="not a number"):
        runner.read_raw(CASES / "noise_garbled.raw")
    short = tmp_path / "short.raw"
    short.write_text("\n".join((CASES / "noise_small.raw").read_text().splitlines()[:-3]) + "\n")
    with pytest.raises(BenchError, match="numbers"):
        runner.read_raw(short)
    with pytest.raises(BenchError, match="ASCII raw"):
        runner.read_raw(CASES / "loop_garbled.toml")


def test_noise_that_does_not_add_up_fails(tmp_path):
    raw = tmp_path / "bad.raw"
    raw.write_text((CASES / "noise_small.raw").read_text().replace("\t5.0e-09", "\t9.0e-09"))
    with pytest.raises(BenchError, match="adds up"):
        benches.split_noise(raw)


def good_op():
    phi1 = {"hold_p_mv": 0.0, "hold_n_mv": 0.0, "i1_p_ua": 118.0, "i1_n_ua": 118.0, "out_p": 0.58, "out_n": 0.58,
            "sum_p": 0.6, "sum_n": 0.6}
    reset = {"hold_p_mv": 0.0, "hold_n_mv": 0.0, "i1_p_ua": 118.0, "i1_n_ua": 118.0, "release_hold_p_mv": 0.0,
             "rest_p": 0.58, "rest_n": 0.58}
    return phi1, reset


def test_good_operating_point_passes():
    benches.check_operating_point("tt_27", *good_op())


@pytest.mark.parametrize("deck, key, value", [
    (0, "out_p", 1.2),  # output at the rail, as review R4 saw ngspice leave it
    (0, "hold_n_mv", 1.01),  # an inductor that did not hold, just past 1 mV
    (1, "i1_p_ua", 4.9),  # stage 1 just under 5 uA
    (1, "release_hold_p_mv", -2.0),
    (0, "sum_p", 0.62),
])
def test_wrong_operating_point_fails(deck, key, value):
    decks = list(good_op())
    decks[deck][key] = value
    with pytest.raises(BenchError, match=key):
        benches.check_operating_point("tt_27", *decks)


def test_probed_netlist_opens_the_core_inputs():
    text = (ROOT / "tests" / "cases" / "ringamp_netlist.spice").read_text()
    probed = benches.probed_netlist(text, CAPS)
    assert ".subckt ringamp_probed inp inn outp outn phir vdd vss ap an ccp ccn rsp rsn" in probed
    assert "XCCP ccp inp cap_cmim w=58u l=58u" in probed
    assert "XMRN outn phir rsn " in probed
    bigger = benches.probed_netlist(text, Capacitors(51.6, 9.1, 51.6, 63.46, 63.46))
    assert "XCCN ccn inn cap_cmim w=63.46u l=63.46u" in bigger


@pytest.mark.parametrize("old, new, message", [
    ("XCCP ap inp", "XCCX ap inp", "XCCP"),
    (".subckt ringamp inp", ".subckt ring inp", "subckt"),
    ("XMRN outn phir an", "XMRN outn phir an2", "XMRN"),
])
def test_probed_netlist_refuses_a_changed_cell(old, new, message):
    text = (ROOT / "tests" / "cases" / "ringamp_netlist.spice").read_text().replace(old, new)
    with pytest.raises(BenchError, match=message):
        benches.probed_netlist(text, CAPS)


def test_unfilled_placeholder_fails(tmp_path):
    with pytest.raises(BenchError, match="@CS_W@"):
        runner.write(ktc.DECK.template, {"@MOS@": "mos_tt"}, tmp_path)


def switch_point(**excess):
    """A switch-deck result at tt, 27 C whose every network reads the given F over kT/C (1 when not given)."""
    kt = lines.BOLTZMANN * lines.kelvin(27.0)
    c = CAPS.at("cap_typ")
    switches = {"c_cs": c["cs"], "c_cu": c["cu"], "c_cc": c["cc"]}
    for key, capacitor in (("in_lo", "cs"), ("in_mid", "cs"), ("in_hi", "cs"), ("vcm", "cs"), ("sum", "cs"),
                           ("refp", "cu"), ("refn", "cu"), ("rst", "cc")):
        switches[f"v2_{key}"] = excess.get(key, 1.0) * kt / c[capacitor]
    return {"point": "tt_27", "temp": 27.0, "cap": "cap_typ", "switches": switches}


@pytest.mark.parametrize("worst", ["in_lo", "in_mid", "in_hi"])
def test_input_switch_is_taken_at_its_worst_level(worst):
    levels = {"in_lo": 1.2, "in_mid": 1.4, "in_hi": 1.3}
    levels[worst] = 1.9
    f = lines.excess(switch_point(**levels))
    assert f["in"] == pytest.approx(1.9)
    assert f[worst] == pytest.approx(1.9)


@pytest.mark.parametrize("refp, refn", [(1.86, 1.02), (1.02, 1.86)])
def test_dac1_excess_is_the_mean_of_the_two_references(refp, refn):
    # half the units on each reference over a zero-mean input: (1.86 + 1.02) / 2 = 1.44
    f = lines.excess(switch_point(refp=refp, refn=refn))
    assert f["ref"] == pytest.approx(1.44)
    assert (f["refp"], f["refn"]) == pytest.approx((refp, refn))


def phi1_point(g_scale=1.0, h_scale=1.0, held_scale=1.0):
    c = CAPS.at("cap_typ")
    h_in = c["ci"] / c["cs"] * h_scale
    g = (c["cs"] + 31 * c["cu"] + benches.CP_F + 2 * 0.5e-12) / c["cs"] * g_scale
    point = switch_point()
    point["phi1"] = {"h_in": h_in, "h_cc": g * h_in, "h_q": h_in / c["cs"], "core_density_v2hz": 2.6e-17,
                     "noise": {"rest": 1.2e-9, "cmfb": 1.7e-11}, "probe_in": 1.0, "probe_cc": 1.0}
    point["held"] = {"h_in": c["ci"] / c["cs"] * held_scale, "noise": {"rest": 1.6e-8, "cmfb": 2.7e-11},
                     "i3_p": -0.3e-6, "i3_n": 4.3e-6, "enter_ns": 8.0, "probe_in": 1.0, "probe_cc": 1.0}
    point["reset"] = {"noise": {"total": 8.5e-10}, "c_release": 0.55e-12}
    point["c_q"] = 0.5e-12
    return point


@pytest.mark.parametrize("g_scale, h_scale, held_scale, ok", [
    (1.029, 1.0, 1.0, True), (0.971, 1.0, 1.0, True), (1.031, 1.0, 1.0, False), (0.969, 1.0, 1.0, False),
    (0.5, 1.0, 1.0, False), (1.0, 1.029, 1.0, True), (1.0, 1.031, 1.0, False), (1.0, 1.0, 1.029, True),
    (1.0, 1.0, 1.031, False),
    # a weak loop at 1 MHz (0.69 at ff, -40 C at the static rest point) is a measurement, not a fault
    (1.0, 0.6, 0.7, True),
])
def test_transfers_are_held_to_their_hand_figures(g_scale, h_scale, held_scale, ok):
    # g is (Cs + 31 Cu + Cp + 2 c_q) / Cs within 3%; each h_in lies at most 1.03 times Ci / Cs
    point = phi1_point(g_scale, h_scale, held_scale)
    if ok:
        assert lines.measured(point, CAPS).g == pytest.approx(point["phi1"]["h_cc"] / point["phi1"]["h_in"])
    else:
        with pytest.raises(BenchError, match="g measured|input transfer .*measured"):
            lines.measured(point, CAPS)


@pytest.mark.parametrize("deck, key, value, ok", [
    ("phi1", "probe_in", 0.5, False), ("held", "probe_in", 0.5, False), ("phi1", "probe_cc", 1.0011, False),
    ("held", "probe_cc", 0.9989, False), ("phi1", "probe_cc", 1.0009, True), ("held", "probe_in", 0.9991, True),
    ("held", "probe_in", None, False),
])
def test_each_probe_must_drive_one_volt(deck, key, value, ok):
    # a halved probe halves its transfer and the line's referral with it
    point = phi1_point()
    point[deck][key] = value
    if ok:
        lines.measured(point, CAPS)
    else:
        with pytest.raises(BenchError, match=f"{key} drives"):
            lines.measured(point, CAPS)


def test_measured_capacitors_must_match_the_kit_formula():
    point = {"point": "tt_27", "cap": "cap_typ",
             "switches": {"c_cs": CAPS.at("cap_typ")["cs"], "c_cu": CAPS.at("cap_typ")["cu"],
                          "c_cc": CAPS.at("cap_bcs")["cc"]}}
    with pytest.raises(BenchError, match="c_cc"):
        lines.check_capacitors(point, CAPS)


@pytest.mark.parametrize("value", [0.0, -1e-9, float("nan"), None])
def test_a_missing_or_bad_measured_figure_fails(value):
    with pytest.raises(BenchError, match="positive measured"):
        lines._positive("v2_vcm", value)


# PREDICTION CHECK, KT/C LINE
def figures_for(cs_w, offset_db):
    capacitance = Capacitors(cs_w, cs_w, cs_w, cs_w, cs_w).at("cap_typ")["cs"]
    per_phase = lines.ktc_differential(capacitance, lines.kelvin(27))
    scale = 10 ** (offset_db / 10)
    return {"v2_phi2": per_phase * scale, "v2_phi1": per_phase * scale, "c_cs": capacitance}


@pytest.mark.parametrize("offset_db, ok", [(0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_ktc_line_tolerance(offset_db, ok):
    rows = ktc.evaluate(figures_for(CAPS.cs_w, offset_db), CAPS.cs_w, 27)
    assert [row[0] for row in rows] == ["kT/C line", "phase count"]
    assert all(row[4] == ok for row in rows)


def test_ktc_phase_count_catches_a_lost_phase():
    figures = figures_for(CAPS.cs_w, 0.0)
    figures["v2_phi1"] = 1e-30
    rows = dict((row[0], row[4]) for row in ktc.evaluate(figures, CAPS.cs_w, 27))
    assert rows == {"kT/C line": True, "phase count": False}


@pytest.mark.parametrize("tool, spice", [(0.0, 1e-9), (1e-9, -1e-9), (1e-9, float("nan")), (1e-9, None)])
def test_compare_refuses_bad_figures(tool, spice):
    with pytest.raises(BenchError, match="positive power"):
        lines.compare_db(tool, spice, 0.5)


@pytest.mark.parametrize("offset_db, ok", [(1.49, True), (-1.49, True), (1.51, False), (-1.51, False)])
def test_trnoise_tolerance_in_both_directions(offset_db, ok):
    assert lines.compare_db(1e-9, 1e-9 * 10 ** (offset_db / 10), trnoise.TOLERANCE_DB)[1] == ok


def test_ktc_capacitor_must_match():
    figures = figures_for(CAPS.cs_w, 0.0)
    figures["c_cs"] *= 1.1
    with pytest.raises(BenchError, match="kit formula"):
        ktc.evaluate(figures, CAPS.cs_w, 27)


def copy_project(tmp_path):
    for folder in ("dufringsizer", "benches", "design", "signoff", "tests/faults"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path


def run_check(project):
    return subprocess.run([sys.executable, "-m", "dufringsizer.budget.ktc"], cwd=project, capture_output=True,
                          text=True, env={"PATH": os.environ["PATH"], "PYTHONPATH": str(project),
                                          "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"), "HOME": str(project)})


def test_unpatched_tool_passes_the_ktc_line(tmp_path):
    run = run_check(copy_project(tmp_path))
    assert run.returncode == 0, run.stdout + run.stderr
    assert "kT/C line passes" in run.stdout and "phase count passes" in run.stdout


def test_ktc_factor_fault_fails_the_ktc_line(tmp_path):
    project = copy_project(tmp_path)
    patch = FAULTS / "ktc_factor.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=project, check=True)
    run = run_check(project)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "kT/C line fails" in run.stdout
    # the tool now reads half the noise, so ngspice lies 3 dB above it
    assert "+3.1" in run.stdout.split("kT/C line fails")[1].splitlines()[0]


# TRNOISE SOURCES
def test_trnoise_sources_carry_the_budget():
    m = measured()
    v = trnoise.variances(m, CAPS, OSR)
    values = lines.lines(m, CAPS, OSR)
    c = CAPS.at("cap_typ")
    # two halves, two samples a cycle for the switch sources, referred by charge
    assert 2 * 2 * v["cs"] / OSR == pytest.approx(values["cs"], rel=1e-6, abs=0)
    assert 2 * 2 * v["cu"] * (31 * c["cu"] / c["cs"]) ** 2 / OSR == pytest.approx(values["dac"], rel=1e-6, abs=0)
    assert 2 * 2 * v["cp"] * (benches.CP_F * m.charge_to_input) ** 2 / OSR == pytest.approx(values["release"], rel=1e-6, abs=0)
    # the core source is white at the measured density: 2 NA^2 NT a half, the halves add
    assert 2 * 2 * v["core"] * trnoise.CORE_STEP_S == pytest.approx(2.6e-17, rel=1e-6, abs=0)


def test_trnoise_include_and_its_silent_copy():
    text = trnoise.include(measured(), CAPS, OSR)
    sources = [line for line in text.splitlines() if not line.startswith("*")]
    assert len(sources) == 8
    assert "vncsp csbp bsp dc 0 trnoise(" in text and "vncoren ccn an dc 0 trnoise(" in text
    assert text.count(" 1e-08 0 0)") == 6 and text.count(f" {trnoise.CORE_STEP_S:g} 0 0)") == 2
    quiet = trnoise.silent(text)
    assert "trnoise(" not in quiet and "\nvncsp csbp bsp dc 0\n" in quiet
    core_only = trnoise.silent(text, "core")
    assert core_only.count("trnoise(") == 2 and "\nvncorep ccp ap dc 0 trnoise(" in core_only


def test_trnoise_refuses_a_missing_record(tmp_path):
    with pytest.raises(BenchError, match="not found"):
        trnoise.load_round(tmp_path / "budget.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"capacitors": {}}')
    with pytest.raises(BenchError, match="not a budget record"):
        trnoise.load_round(bad)


@pytest.mark.parametrize("first_seed, seeds", [(0, 16), (1, 1)])
def test_trnoise_check_refuses_the_reference_seed_and_a_single_run(first_seed, seeds):
    with pytest.raises(BenchError, match="silent reference"):
        trnoise.check("tt_27", seeds=seeds, first_seed=first_seed)


def test_each_trnoise_source_has_a_trrandom_twin_of_the_same_density():
    m = measured()
    noise = trnoise.sources(trnoise.include(m, CAPS, OSR, "trnoise"))
    twins = trnoise.sources(trnoise.include(m, CAPS, OSR, "trrandom"))
    assert sorted(noise) == sorted(twins) and len(noise) == 8
    for name, (kind, rms, step, _) in noise.items():
        twin = twins[name]
        assert kind == "trnoise" and twin[0] == "trrandom"
        assert trnoise.density(twin[1], twin[2]) == pytest.approx(trnoise.density(rms, step), rel=1e-5, abs=0)
    # the core pair carries the measured density, half on each side: 2 sigma^2 T a side
    assert 2 * trnoise.density(*noise["vncorep"][1:3]) == pytest.approx(m.core_density, rel=1e-5, abs=0)
    with pytest.raises(BenchError, match="unknown source kind"):
        trnoise.include(m, CAPS, OSR, "trnoise_nokit")


def test_trrandom_silent_copy_and_one_source():
    text = trnoise.include(measured(), CAPS, OSR, "trrandom")
    quiet = trnoise.sources(trnoise.silent(text))
    assert len(quiet) == 8 and all(kind == "silent" and rms == 0 for kind, rms, _, _ in quiet.values())
    core = trnoise.sources(trnoise.silent(text, "core"))
    assert [name for name, (_, rms, _, _) in core.items() if rms > 0] == ["vncorep", "vncoren"]
    assert core["vncorep"][2:] == (trnoise.CORE_STEP_S, trnoise.CORE_DELAY_S)


@pytest.mark.parametrize("text, value", [("10n", 1e-8), ("2.5e-11", 2.5e-11), ("0.2n", 2e-10), ("1meg", 1e6),
                                         ("-3m", -3e-3)])
def test_spice_numbers(text, value):
    assert trnoise.spice_number(text) == pytest.approx(value, rel=1e-6, abs=0)


@pytest.mark.parametrize("text", ["10x", "n", "1e-9n2", ""])
def test_a_garbled_spice_number_fails(text):
    with pytest.raises(BenchError, match="not a SPICE number"):
        trnoise.spice_number(text)


def test_a_garbled_source_line_fails():
    with pytest.raises(BenchError, match="unreadable source line"):
        trnoise.sources("vncsp csbp bsp dc 0 trrandom(1 1e-08 2e-10 4e-05 0)\n")
    with pytest.raises(BenchError, match="no source"):
        trnoise.sources("* nothing\n")


def test_committed_sources_clear_every_clock_edge():
    deck = trnoise.DECK.template.read_text()
    edges = trnoise.clock_edges(deck)
    assert 10.0e-9 in [pytest.approx(edge, abs=1e-15) for edge in edges] and trnoise.tran_stop(deck) == pytest.approx(20.5e-9, abs=1e-15)
    assert trnoise.check_clearance(deck, trnoise.include(measured(), CAPS, OSR, "trrandom"))


@pytest.mark.parametrize("setting, value, source", [("CORE_STEP_S", 17e-12, "vncorep"),
                                                    ("SWITCH_DELAY_S", 0.0, "vncsp")])
def test_a_source_that_steps_on_a_clock_edge_fails(monkeypatch, setting, value, source):
    # 17 ps steps land 2 ps before the 10.1 ns edge; undelayed switch sources step on the 10 ns edge
    monkeypatch.setattr(trnoise, setting, value)
    if setting == "CORE_STEP_S":
        monkeypatch.setattr(trnoise, "CORE_DELAY_S", 0.0)
    with pytest.raises(BenchError, match=f"source {source} steps"):
        trnoise.check_clearance(trnoise.DECK.template.read_text(), trnoise.include(measured(), CAPS, OSR, "trrandom"))


def test_trnoise_sources_are_not_held_to_the_clearance():
    assert trnoise.check_clearance(trnoise.DECK.template.read_text(), trnoise.include(measured(), CAPS, OSR))


def test_scatter_against_a_hand_figure():
    # squares 1, 1, 9, 9: mean 5, sample std 4.619, over sqrt(4) gives 0.4619; 2 sigma is 10 log10(1.9238)
    assert trnoise.scatter_db([1.0, -1.0, 3.0, -3.0]) == pytest.approx(2.842, abs=0.001)
    assert trnoise.scatter_db([2.0, -2.0, 2.0]) == 0.0
    for errors in ([1.0], [0.0, 0.0], [1.0, float("nan")]):
        with pytest.raises(BenchError, match="scatter"):
            trnoise.scatter_db(errors)


def test_a_seed_replays_and_another_seed_differs(tmp_path):
    netlist = ROOT / "build" / "netlist" / "ringamp.spice"
    assert netlist.exists(), "make netlist first"
    data = design.load(ROOT / "design" / "integrator1.toml")
    capacitors = report.from_design(data)
    point = benches.POINTS[1]
    values = benches.tokens(point, capacitors, data)
    probed = benches.probed_netlist(netlist.read_text(), capacitors)
    sources = trnoise.include(measured(), capacitors, OSR, "trrandom")
    runs = runner.run_points(lambda item: trnoise.run_seed(tmp_path / item[0], probed, values, sources, item[1]),
                             [("first", 5), ("again", 5), ("other", 6)], 3)
    assert not any(isinstance(run, runner.Refused) for run in runs), runs
    (first, _), (again, _), (other, _) = runs
    assert again["ci_d"] == first["ci_d"] and again["sum_d"] == first["sum_d"]
    assert other["ci_d"] != first["ci_d"]


def test_input_referred_takes_ci_only():
    c = CAPS.at("cap_typ")
    assert trnoise.input_referred(1e-3, CAPS, "cap_typ") == pytest.approx(1e-3 * c["ci"] / c["cs"])
    bigger = Capacitors(CAPS.cs_w, CAPS.cu_w, 60.0, CAPS.cc_w, CAPS.cc_l)
    assert trnoise.input_referred(1e-3, bigger, "cap_typ") > trnoise.input_referred(1e-3, CAPS, "cap_typ")


# DESIGN FILE
def test_sizes_are_written_and_read_back(tmp_path):
    path = tmp_path / "integrator1.toml"
    shutil.copy(ROOT / "design" / "integrator1.toml", path)
    caps = Capacitors(47.56, 8.365, 47.56, 63.46, 63.46)
    report.write(path, caps, "first reason")
    report.write(path, caps, "second reason")
    text = path.read_text()
    assert text.count("[capacitors]") == 1 and "first reason" not in text and "second reason" in text
    assert "c_c = { w = 63.46, l = 63.46 }  # 6.05 pF, set by dufringsizer budget" in text
    assert report.from_design(design.load(path)) == caps
    assert design.load(path)["loop"]["k1"] == 1.0


def test_writing_without_a_ringamp_table_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text("[loop]\nk1 = 1.0\n")
    with pytest.raises(BenchError, match="ringamp"):
        report.write(path, CAPS, "reason")
    assert path.read_text() == "[loop]\nk1 = 1.0\n"


def test_noise_limit_is_read_from_the_specification(tmp_path):
    assert report.noise_limit() == 60.0
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "settling"\nmax = 1.0\n')
    with pytest.raises(BenchError, match="one \\[\\[spec\\]\\] named noise"):
        report.noise_limit(limits)
    limits.write_text('[[spec]]\nname = "noise"\nmax = "sixty"\nunit = "uVrms"\n')
    with pytest.raises(BenchError, match="positive max"):
        report.noise_limit(limits)
    limits.write_text("[[spec]\n")
    with pytest.raises(BenchError, match="not valid TOML"):
        report.noise_limit(limits)


def test_a_garbled_capacitors_table_is_refused(tmp_path):
    path = tmp_path / "integrator1.toml"
    text = (ROOT / "design" / "integrator1.toml").read_text()
    start = text.index("cs = {")
    end = text.index("\n", start)
    path.write_text(text[:start] + "cs = { w = 47.56 }" + text[end:])
    with pytest.raises(design.DesignError, match="cs has no l"):
        design.load(path)


# The kit's rppd (resistors_mod.lib): capacitance to the substrate of 0.09 fF/um2 over the
# segment and its heads (l + 0.86 um) and 0.025 fF/um along their edge.
RPPD_AREA_F_PER_UM2 = 90e-18
RPPD_EDGE_F_PER_UM = 25e-18
RPPD_HEAD_UM = 0.86


def r_f_loading(r_f, frequency_hz):
    """Capacitance (F) that R_F adds to a summing node at frequency_hz, by hand.

    R_F is a line of resistance R and capacitance C to the substrate, with its far
    end (cm) still for a differential signal, so the summing node sees
    Y = sqrt(jwC / R) coth(sqrt(jwRC)), whose imaginary part over w is the capacitance.
    """
    length = r_f["l"] + RPPD_HEAD_UM
    segment = RPPD_AREA_F_PER_UM2 * length * r_f["w"] + RPPD_EDGE_F_PER_UM * 2 * (length + r_f["w"])
    resistance = devices.rppd_ohm(r_f["w"], r_f["l"]) * r_f["segments"]
    capacitance = segment * r_f["segments"]
    omega = 2 * math.pi * frequency_hz
    root = cmath.sqrt(1j * omega * resistance * capacitance)
    admittance = root / resistance / cmath.tanh(root)
    return admittance.imag / omega


def test_r_f_loading_by_hand():
    # 80 segments of 0.5 x 50 um: 2.07 MOhm and 389 fF; at 1 MHz wRC = 5.04, and an endless line
    # would show sqrt(5.04 / 2) / (w R) = 0.122 pF; this one ends, so a little less. A short chain
    # at low frequency shows a third of its capacitance.
    loading = r_f_loading({"w": 0.5, "l": 50.0, "segments": 80}, 1e6)
    assert loading == pytest.approx(0.122e-12, rel=0.1) and loading < 0.122e-12
    assert r_f_loading({"w": 0.5, "l": 50.0, "segments": 2}, 1e3) == pytest.approx(2 * 4.86e-15 / 3, rel=0.01)


def test_budget_command_prints_the_table(capsys):
    from dufringsizer import cli

    code = cli.main(["budget", "--no-write", "--rounds", "1"])
    out = capsys.readouterr().out
    # the exit code follows the verdict; the committed cell misses the row on the final-approach line
    meets = "meets the noise row (at most 60 uVrms)" in out
    assert meets or "FAILS the noise row (at most 60 uVrms)" in out
    assert code == (0 if meets else 1), out
    assert "| Cs, sampling and transfer |" in out and "| C_C reset sample |" in out and "tt_27 (uVrms)" in out
    assert "| Ring amplifier in phi1, final approach |" in out
    assert f"| {lines.STATIC_AMPLIFIER} |" in out
    assert "round 1:" in out and "round 2:" not in out
    for point in benches.POINTS:
        for kind in trnoise.KINDS:
            text = (benches.BUILD / kind / f"{point[0]}.inc").read_text()
            assert f"at {point[0]}, written by dufringsizer budget" in text and text.count(f"{kind}(") == 8

    # second figures at tt, 27 C: nMOS switches near kT/C, and the transfers by hand from the capacitors
    record = json.loads((benches.BUILD / "budget.json").read_text())
    typical = record["measured"]["tt_27"]
    for key in ("refn", "sum", "reset_switch"):
        assert typical["f"][key] == pytest.approx(1.0, abs=0.1), key
    c = Capacitors(**record["capacitors"]).at("cap_typ")
    loading = r_f_loading(design.load(ROOT / "design" / "integrator1.toml")["ringamp"]["r_f"], benches.F_REFERENCE_HZ)
    c_q = typical["c_q"]
    drawn = design.load(ROOT / "design" / "integrator1.toml")["correction"]["c_q"]
    assert c_q == pytest.approx(devices.cmim_capacitance(drawn["w"], drawn["l"]), rel=1e-6)
    assert typical["g"] == pytest.approx((c["cs"] + 31 * c["cu"] + benches.CP_F + 2 * c_q + loading) / c["cs"],
                                         rel=0.01)
    assert typical["h_in"] == pytest.approx(c["ci"] / c["cs"], rel=0.02)


def test_a_figure_missing_from_ngspice_fails(tmp_path):
    folder = runner.fresh_folder(tmp_path / "run")
    (folder / "deck.sp").write_text("* one figure only\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n"
                                    "let h_in = v(a)\nprint h_in\n.endc\n.end\n")
    assert runner.run(folder, "deck.sp", ["h_in"])[0]["h_in"] == pytest.approx(1.0)
    with pytest.raises(BenchError, match="h_cc"):
        runner.run(folder, "deck.sp", ["h_in", "h_cc"])


def test_figures_need_run_times():
    from dufringsizer.budget import figures

    with pytest.raises(BenchError, match="run times"):
        figures.seconds_table(sizing.Round(CAPS, {}, {}, 0.0, {}))
