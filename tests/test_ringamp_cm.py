import math
import shutil

import numpy
import pytest

from dufringsizer import design, ringamp, runner
from dufringsizer.devices import rppd_ohm

from test_ringamp_bench import cm_decay, row, write_cm_waveform


# COMMON-MODE FIT
def sequence(alpha, step_mv, start_mv, cycles=ringamp.CM_CYCLES, alternating_mv=0.0):
    """e[n+1] = (1 - alpha) e[n] + d + delta (-1)^n from a start."""
    errors = [start_mv]
    for n in range(cycles - 1):
        errors.append((1 - alpha) * errors[-1] + step_mv + alternating_mv * (-1) ** n)
    return errors


def test_fit_recovers_a_decay():
    fit = ringamp.cm_fit(sequence(0.137, -1.23, 30.0))
    assert fit["fit"] == "one decay"
    assert fit["alpha"] == pytest.approx(0.137, rel=1e-6)
    assert fit["cm_step_mv"] == pytest.approx(-1.23, rel=1e-6)
    assert fit["cm_steady_mv"] == pytest.approx(-1.23 / 0.137, rel=1e-6)


def test_a_slow_correction_reports_the_steady_value():
    # alpha 0.02 and d -0.2 mV from vcm: sixteen cycles only reach -2.6 mV, the steady error is -10 mV
    errors = sequence(0.02, -0.2, 0.0)
    assert abs(errors[-1]) < 3.0
    fit = ringamp.cm_fit(errors)
    assert fit["cm_measured_mv"] == pytest.approx(errors[-1])
    assert fit["cm_steady_mv"] == pytest.approx(-10.0, rel=1e-6)
    assert fit["cm_error_mv"] == pytest.approx(-10.0, rel=1e-6)


def test_the_measured_worst_counts_when_it_is_larger():
    # from 30 mV with alpha 0.02 the last cycles still read about 20 mV, over the -10 mV steady value
    fit = ringamp.cm_fit(sequence(0.02, -0.2, 30.0))
    assert fit["cm_measured_mv"] > 15.0
    assert fit["cm_error_mv"] == fit["cm_measured_mv"]


@pytest.mark.parametrize("alternating", [0.5, -0.5])
def test_an_alternating_step_gives_the_larger_fixed_point(alternating):
    # fixed points d / alpha -+ delta / (2 - alpha): -10 -+ 0.5 / 1.9 mV, the larger in size is -10.263 mV
    fit = ringamp.cm_fit(sequence(0.1, -1.0, 30.0, alternating_mv=alternating))
    assert fit["cm_alternating_mv"] == pytest.approx(alternating, rel=1e-6)
    assert fit["cm_steady_mv"] == pytest.approx(-10.0 - 0.5 / 1.9, rel=1e-6)


def test_no_decay_gives_an_endless_steady_error():
    fit = ringamp.cm_fit(sequence(-0.01, -1.0, 30.0))
    assert fit["cm_steady_mv"] == -math.inf
    assert abs(ringamp.cm_fit(sequence(0.0, -1.0, 30.0))["cm_steady_mv"]) > 1e6
    # an overcorrection that converges (alpha 1.5) has a steady value, one that grows (alpha 2.1) has none
    assert ringamp.cm_fit(sequence(1.5, -1.5, 30.0, cycles=8))["cm_steady_mv"] == pytest.approx(-1.0, rel=1e-6)
    assert math.isinf(ringamp.cm_fit(sequence(2.1, -1.0, 1.0, cycles=10))["cm_steady_mv"])
    assert "quiet steady" in "; ".join(ringamp.misses(point(quiet_cm_steady_mv=fit["cm_steady_mv"])))


def test_an_erratic_common_mode_is_no_single_decay():
    errors = list(numpy.random.default_rng(1).uniform(-20, 20, ringamp.CM_CYCLES))
    fit = ringamp.cm_fit(errors)
    assert fit["fit"].startswith("no single decay")
    assert math.isnan(fit["cm_error_mv"])
    assert "no single decay: " in ringamp._cm_cell(dict(point(), **{f"quiet_{k}": v for k, v in fit.items()}), "quiet")


def test_a_common_mode_that_hardly_moves_is_no_single_decay():
    fit = ringamp.cm_fit([5.0 + 0.01 * (-1) ** n for n in range(ringamp.CM_CYCLES)])
    assert "spans" in fit["fit"]
    assert math.isnan(fit["alpha"]) and math.isnan(fit["cm_error_mv"])


