import math
from pathlib import Path

import numpy
import pytest

from dufringsizer import clocked, design, runner
from dufringsizer.budget import benches, lines, report, trnoise
from dufringsizer.budget.benches import BenchError

from budget_points import OSR, measured

import clocked_waves

ROOT = Path(__file__).resolve().parent.parent


# FINAL-APPROACH CURRENT
def approach_wave(path, amplitude_mv=20.0, tau_ns=1.5, final=0.3, rise_ns=10.3, fall_ns=19.95, phases=1):
    """One-cycle transient outputs approaching final from amplitude_mv above, with stage 3 currents of
    1 uA a ns (p half) and -2 uA a ns (n half) from time zero."""
    time_ns = numpy.arange(0.0, 20.5, 0.005)
    since = numpy.clip(time_ns - rise_ns, 0, None)
    differential = numpy.where(time_ns < rise_ns, 0.0, final + 1e-3 * amplitude_mv * numpy.exp(-since / tau_ns))
    phi1 = numpy.zeros_like(time_ns)
    for start in [rise_ns + 20.0 * k for k in range(phases)]:
        phi1 += 1.2 * (numpy.clip((time_ns - start) / 0.1, 0, 1) - numpy.clip((time_ns - fall_ns) / 0.1, 0, 1))
    vectors = [0.5 + differential / 2, 0.5 - differential / 2, 1e-6 * time_ns, -2e-6 * time_ns, phi1]
    numpy.savetxt(path, numpy.column_stack([column for vector in vectors for column in (time_ns * 1e-9, vector)]))
    return path


def test_the_approach_is_read_where_the_output_enters_its_last_millivolt(tmp_path):
    # 20 mV e^(-t / 1.5 ns) comes within 1 mV of the value read 0.05 ns before phi1 falls, where
    # 33 uV is still left, at 1.5 ln(20 / 1.033) = 4.45 ns after the edge
    path = approach_wave(tmp_path / "transient.txt")
    approach = benches.approach_current(path)
    enter = 1.5 * math.log(20 / (1 + 20 * math.exp(-(19.9 - 10.3) / 1.5)))
    assert approach["enter_ns"] == pytest.approx(enter, abs=0.01)
    assert approach["i3_p"] == pytest.approx(1e-6 * (10.3 + enter), rel=1e-3)
    assert approach["i3_n"] == pytest.approx(-2e-6 * (10.3 + enter), rel=1e-3)


@pytest.mark.parametrize("amplitude_mv, entered", [(1.1, True), (0.9, False)])
def test_an_output_that_never_leaves_the_band_has_no_approach(tmp_path, amplitude_mv, entered):
    path = approach_wave(tmp_path / "transient.txt", amplitude_mv=amplitude_mv)
    if entered:
        assert benches.approach_current(path)["enter_ns"] < 0.2
    else:
        with pytest.raises(BenchError, match="never leaves"):
            benches.approach_current(path)


def test_an_approach_needs_one_phase(tmp_path):
    path = approach_wave(tmp_path / "transient.txt", fall_ns=30.0)
    with pytest.raises(BenchError, match="0 falls of phi1"):
        benches.approach_current(path)


def test_a_missing_or_garbled_transient_fails(tmp_path):
    with pytest.raises(BenchError, match="no waveform"):
        benches.approach_current(tmp_path / "absent.txt")
    path = approach_wave(tmp_path / "transient.txt")
    path.write_text(path.read_text().replace("e-", "x-", 3))
    with pytest.raises(BenchError, match="not a waveform"):
        benches.approach_current(path)


# 0.1 uA and 2% of 4.3 uA either side
@pytest.mark.parametrize("held_ua, ok", [(4.3, True), (4.485, True), (4.487, False), (4.113, False), (4.115, True),
                                         (-4.3, False)])
def test_the_held_current_must_be_the_drawn_one(held_ua, ok):
    approach = {"i3_p": -0.3e-6, "i3_n": 4.3e-6}
    figures = {"i3_p_ua": -0.3, "i3_n_ua": held_ua}
    if ok:
        benches.check_held("tt_27", approach, figures)
    else:
        with pytest.raises(BenchError, match="n half carries"):
            benches.check_held("tt_27", approach, figures)


