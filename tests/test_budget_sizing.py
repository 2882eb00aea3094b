import functools
from pathlib import Path

import pytest

from dufringsizer import runner
from dufringsizer.budget import benches, lines, sizing
from dufringsizer.budget.benches import BenchError, Capacitors
from dufringsizer.devices import DeviceError

from budget_points import CAPS, LOOP, OSR, measured

CASES = Path(__file__).resolve().parent / "cases"
SMALL = Capacitors(40.0, 7.2, 40.0, 60.0, 60.0)
LARGE = Capacitors(50.0, 9.0, 50.0, 60.0, 60.0)
TARGET_UVRMS = 40.0


def flat_round(capacitors, power):
    """A round whose one point holds one line of that power in V^2."""
    return sizing.Round(capacitors, {}, {"tt_27": {"cs": power}}, 0.0, {})


# PROBED NETLIST
def netlist(old, new):
    text = (CASES / "ringamp_netlist.spice").read_text()
    assert old in text
    return text.replace(old, new)


def test_probed_netlist_refuses_a_c_c_without_w_and_l():
    text = netlist("XCCP ap inp cap_cmim w=58u l=58u", "XCCP ap inp cap_cmim")
    with pytest.raises(BenchError, match="C_C is not a cap_cmim with w and l: XCCP"):
        benches.probed_netlist(text, CAPS)


def test_probed_netlist_refuses_a_c_c_that_is_not_a_cap_cmim():
    text = netlist("XCCP ap inp cap_cmim", "XCCP ap inp vss cap_rfcmim")
    with pytest.raises(BenchError, match="C_C is not a cap_cmim with w and l: XCCP"):
        benches.probed_netlist(text, CAPS)


# ROUNDS
def fake_rounds(monkeypatch, worst_uvrms, picks):
    """Fake measure and search; returns the list of sets measured."""
    measured_sets = []

    def measure(capacitors, *args):
        measured_sets.append(capacitors)
        return flat_round(capacitors, (worst_uvrms[capacitors] * 1e-6) ** 2), []

    def search(measured_points, reference, loop, target_uvrms):
        return picks[reference]

    monkeypatch.setattr(sizing, "measure", measure)
    monkeypatch.setattr(sizing, "search", search)
    return measured_sets


def size(start):
    return sizing.size(start, None, "", LOOP, target_uvrms=TARGET_UVRMS, rounds=4, report=lambda text: None)


def test_size_stops_after_one_round_when_the_search_finds_nothing(monkeypatch):
    measured_sets = fake_rounds(monkeypatch, {SMALL: 60.0}, {SMALL: None})
    chosen, done = size(SMALL)
    assert measured_sets == [SMALL]
    assert [r.capacitors for r in done] == [SMALL]
    assert chosen is done[0]


def test_size_stops_when_the_search_picks_a_set_already_measured(monkeypatch):
    measured_sets = fake_rounds(monkeypatch, {SMALL: 60.0, LARGE: 55.0}, {SMALL: LARGE, LARGE: SMALL})
    chosen, done = size(SMALL)
    assert measured_sets == [SMALL, LARGE]
    assert [r.capacitors for r in done] == [SMALL, LARGE]
    assert chosen is done[-1]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choose_counts_a_round_exactly_at_the_target_as_meeting(order):
    at_target = flat_round(SMALL, (TARGET_UVRMS * 1e-6) ** 2)
    assert at_target.worst_uvrms == TARGET_UVRMS
    rounds = [at_target, flat_round(LARGE, (30e-6) ** 2)]
    assert sizing.choose([rounds[i] for i in order], TARGET_UVRMS) is at_target


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choose_refuses_a_round_just_past_the_target(order):
    past = flat_round(SMALL, (TARGET_UVRMS * 1e-6) ** 2 * (1 + 1e-9))
    assert past.worst_uvrms > TARGET_UVRMS
    below = flat_round(LARGE, (30e-6) ** 2)
    rounds = [past, below]
    assert sizing.choose([rounds[i] for i in order], TARGET_UVRMS) is below
    # when none meets, the lowest worst total wins
    assert sizing.choose([rounds[i] for i in order], 20.0) is below


def test_describe_prints_each_capacitor_in_its_unit():
    # 1.5 fF/um2 and 40 aF/um at typ
    text = sizing.describe(Capacitors(51.6, 9.1, 40.0, 58.0, 60.0))
    assert text == "Cs 4.00 pF, Cu 125.7 fF, Ci 2.41 pF, C_C 5.23 pF"


# CAPACITOR SEARCH
POINTS = {"tt_27": measured(), "ss_125": measured("ss_125", 125.0, "cap_wcs", 3e-9, 5e-9)}


def predicted_worst(capacitors):
    return max(lines.total(lines.predicted(m, CAPS, capacitors, OSR)) for m in POINTS.values())


@functools.cache
def least_on_the_grid(target_uvrms):
    """Least capacitance a half over the whole grid that meets the target: (area, Cs index, C_C index)."""
    best = None
    for i, cs_pf in enumerate(sizing.CS_GRID_PF):
        for j, cc_pf in enumerate(sizing.CC_GRID_PF):
            try:
                candidate = sizing.from_values(cs_pf, cc_pf, LOOP)
            except DeviceError:
                continue
            area = sizing.capacitance_a_half(candidate)
            if predicted_worst(candidate) <= (target_uvrms * 1e-6) ** 2 and (best is None or area < best[0]):
                best = (area, i, j)
    return best


@pytest.mark.parametrize("order", [("tt_27", "ss_125"), ("ss_125", "tt_27")])
def test_search_picks_the_least_capacitance_on_the_grid(order):
    pick = sizing.search({name: POINTS[name] for name in order}, CAPS, LOOP, target_uvrms=50.0)
    area, i, j = least_on_the_grid(50.0)
    assert 0 < i and 0 < j
    cs_pf, cc_pf = sizing.CS_GRID_PF[i], sizing.CC_GRID_PF[j]
    assert pick == sizing.from_values(cs_pf, cc_pf, LOOP)
    assert sizing.capacitance_a_half(pick) == area

    # one grid step down in Cs or in C_C misses the target
    target = (50e-6) ** 2
    assert predicted_worst(sizing.from_values(sizing.CS_GRID_PF[i - 1], cc_pf, LOOP)) > target
    assert predicted_worst(sizing.from_values(cs_pf, sizing.CC_GRID_PF[j - 1], LOOP)) > target


def test_a_refused_point_fails_the_round_with_every_reason(monkeypatch):
    def run(capacitors, design, netlist_text, points, workers, build):
        return [runner.Refused("tt_27", "tt_27 phi1.sp: ngspice exited with 1"), {"point": "ss_125"},
                runner.Refused("ff_m40", "ff_m40 reset.sp: figures missing from the log: c_release")]
    monkeypatch.setattr(benches, "run", run)
    with pytest.raises(BenchError, match="2 of 3 points refused; tt_27: tt_27 phi1.sp: ngspice exited with 1; "
                                         "ff_m40: ff_m40 reset.sp: figures missing"):
        sizing.measure(SMALL, {}, "", LOOP)
