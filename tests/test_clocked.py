import math
import shutil
from pathlib import Path

import numpy
import pytest

from dufringsizer import clocked, design, ringamp, runner, schematic
from dufringsizer.model import load_loop
from dufringsizer.runner import BenchError

import clocked_waves

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SHORT = CASES / "clocked_steps_short.csv"


# STEP TABLE
def test_committed_table_is_its_generators_output(tmp_path):
    written = tmp_path / "steps.csv"
    clocked.write_steps(load_loop(schematic.DESIGN), written)
    assert written.read_text() == clocked.STEPS.read_text()
    targets, charges = clocked.read_steps()
    assert targets[:2] == [0.3, -0.3] and charges[:2] == [0.3, -0.6]
    assert len(targets) == 2 + clocked.MODEL_CYCLES
    # the model's outputs stay inside the full-scale step at -4.32 dBFS
    assert max(abs(value) for value in targets[2:]) < 0.3


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("cycle,target_v,charge_v", "cycle,target"), "header"),
    (lambda text: text.replace("3,-0.018587,0.281413", "3,-0.018587,0.291413"), "not the change"),
    (lambda text: text.replace("3,-0.018587,0.281413", "3,-0.0185x7,0.281413"), "unreadable row"),
    (lambda text: text.replace("3,-0.018587,0.281413", "4,-0.018587,0.281413"), "is not cycle 3"),
    (lambda text: text.replace("1,0.300000,0.300000\n2,-0.300000,-0.600000", "1,0.200000,0.200000\n"
                                                                            "2,-0.300000,-0.500000"), "starting with"),
    (lambda text: "\n".join(text.splitlines()[:7]) + "\n", "at least four"),
    (lambda text: "", "header"),
])
def test_a_garbled_table_fails(tmp_path, edit, message):
    path = tmp_path / "steps.csv"
    path.write_text(edit(clocked.STEPS.read_text()))
    with pytest.raises(BenchError, match=message):
        clocked.read_steps(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(BenchError, match="not found"):
        clocked.read_steps(tmp_path / "absent.csv")


# SCHEDULE
def test_normal_cycles_keep_the_sizing_clocks():
    schedule = clocked.main_schedule([0.3, -0.6, 0.1])
    assert schedule.opens() == pytest.approx([1.0, 21.0, 41.0])
    assert schedule.phi1_rises() == pytest.approx([1.5, 21.5, 41.5])
    assert schedule.phi1_falls() == pytest.approx([11.2, 31.2, 51.2])
    assert schedule.stop_ns == pytest.approx(61.0)
    # the reset closes 0.4 ns after phi1 starts to fall and opens 0.5 ns before the next phi1
    times, levels = zip(*schedule.clock("phir"))
    assert numpy.interp([11.55, 11.75, 20.95, 21.15], times, levels) == pytest.approx([0.0, 1.2, 1.2, 0.0])
    times, levels = zip(*schedule.clock("phi1"))
    assert numpy.interp([1.45, 1.65, 11.15, 11.35], times, levels) == pytest.approx([0.0, 1.2, 1.2, 0.0])


def test_the_twin_stretches_only_its_second_cycle():
    twin = clocked.twin_schedule([0.3, -0.6, 0.1])
    assert twin.phi1_rises() == pytest.approx([1.5, 21.5])
    assert twin.phi1_falls() == pytest.approx([11.2, 221.5])
    assert twin.stop_ns == pytest.approx(421.5)


def test_a_settled_start_takes_the_previous_target():
    targets, charges = [0.3, -0.3, -0.1, 0.05], [0.3, -0.6, 0.2, 0.15]
    assert clocked.reference_schedule(targets, charges, 1).start_v == 0.0
    third = clocked.reference_schedule(targets, charges, 3)
    assert third.start_v == -0.3 and third.cycles == (clocked.Cycle(0.2),)


def test_plates_move_by_half_the_charge_in_opposite_senses():
    schedule = clocked.main_schedule([0.3])
    p, n = zip(*schedule.plate(+1)), zip(*schedule.plate(-1))
    assert numpy.interp([1.45, 1.65, 11.85, 12.05], *p) == pytest.approx([0.6, 0.45, 0.45, 0.6])
    assert numpy.interp([1.45, 1.65, 11.85, 12.05], *n) == pytest.approx([0.6, 0.75, 0.75, 0.6])


def test_the_deck_is_filled_completely(tmp_path):
    tokens = clocked.tokens(clocked.main_schedule([0.3, -0.6, 0.1, 0.0]), "clocked.txt")
    tokens.update(ringamp.values(ringamp.POINTS[1], network={**ringamp.STEP_BENCH, "c_q": 0.5}))
    path = runner.write(clocked.DECK.template, tokens, tmp_path)
    assert "@" not in path.read_text().replace("@n.", "")


def test_corners_out_of_order_fail():
    with pytest.raises(BenchError, match="does not follow"):
        clocked.pwl([(0.0, 0.0), (1.0, 1.2), (1.0, 0.0)])


# PICKS AND BOUNDS
@pytest.mark.parametrize("values, index", [([0.1, -0.3, 0.2], 1), ([0.2, -0.3, 0.1], 1), ([0.3, -0.2], 0),
                                           ([-0.2, 0.3], 1)])
def test_worst_in_both_orders(values, index):
    assert clocked.worst(values) == (index, values[index])


@pytest.mark.parametrize("values", [[], [0.1, math.nan]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(BenchError, match="no finite values"):
        clocked.worst(values)


@pytest.mark.parametrize("errors, point", [((0.5, -2.0, 1.5), "b"), ((1.5, -2.0, 0.5), "b"), ((2.5, -2.0), "a"),
                                           ((-2.0, 2.5), "b")])
def test_the_worst_point_in_both_orders(errors, point):
    rows = [dict(memory_row(clocked_error_mv=value), point=name, memory_worst_mv=0.1)
            for name, value in zip("abc", errors)]
    assert clocked.worst_point(rows, "clocked_error_mv")[0] == point
    assert f"clocked error at 9 ns {max(errors, key=abs):+.2f} mV at {point}" in clocked.summary(rows)
    with pytest.raises(BenchError, match="no measured point"):
        clocked.worst_point([], "clocked_error_mv")


def memory_row(**changes):
    row = {"clocked_error_mv": 0.5, "residue_mv": 0.1, "reset_cycling": [], "amplify_cycling": []}
    row.update(changes)
    return row


@pytest.mark.parametrize("key, value, missed", [
    ("residue_mv", 0.201, True), ("residue_mv", -0.201, True), ("residue_mv", 0.199, False),
    ("clocked_error_mv", 1.001, True), ("clocked_error_mv", -1.001, True), ("clocked_error_mv", -0.999, False),
    ("reset_cycling", ["d"], True), ("amplify_cycling", ["core c"], True),
])
def test_clocked_bounds_just_past(key, value, missed):
    found = clocked.misses(memory_row(**{key: value}))
    assert bool(found) == missed, found


def test_memory_picks_its_worst_cycle_in_both_orders():
    changes = numpy.array([0.3, -0.6, 0.2, 0.1])
    first = clocked.memory(changes + [0, 2e-3, -3e-3, 1e-3], changes)
    second = clocked.memory(changes + [0, 1e-3, 3e-3, -2e-3], changes)
    assert (first["memory_worst_mv"], first["memory_worst_cycle"]) == (pytest.approx(-3.0), 3)
    assert (second["memory_worst_mv"], second["memory_worst_cycle"]) == (pytest.approx(3.0), 3)
    assert first["memory_spread_mv"] == pytest.approx(5.0) and second["memory_spread_mv"] == pytest.approx(5.0)


@pytest.mark.parametrize("offset_mv, ok", [(0.0099, True), (0.0101, False), (-0.0101, False)])
def test_the_first_cycle_must_repeat_its_settled_start(offset_mv, ok):
    changes = numpy.array([0.3, -0.6, 0.2])
    moved = changes + [offset_mv * 1e-3, 0, 0]
    if ok:
        assert clocked.memory(moved, changes)["memory_mv"][0] == pytest.approx(offset_mv, abs=1e-6)
    else:
        with pytest.raises(BenchError, match="does not|off the cycle itself"):
            clocked.memory(moved, changes)


def test_memory_needs_one_settled_run_a_cycle():
    with pytest.raises(BenchError, match="settled-start runs"):
        clocked.memory([0.3, -0.6, 0.2], [0.3, -0.6])


# WAVEFORMS
def test_residue_and_charges_are_read_at_the_schedule_times(tmp_path):
    schedule = clocked.main_schedule([0.3, -0.6, 0.2, 0.1])
    path = tmp_path / "clocked.txt"
    clocked_waves.write(path, schedule, [0.3, -0.6, 0.2, 0.1], residues_v=[2e-3, -1e-3, 0.5e-3])
    time_ns, vectors = clocked.read(path)
    clocked.confirm_edges(time_ns, vectors, schedule, "synthetic")
    start, ends = clocked.charges_read(time_ns, vectors, schedule)
    assert start == pytest.approx(0.0, abs=1e-9) and ends == pytest.approx([0.3, -0.3, -0.1, 0.0], abs=1e-9)
    differential, common = clocked.residues(time_ns, vectors, schedule, 2.325)
    assert differential == pytest.approx([4.65, -2.325, 1.1625], rel=1e-6)
    assert common == pytest.approx([0.0, 0.0, 0.0], abs=1e-9)


def test_a_waveform_of_another_schedule_fails(tmp_path):
    path = tmp_path / "clocked.txt"
    clocked_waves.write(path, clocked.main_schedule([0.3, -0.6, 0.2]), [0.3, -0.6, 0.2])
    time_ns, vectors = clocked.read(path)
    with pytest.raises(BenchError, match="phi1 rises at 3 times, not at the schedule's 4"):
        clocked.confirm_edges(time_ns, vectors, clocked.main_schedule([0.3, -0.6, 0.2, 0.1]), "synthetic")


def test_a_truncated_or_garbled_waveform_fails(tmp_path):
    schedule = clocked.main_schedule([0.3, -0.6, 0.2])
    path = tmp_path / "clocked.txt"
    clocked_waves.write(path, schedule, [0.3, -0.6, 0.2])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    time_ns, vectors = clocked.read(path)
    with pytest.raises(BenchError, match="phi1 rises at 2 times"):
        clocked.confirm_edges(time_ns, vectors, schedule, "truncated")
    path.write_text("\n".join(lines[:-1] + [lines[-1].replace("e", "x", 1)]) + "\n")
    with pytest.raises(BenchError, match="not a waveform"):
        clocked.read(path)
    with pytest.raises(BenchError, match="no waveform"):
        clocked.read(tmp_path / "absent.txt")
    # a run that stops just before the schedule's end is refused too
    path.write_text("\n".join(lines[:-5]) + "\n")
    time_ns, vectors = clocked.read(path)
    with pytest.raises(BenchError, match="before the schedule's"):
        clocked.confirm_edges(time_ns, vectors, schedule, "short")


@pytest.mark.parametrize("pp_mv, cycling", [(1.02, True), (0.98, False)])
def test_a_reset_ripple_just_past_the_limit(tmp_path, pp_mv, cycling):
    twin = clocked.twin_schedule([0.3, -0.6])
    path = tmp_path / "twin.txt"
    ripple = lambda time_ns: 0.5e-3 * pp_mv * numpy.sin(2 * math.pi * time_ns / 16.6)
    clocked_waves.write(path, twin, [0.3, -0.6], residues_v=[1e-3], reset_ripple=ripple)
    time_ns, vectors = clocked.read(path)
    figures = clocked.twin_figures(time_ns, vectors, twin)
    assert ("d" in figures["reset_cycling"]) == cycling
    assert not figures["amplify_cycling"]
    assert figures["reset_tail"]["d"]["pp_mv"] == pytest.approx(pp_mv, rel=0.02)


def test_a_phi1_ripple_is_read_in_the_long_phase_only(tmp_path):
    twin = clocked.twin_schedule([0.3, -0.6])
    path = tmp_path / "twin.txt"
    ripple = lambda time_ns: 1e-3 * numpy.sin(2 * math.pi * time_ns / 7.3)
    clocked_waves.write(path, twin, [0.3, -0.6], residues_v=[1e-3], amplify_ripple=ripple)
    time_ns, vectors = clocked.read(path)
    figures = clocked.twin_figures(time_ns, vectors, twin)
    assert "d" in figures["amplify_cycling"] and not figures["reset_cycling"]


@pytest.mark.parametrize("error_mv", [2.5, -2.5])
def test_the_clocked_error_is_read_against_the_long_phase(tmp_path, error_mv):
    twin = clocked.twin_schedule([0.3, -0.6])
    path = tmp_path / "twin.txt"
    clocked_waves.write(path, twin, [0.3, -0.6], residues_v=[1e-3], error_mv=error_mv)
    time_ns, vectors = clocked.read(path)
    figures = clocked.twin_figures(time_ns, vectors, twin)
    assert figures["clocked_error_mv"] == pytest.approx(error_mv, abs=1e-6)
    assert figures["clocked_vd_end"] == pytest.approx(-0.3, abs=1e-9)


# THE RUNNER ON SYNTHETIC RUNS
def fake_runs(memory_v=(0.0, 2e-3, -1e-3, 0.5e-3), residues_v=(3e-3, -2e-3, 1e-3), twin_error_mv=0.0,
              main_error_mv=None, printed=None):
    """A stand-in for runner.run over the short table's clocked decks."""
    def run(folder, deck_name, names, guard_s=None, failures=None):
        schedule = clocked_waves.schedule_of(deck_name, SHORT)
        name = deck_name.replace("ringamp_", "").replace(".sp", ".txt")
        charges = [cycle.charge_v for cycle in schedule.cycles]
        if deck_name == "ringamp_clocked.sp":
            changes = numpy.array(charges) + numpy.array(memory_v)
            error = twin_error_mv if main_error_mv is None else main_error_mv
            figures = clocked_waves.write(Path(folder) / name, schedule, changes, residues_v, error)
        elif deck_name == "ringamp_clocked_twin.sp":
            changes = numpy.array(charges) + numpy.array(memory_v[:2])
            figures = clocked_waves.write(Path(folder) / name, schedule, changes, residues_v[:1], twin_error_mv)
        else:
            figures = clocked_waves.write(Path(folder) / name, schedule, charges)
        if deck_name == "ringamp_clocked.sp":
            figures.update(printed or {})
        return figures, 0.1
    return run


def run_short(tmp_path, monkeypatch, **options):
    monkeypatch.setattr(runner, "run", fake_runs(**options))
    tokens = ringamp.values(ringamp.POINTS[1], network={**ringamp.STEP_BENCH, "c_q": 0.5})
    return clocked.run_point(tmp_path, tokens, 2.0, steps=SHORT)


def test_the_runner_reads_memory_residue_and_error(tmp_path, monkeypatch):
    result = run_short(tmp_path, monkeypatch, twin_error_mv=1.5)
    assert result["memory_mv"] == pytest.approx([0.0, 2.0, -1.0, 0.5], abs=1e-4)
    assert (result["memory_worst_mv"], result["memory_worst_cycle"]) == (pytest.approx(2.0, abs=1e-4), 2)
    assert (result["residue_mv"], result["residue_cycle"]) == (pytest.approx(6.0, abs=1e-4), 2)
    assert result["clocked_error_mv"] == pytest.approx(1.5, abs=1e-6)
    assert clocked.misses(result) == ["clocked error at 9 ns +1.50 mV", "reset residue +6.00 mV"]


def test_a_twin_with_another_history_fails(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="clocked run and its twin"):
        run_short(tmp_path, monkeypatch, twin_error_mv=1.5, main_error_mv=1.0)


@pytest.mark.parametrize("figure, value, message", [
    ("core_last", 1e-3 + 2e-6, "core input at the end of the last reset"),
    ("core_settled", 2e-6, "core input in the DC reset"),
    ("ci_last", 0.0515 + 2e-6, "Ci at the end of the last phi1"),
])
def test_a_printed_figure_that_its_waveform_does_not_repeat_fails(tmp_path, monkeypatch, figure, value, message):
    # the short table's last reset holds 1 mV at the core input, and its last phi1 ends at 51.5 mV of Ci
    # (targets to 50 mV and 1.5 mV of memory); each printed figure is moved 2 uV past the 1 uV tolerance
    with pytest.raises(BenchError, match=message):
        run_short(tmp_path, monkeypatch, printed={figure: value})


def test_a_settled_start_that_misses_the_first_cycle_fails(tmp_path, monkeypatch):
    with pytest.raises(BenchError, match="first cycle reads"):
        run_short(tmp_path, monkeypatch, memory_v=(0.1e-3, 2e-3, -1e-3, 0.5e-3))


# NGSPICE
def test_clocked_bench_at_tt_27_against_hand_figures(tmp_path):
    """The committed cell at tt, 27 C: the reset limit cycle shows, and residue and memory repeat by hand."""
    netlist = ROOT / "build" / "netlist" / "ringamp.spice"
    assert netlist.exists(), "make netlist first"
    network = ringamp.bench_network(design.load(schematic.DESIGN))
    folder = runner.fresh_folder(tmp_path / "run")
    shutil.copy(netlist, folder / "ringamp.spice")
    result = clocked.run_point(folder, ringamp.values(ringamp.POINTS[1], network=network),
                               ringamp.summing_gain(network), steps=SHORT)
    assert "limit cycle in reset" in clocked.misses(result)

    # by hand: g from the bench capacitors, and the waveform read at the reset opening found by threshold
    hand_g = (4.0 + 4.0 + 0.3 + 2 * network["c_q"]) / 4.0
    data = numpy.loadtxt(folder / "clocked.txt")
    time_ns, ap, an, phir, phi1 = data[:, 0] * 1e9, data[:, 9], data[:, 11], data[:, 19], data[:, 17]
    opening = time_ns[numpy.nonzero((time_ns > 15.0) & (phir < 1.19))[0][0]]
    core = ap - an
    hand_residue = 1e3 * hand_g * (numpy.interp(opening - 0.05, time_ns, core) - numpy.interp(0.5, time_ns, core))
    assert result["residues_mv"][0] == pytest.approx(hand_residue, rel=0.02)

    # the second cycle's charge against its settled start, Ci read where phi1 starts to fall
    def ci_change(path, cycle):
        columns = numpy.loadtxt(path)
        times = columns[:, 0] * 1e9
        ci = columns[:, 13] - columns[:, 5] - columns[:, 15] + columns[:, 7]
        clock = columns[:, 17]
        falls = times[1:][(clock[1:] < 1.19) & (clock[:-1] >= 1.19)]
        before = numpy.interp(falls[cycle - 2] - 0.1, times, ci) if cycle > 1 else numpy.interp(0.5, times, ci)
        return numpy.interp(falls[cycle - 1] - 0.1, times, ci) - before

    hand_memory = 1e3 * (ci_change(folder / "clocked.txt", 2) - ci_change(folder / "settled2.txt", 1))
    assert result["memory_mv"][1] == pytest.approx(hand_memory, rel=0.02)
    assert abs(hand_memory) > 1.0  # the reset's memory shows in the committed cell