# CLOCKED NOISE FIGURES
def test_clocked_figures_against_a_hand_figure():
    reference = numpy.array([0.3, -0.6, 0.2, 0.1, -0.1])
    errors = numpy.array([[1e-4, 0, 1e-4, -1e-4, 1e-4], [0, 0, -3e-4, 3e-4, -3e-4], [2e-4, 1e-4, 0, 0, 0]])
    figures = trnoise.clocked_figures(reference + errors, reference, 1.0)
    # later cycles 3 to 5: squares sum to 3e-8 + 27e-8 = 30e-8 over 9 samples
    assert figures["clocked_uvrms"] == pytest.approx(1e6 * math.sqrt(30e-8 / 9), rel=1e-6)
    assert figures["first_uvrms"] == pytest.approx(1e6 * math.sqrt(5e-8 / 3), rel=1e-6)
    assert figures["samples"] == 9
    # lag one: (1e-4 -1e-4 + -1e-4 1e-4 + -3e-4 3e-4 + 3e-4 -3e-4) / (1e-8 + 1e-8 + 9e-8 + 9e-8)
    assert figures["lag1"] == pytest.approx(-20e-8 / 20e-8)
    # each seed's mean square is one sample: 1e-8, 9e-8 and 0, mean 3.33e-8, sample std 4.93e-8 over sqrt(3)
    assert figures["two_sigma_db"] == pytest.approx(10 * math.log10(1 + 2 * 4.9329 / 3.3333 / math.sqrt(3)), abs=1e-3)
    again = trnoise.clocked_figures(reference + errors[::-1], reference, 1.0)
    assert again["clocked_uvrms"] == figures["clocked_uvrms"] and again["two_sigma_db"] == figures["two_sigma_db"]
    assert trnoise.clocked_figures(reference + errors, reference, 1.1)["clocked_uvrms"] == \
        pytest.approx(1.1 * figures["clocked_uvrms"], rel=1e-9)


@pytest.mark.parametrize("changes, message", [
    ([[0.3, -0.6, 0.2, 0.1]], "at least two seeds"),
    ([[0.3, -0.6, 0.2, 0.1], [0.3, -0.6, 0.2]], "at least two seeds"),
    ([[0.3, -0.6, 0.2, 0.1], [0.3, -0.6, 0.2, math.nan]], "at least two seeds"),
    ([[0.3, -0.6, 0.2, 0.1], [0.3, -0.6, 0.2, 0.1]], "did not act"),
])
def test_clocked_figures_refuse_too_little_or_a_quiet_run(changes, message):
    with pytest.raises(BenchError, match=message):
        trnoise.clocked_figures(changes, [0.3, -0.6, 0.2, 0.1], 1.0)


