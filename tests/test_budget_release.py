import math
from pathlib import Path

import pytest

from dufringsizer import design, runner
from dufringsizer.budget import benches, report

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "release_check.sp"
NETLIST = ROOT / "build" / "netlist" / "ringamp.spice"
FIGURES = ("gain1", "c_core", "c_cc", "c_sum_switch", "c_correction", "c_hand", "v_before", "v_after", "c_step")

CHARGE_C = 2e-17
START_S = 0.5e-9

# The step reads high: it counts the charge that leaks away through R_F as capacitance,
# and it still sees some of C_rel below 50 MHz, where it is larger. At tt, 27 C it reads
# 4.6 % above the .ac figure, and -1 % to +7 % when read an octave earlier or later.
STEP_TOLERANCE = 0.10

# The hand figure leaves out the R_F path, 3.4 % of C_rel at 50 MHz, and takes the stage 1
# gain at DC, which puts 3 % too much Miller capacitance in. The two have opposite signs.
HAND_TOLERANCE = 0.05


def agrees(figure, reference, tolerance):
    return abs(figure / reference - 1) <= tolerance


@pytest.fixture(scope="module")
def release(tmp_path_factory):
    assert NETLIST.exists(), "make netlist first"
    data = design.load(ROOT / "design" / "integrator1.toml")
    capacitors = report.from_design(data)
    values = benches.tokens(benches.POINTS[1], capacitors, data)
    values.update({"@QINJ@": f"{CHARGE_C:g}", "@START@": f"{START_S:g}"})

    folder = runner.fresh_folder(tmp_path_factory.mktemp("release") / "run")
    (folder / "ringamp_probed.spice").write_text(benches.probed_netlist(NETLIST.read_text(), capacitors))
    reset, _ = runner.run_deck(benches.DECKS["reset"], values, folder)
    runner.write(DECK, values, folder)
    check, _ = runner.run(folder, DECK.name, FIGURES)
    return reset["c_release"], check


def test_reset_deck_agrees_with_a_charge_step(release):
    c_release, check = release
    assert agrees(check["c_step"], c_release, STEP_TOLERANCE), (check["c_step"], c_release)


def test_reset_deck_agrees_with_a_hand_figure(release):
    c_release, check = release
    assert check["c_cc"] == pytest.approx(6.35e-12, rel=0.01)
    assert agrees(check["c_hand"], c_release, HAND_TOLERANCE), (check["c_hand"], c_release)


def test_a_factor_of_two_in_the_reset_deck_is_caught(release):
    c_release, check = release
    for wrong in (2 * c_release, c_release / 2, 2 * math.pi * c_release, c_release / (2 * math.pi)):
        assert not agrees(check["c_step"], wrong, STEP_TOLERANCE)
        assert not agrees(check["c_hand"], wrong, HAND_TOLERANCE)


def test_the_tolerances_are_below_a_factor_of_two():
    for tolerance in (STEP_TOLERANCE, HAND_TOLERANCE):
        assert not agrees(2.0, 1.0, tolerance) and not agrees(0.5, 1.0, tolerance)