def test_the_failing_case_of_review_c3_reads_its_steady_error():
    # alpha 0.05 and d 1.1 mV from vcm: 16 cycles read 12.1 mV, the steady error is 22 mV
    fit = ringamp.cm_fit(sequence(0.05, 1.1, 0.0))
    assert fit["cm_measured_mv"] == pytest.approx(22 * (1 - 0.95 ** 15), rel=1e-6)
    assert fit["cm_error_mv"] == pytest.approx(22.0, rel=1e-6)


@pytest.mark.parametrize("errors", [[1.0] * 7, [1.0] * 15 + [math.nan], [[1.0, 2.0]] * 16])
def test_too_few_or_garbled_cycles_fail(errors):
    with pytest.raises(ringamp.BenchError, match="finite cycles"):
        ringamp.cm_fit(errors)


# COMMON-MODE WAVEFORM
def test_common_mode_is_read_at_the_end_of_each_phi1(tmp_path):
    errors = cm_decay(ringamp.CM_CYCLES)
    path = write_cm_waveform(tmp_path / "cm_signal.txt", errors)
    assert ringamp.cm_errors(path) == pytest.approx(errors, abs=1e-6)


def test_a_run_short_of_a_cycle_fails(tmp_path):
    path = write_cm_waveform(tmp_path / "cm_signal.txt", cm_decay(ringamp.CM_CYCLES - 1))
    with pytest.raises(ringamp.BenchError, match="holds 15 ends of phi1, not 16"):
        ringamp.cm_errors(path)


def test_a_missing_or_garbled_common_mode_waveform_fails(tmp_path):
    with pytest.raises(ringamp.BenchError, match="no waveform"):
        ringamp.cm_errors(tmp_path / "cm_signal.txt")
    path = write_cm_waveform(tmp_path / "cm_signal.txt", cm_decay(ringamp.CM_CYCLES))
    path.write_text(path.read_text().replace("e-01", "e-0q", 3))
    with pytest.raises(ringamp.BenchError, match="not a waveform"):
        ringamp.cm_errors(path)


# SIZING BOUNDS
def point(**changes):
    return dict(row(False, 0.2991), **changes)


@pytest.mark.parametrize("changes, missed", [
    ({"clocked_error_mv": 1.001}, "clocked error at 9 ns"), ({"clocked_error_mv": -1.001}, "clocked error at 9 ns"),
    ({"clocked_error_mv": 0.999}, None), ({"residue_mv": -0.201}, "reset residue"), ({"residue_mv": 0.199}, None),
    ({"reset_cycling": ["core d"]}, "limit cycle in reset"), ({"amplify_cycling": ["c"]}, "limit cycle in phi1"),
    # a step from a DC reset has the wrong reference (design review N2), so its error is printed, not bounded
    ({"error_mv": 1.5}, None),
    ({"dc_gain_db": 54.99}, "loop-probe gain"), ({"dc_gain_db": 55.01}, None),
    ({"quiet_alpha": 0.0999}, "quiet alpha"), ({"quiet_alpha": 0.1001}, None),
    ({"quiet_cm_steady_mv": 10.01}, "quiet steady"), ({"quiet_cm_steady_mv": -10.01}, "quiet steady"),
    ({"quiet_cm_steady_mv": -9.99}, None),
    ({"signal_cm_error_mv": -20.01}, "signal common-mode error"), ({"signal_cm_error_mv": 19.99}, None),
    ({"quiet_fit": "no single decay: x", "quiet_alpha": math.nan}, "quiet common mode, no single decay"),
    ({"signal_fit": "no single decay: x"}, "signal common mode, no single decay"),
])
def test_each_bound_just_past_and_just_inside(changes, missed):
    found = ringamp.misses(dict(point(signal_cm_error_mv=-9.0), **changes))
    if missed:
        assert len(found) == 1 and found[0].startswith(missed)
    else:
        assert found == []


# LOOP-PROBE GAIN
@pytest.mark.parametrize("gains, worse", [({"zero": 61.9, "step": 63.2}, ("zero", 61.9)),
                                          ({"zero": 63.2, "step": 61.9}, ("step", 61.9))])
def test_the_worse_rest_point_is_picked_in_either_order(gains, worse):
    assert ringamp.worse_rest(gains) == worse
    assert ringamp.worse_rest(dict(reversed(list(gains.items())))) == worse