def test_a_clocked_noise_run_that_is_truncated_or_garbled_fails(tmp_path):
    schedule = clocked.main_schedule([0.3, -0.6, 0.2, 0.1])
    path = tmp_path / "full.txt"
    clocked_waves.write(path, schedule, [0.3, -0.6, 0.2, 0.1])
    time_s, columns = runner.read_columns(path, len(clocked.VECTORS))
    picked = [columns[clocked.VECTORS.index(name)] for name in trnoise.CLOCKED_VECTORS]
    noise = tmp_path / "clocked.txt"
    numpy.savetxt(noise, numpy.column_stack([column for vector in picked for column in (time_s, vector)]))
    changes, last = trnoise.clocked_changes(noise, schedule)
    assert changes == pytest.approx([0.3, -0.6, 0.2, 0.1], abs=1e-9) and last == pytest.approx(0.0, abs=1e-9)
    lines_ = noise.read_text().splitlines()
    noise.write_text("\n".join(lines_[:len(lines_) // 2]) + "\n")
    with pytest.raises(BenchError, match="phi1 rises"):
        trnoise.clocked_changes(noise, schedule)
    noise.write_text("\n".join(lines_[:-1] + ["1 2 3"]) + "\n")
    with pytest.raises(BenchError, match="not a waveform"):
        trnoise.clocked_changes(noise, schedule)
    with pytest.raises(BenchError, match="no waveform"):
        trnoise.clocked_changes(tmp_path / "absent.txt", schedule)


def test_the_clocked_sources_clear_every_clock_edge():
    capacitors = report.from_design(design.load(ROOT / "design" / "integrator1.toml"))
    values = benches.tokens(benches.POINTS[1], capacitors, design.load(ROOT / "design" / "integrator1.toml"))
    values, _ = trnoise.clocked_setup(values, capacitors, "cap_typ")
    text = runner.fill(trnoise.CLOCKED_DECK.template.read_text(), dict(values, **{"@SOURCES@": "s.inc",
                                                                                  "@SEED@": "1"}))
    sources = trnoise.include(measured(), capacitors, OSR, "trrandom", trnoise.CLOCKED_SWITCH_DELAY_S)
    assert trnoise.check_clearance(text, sources)
    # the one-cycle deck's delay lands on the clocked deck's edges
    with pytest.raises(BenchError, match="steps"):
        trnoise.check_clearance(text, trnoise.include(measured(), capacitors, OSR, "trrandom", 1.3e-9))


@pytest.mark.parametrize("cycles", [3, 17])
def test_the_clocked_noise_run_needs_later_cycles(cycles):
    capacitors = report.from_design(design.load(ROOT / "design" / "integrator1.toml"))
    with pytest.raises(BenchError, match="cycles"):
        trnoise.clocked_setup({}, capacitors, "cap_typ", cycles)


# NGSPICE
def test_a_clocked_seed_replays_and_another_seed_differs(tmp_path):
    netlist = ROOT / "build" / "netlist" / "ringamp.spice"
    assert netlist.exists(), "make netlist first"
    data = design.load(ROOT / "design" / "integrator1.toml")
    capacitors = report.from_design(data)
    values = benches.tokens(benches.POINTS[1], capacitors, data)
    values, schedule = trnoise.clocked_setup(values, capacitors, "cap_typ", cycles=4)
    probed = benches.probed_netlist(netlist.read_text(), capacitors)
    sources = trnoise.include(measured(), capacitors, OSR, "trrandom", trnoise.CLOCKED_SWITCH_DELAY_S)
    runs = runner.run_points(lambda item: trnoise.run_clocked_seed(tmp_path / item[0], probed, values, schedule,
                                                                   sources, item[1]),
                             [("first", 3), ("again", 3), ("other", 4)], 3)
    assert not any(isinstance(run, runner.Refused) for run in runs), runs
    (first, _), (again, _), (other, _) = runs
    assert list(again) == list(first)
    assert all(a != b for a, b in zip(other, first))


def test_amplifier_line_against_a_hand_figure(tmp_path):
    """At tt, 27 C with stage 3 held: stage 1's thermal noise through the held loop's own transfer.

    By hand the core input carries 4 kT / gm1 from each half (gamma 1), and Ci sees it through
    the transfer from a core-input source, read over frequency by the held deck and weighted as
    the budget weights the spectra. Stages 2 and 3 and the flicker noise add to it, so the .noise
    figure must lie between one and two times the hand figure; a lost factor of 2 in the line
    or its referral falls outside.
    """
    netlist = ROOT / "build" / "netlist" / "ringamp.spice"
    assert netlist.exists(), "make netlist first"
    data = design.load(ROOT / "design" / "integrator1.toml")
    capacitors = report.from_design(data)
    row = benches.run_point(benches.POINTS[1], capacitors, data, netlist.read_text(), tmp_path)
    m = lines.measured(row, capacitors)
    held = row["held"]
    # stage 3 conducts on the approach: one half carries at least 1 uA
    assert max(abs(value) for value in m.held_current_ua) > 1.0

    kt = lines.BOLTZMANN * lines.kelvin(27.0)
    hand = 0.0
    for side in "pn":
        frequency, (transfer,) = runner.read_columns(tmp_path / "tt_27" / f"phi1_held_core_ac_{side}.txt", 1)
        weighted = transfer ** 2 * benches.cds_weight(frequency)
        bandwidth = float(numpy.sum(0.5 * (weighted[1:] + weighted[:-1]) * numpy.diff(frequency)))
        hand += 4 * kt / held[f"gm1_{side}"] * bandwidth
    hand_line = hand / m.held_h_in ** 2 / OSR
    ratio = lines.lines(m, capacitors, OSR)["amplifier"] / hand_line
    assert 1.0 < ratio < 2.0, ratio