def test_a_gain_that_is_not_a_number_fails():
    with pytest.raises(ringamp.BenchError, match="not a number"):
        ringamp.worse_rest({"zero": math.nan, "step": 60.0})


def curve(top_db=61.9, corner_hz=10.0, pole_hz=1e5):
    """A loop-gain curve: flat at top_db between a high-pass corner and a first pole."""
    frequency = numpy.logspace(1, 10, 181)
    ratio = frequency / corner_hz
    gain = top_db + 20 * numpy.log10(ratio / numpy.sqrt(1 + ratio ** 2)) \
        - 10 * numpy.log10(1 + (frequency / pole_hz) ** 2)
    return frequency, gain, gain + 0.3


def test_the_top_of_a_flat_curve_and_its_pole_are_read():
    read = ringamp.plateau(*curve()[:2])
    assert read["gain_db"] == pytest.approx(61.9, abs=0.01)
    assert read["pole_hz"] == pytest.approx(1e5, rel=0.02)
    assert 100 <= read["top_hz"] <= 1e4


@pytest.mark.parametrize("corner_hz, pole_hz, message", [
    (400.0, 1e5, "no flat part"),  # the high-pass corner too close: 0.14 dB down a third below the top
    (16.0, 1e4, "less than 30 times above"),  # flat within 0.1 dB, but the pole only 25 times above the top
])
def test_a_curve_without_a_flat_part_or_with_a_close_pole_fails(corner_hz, pole_hz, message):
    with pytest.raises(ringamp.BenchError, match=message):
        ringamp.plateau(*curve(corner_hz=corner_hz, pole_hz=pole_hz)[:2])


def test_a_pole_just_far_enough_passes():
    # the pole 35 times above the top, at sqrt(corner * pole)
    assert ringamp.plateau(*curve(corner_hz=8.0, pole_hz=8.0 * 35 ** 2)[:2])["gain_db"] == \
        pytest.approx(61.9, abs=0.05)


def test_a_curve_that_never_falls_or_starts_too_late_fails():
    frequency = numpy.logspace(1, 10, 181)
    with pytest.raises(ringamp.BenchError, match="never falls by 3 dB"):
        ringamp.plateau(frequency, numpy.full(181, 60.0))
    with pytest.raises(ringamp.BenchError, match="does not cover"):
        frequency, gain, _ = curve()
        ringamp.plateau(frequency[40:], gain[40:])  # from 1 kHz on


def gain_figures(**changes):
    figures = {f"{rest}_{what}_{side}_mv": 0.0 for rest in ringamp.REST_POINTS for what in ("hold", "sum")
               for side in "pn"}
    figures.update({"zero_out_p": 0.5836, "zero_out_n": 0.5836, "step_out_p": 0.7501, "step_out_n": 0.4510,
                    "zero_gain_db": 61.9, "step_gain_db": 63.2, "zero_core_db": 62.2, "step_core_db": 63.5})
    figures.update(changes)
    return figures


RESET = {"out_p": 0.5836, "out_n": 0.5836}
TARGETS = {"target_p": 0.7501, "target_n": 0.4510}
CURVES = {"zero": curve(61.9), "step": curve(63.2)}


def test_a_confirmed_operating_point_gives_the_worse_gain():
    gains = ringamp.loop_gain(gain_figures(), RESET, TARGETS, CURVES)
    assert gains["dc_gain_db"] == pytest.approx(61.9, abs=0.01) and gains["dc_gain_at"] == "zero"
    swapped = ringamp.loop_gain(gain_figures(zero_gain_db=63.2, step_gain_db=61.9, zero_core_db=63.5,
                                             step_core_db=62.2), RESET, TARGETS,
                                {"zero": curve(63.2), "step": curve(61.9)})
    assert swapped["dc_gain_at"] == "step"


@pytest.mark.parametrize("changes, message", [
    ({"zero_out_p": 0.5836 + 0.00101}, "zero rest point puts outp"),
    ({"step_out_n": 0.4510 - 0.00101}, "step rest point puts outn"),
    ({"step_hold_p_mv": 1.01}, "step_hold_p_mv"),
    ({"zero_sum_n_mv": -1.01}, "zero_sum_n_mv"),
    ({"step_gain_db": 63.2 + 0.02}, "top of the gain at the step rest point"),
    ({"zero_core_db": 62.2 - 0.02}, "top of the core gain at the zero rest point"),
])
def test_a_wrong_operating_point_or_gain_fails(changes, message):
    with pytest.raises(ringamp.BenchError, match=message):
        ringamp.loop_gain(gain_figures(**changes), RESET, TARGETS, CURVES)


@pytest.mark.parametrize("changes", [{"zero_out_p": 0.5836 + 0.00099}, {"step_hold_n_mv": -0.99}])
def test_an_operating_point_just_inside_passes(changes):
    assert ringamp.loop_gain(gain_figures(**changes), RESET, TARGETS, CURVES)["dc_gain_db"] == \
        pytest.approx(61.9, abs=0.01)


def test_a_missing_or_garbled_gain_curve_fails(tmp_path):
    with pytest.raises(ringamp.BenchError, match="no waveform"):
        ringamp.gain_curves(tmp_path)
    for rest in ringamp.REST_POINTS:
        frequency, gain, core = curve()
        numpy.savetxt(tmp_path / f"loopgain_{rest}.txt", numpy.column_stack([frequency, gain, frequency, core]))
    assert ringamp.gain_curves(tmp_path)["step"][1] == pytest.approx(curve()[1])
    path = tmp_path / "loopgain_step.txt"
    path.write_text(path.read_text().replace("e+01", "e+0l", 2))
    with pytest.raises(ringamp.BenchError, match="not a waveform"):
        ringamp.gain_curves(tmp_path)


def test_a_missing_loop_gain_figure_fails():
    with pytest.raises(ringamp.BenchError, match="figures missing from the log: step_core_db"):
        runner.parse_figures("\n".join(f"{name} = 1.0" for name in ringamp.DECKS["loopgain"].figures
                                       if name != "step_core_db"), ringamp.DECKS["loopgain"].figures)
    with pytest.raises(ringamp.BenchError, match="singular matrix"):
        runner.parse_figures("Warning: singular matrix: check node xdut.ap\nzero_gain_db = 60\n", ["zero_gain_db"])


# HAND FORMULAS
def test_alpha_of_the_branch_by_hand():
    # two c_q of 0.375 pF take 0.75 pF of 4.75 pF; 2 MOhm twice over 9.7 ns adds 2.4 fF
    network = dict(ringamp.STEP_BENCH, c_q=0.375)
    assert ringamp.alpha_hand(network, 2e6, 2e6) == pytest.approx(0.75243 / 4.75243, rel=1e-4)
    assert ringamp.alpha_hand(network, 1e15, 1e15) == pytest.approx(0.75 / 4.75, rel=1e-6)


def test_window_variance_of_a_white_density():
    # white S over a window T: S T / 2
    frequency = numpy.logspace(3, 10, 71)
    assert ringamp.window_variance(frequency, numpy.full(71, 1e-26), 9.7e-9) == \
        pytest.approx(1e-26 * 9.7e-9 / 2, rel=0.01)


def test_window_variance_refuses_a_short_or_garbled_sweep():
    frequency = numpy.logspace(3, 8, 51)
    with pytest.raises(ringamp.BenchError, match="below 50 / T1"):
        ringamp.window_variance(frequency, numpy.full(51, 1e-26), 9.7e-9)
    with pytest.raises(ringamp.BenchError, match="rising frequency sweep"):
        ringamp.window_variance(numpy.logspace(3, 10, 71), numpy.full(71, -1e-26), 9.7e-9)


# AGAINST NGSPICE AT TT, 27 C
@pytest.fixture(scope="module")
def netlist():
    path = ringamp.NETLIST
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make netlist first")
    return path


def test_loop_probe_gain_against_the_hand_product(netlist, tmp_path):
    sized = design.load(ringamp.schematic.DESIGN)
    network = ringamp.bench_network(sized)
    folder = runner.fresh_folder(tmp_path / "tt_27")
    shutil.copy(netlist, folder / "ringamp.spice")
    tokens = ringamp.values(ringamp.POINTS[1], network=network)
    reset, _ = runner.run_deck(ringamp.DECKS["reset"], tokens, folder)
    # the step rest point 0.15 V either side of the reset output
    tokens.update({"@OFF_P@": "0.15", "@OFF_N@": "-0.15"})
    figures, _ = runner.run_deck(ringamp.DECKS["loopgain"], tokens, folder)
    targets = {"target_p": reset["out_p"] + 0.15, "target_n": reset["out_n"] - 0.15}
    gains = ringamp.loop_gain(figures, reset, targets, ringamp.gain_curves(folder))
    r_s = sized["ringamp"]["r_s"]
    hand = ringamp.hand_gain(reset, rppd_ohm(r_s["w"], r_s["l"]) * r_s["segments"])
    # the deck's core gain against the hand product, within 1.2 dB (15%): a factor of 2 is 6 dB
    assert 20 * math.log10(hand) == pytest.approx(figures["zero_core_db"], abs=1.2)
    # behind C_C the summing node sees a little less
    assert 0 < figures["zero_core_db"] - gains["gain_zero_db"] < 1.0


def test_cmfb_noise_against_the_resistors(netlist, tmp_path):
    sized = design.load(ringamp.schematic.DESIGN)
    lines = ringamp.cmfb_noise(sized, netlist, tmp_path / "cmfb_noise")
    for name in ("r_s", "r_f"):
        size = sized["ringamp"][name]
        assert lines[f"{name}_ohm"] == pytest.approx(rppd_ohm(size["w"], size["l"]) * size["segments"],
                                                     rel=0.02)
    # 8 kT / R_F at the low end, and the formula's line equal to the white reading when R_S = R_F
    assert lines["density_low_a2hz"] == pytest.approx(lines["density_hand_a2hz"], rel=0.02)
    assert lines["white_uv"] == pytest.approx(lines["formula_uv"], rel=0.02)
    assert lines["windowed_uv"] > lines["white_uv"]


def test_alpha_of_the_quiet_run_against_the_hand_formula(netlist, tmp_path):
    sized = design.load(ringamp.schematic.DESIGN)
    network = ringamp.bench_network(sized)
    folder = runner.fresh_folder(tmp_path / "tt_27")
    shutil.copy(netlist, folder / "ringamp.spice")
    tokens = dict(ringamp.values(ringamp.POINTS[1], network=network), **ringamp.cm_stimulus("quiet", 0.15))
    runner.write(ringamp.CM.template, tokens, folder, "ringamp_cm_quiet.sp")
    runner.run(folder, "ringamp_cm_quiet.sp", ringamp.CM.figures, ringamp.CM.guard_s)
    fit = ringamp.cm_fit(ringamp.cm_errors(folder / "cm_quiet.txt"))
    r_s, r_f = (sized["ringamp"][name] for name in ("r_s", "r_f"))
    hand = ringamp.alpha_hand(network, rppd_ohm(r_s["w"], r_s["l"]) * r_s["segments"],
                              rppd_ohm(r_f["w"], r_f["l"]) * r_f["segments"])
    assert fit["fit"] == "one decay"
    assert fit["alpha"] == pytest.approx(hand, rel=ALPHA_TOLERANCE)


ALPHA_TOLERANCE = 0.3  # the dead zone leaves part of each correction at the summing node; a factor of 2 is 100%


@pytest.mark.parametrize("note, refused", [("Note: Starting dynamic gmin stepping", True),
                                           ("Note: Starting source stepping", True),
                                           ("Note: No compatibility mode selected", False)])
def test_the_loop_gain_deck_refuses_a_stepped_operating_point(tmp_path, monkeypatch, note, refused):
    # the same log with and without the note; the transient decks may step their first point, this one may not
    figures = "\n".join(f"echo '{name} = 1.0'" for name in ringamp.DECKS["loopgain"].figures)
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!/bin/sh\necho '{note}'\n{figures}\n")
    script.chmod(0o755)
    monkeypatch.setattr(runner, "NGSPICE", str(script))
    folder = runner.fresh_folder(tmp_path / "run")
    tokens = dict(ringamp.values(ringamp.POINTS[1], network=dict(ringamp.STEP_BENCH, c_q=0.5)),
                  **{"@OFF_P@": "0", "@OFF_N@": "0"})
    if refused:
        with pytest.raises(ringamp.BenchError, match="ngspice reported: " + note):
            runner.run_deck(ringamp.DECKS["loopgain"], tokens, folder)
    else:
        assert runner.run_deck(ringamp.DECKS["loopgain"], tokens, folder)[0]["zero_gain_db"] == 1.0
    # the step deck is not held to it
    runner.write(ringamp.DECKS["step"].template, tokens, folder)
    script.write_text("#!/bin/sh\necho 'Note: Starting dynamic gmin stepping'\n"
                      + "\n".join(f"echo '{name} = 1.0'" for name in ringamp.DECKS["step"].figures) + "\n")
    assert runner.run(folder, "ringamp_step.sp", ringamp.DECKS["step"].figures)[0]["error_mv"] == 1.0
