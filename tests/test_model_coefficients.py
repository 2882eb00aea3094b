import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from dufringsizer import design
from dufringsizer.model import ModelError, load_loop, spectrum
from dufringsizer.model import coefficients as study

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "integrator1.toml"

PASSING = study.Candidate(k1=1.0, k5=2.0, u_instant=0.5, max_o1_fs=0.2, max_o2_fs=0.3, phi1_step_v=0.25,
                          o1_change_v=0.3, step_fin_hz=1.4e6, worst_sqnr_db=90.0, overloads=0)


@pytest.fixture(scope="module")
def loop():
    return load_loop(DESIGN)


# BOUNDS
@pytest.mark.parametrize("changes, message", [
    (dict(phi1_step_v=0.3001), "phi1 step"),
    (dict(max_o1_fs=0.5001), "max \\|o1\\|"),
    (dict(max_o2_fs=0.5001), "max \\|o2\\|"),
    (dict(overloads=1), "overload"),
])
def test_just_past_each_bound(changes, message):
    found = study.misses(replace(PASSING, **changes))
    assert len(found) == 1 and message.replace("\\", "") in found[0]


def test_at_each_bound():
    assert study.misses(replace(PASSING, phi1_step_v=0.3, max_o1_fs=0.5, max_o2_fs=0.5)) == []


# CHOICE
def both_orders(first, second):
    return study.choose([first, second]), study.choose([second, first])


def test_choice_prefers_the_larger_k1():
    small = replace(PASSING, k1=0.5, phi1_step_v=0.1)
    assert both_orders(small, PASSING) == (PASSING, PASSING)


def test_choice_prefers_no_hold_capacitor():
    held = replace(PASSING, u_instant=0.0, phi1_step_v=0.2)
    assert both_orders(held, PASSING) == (PASSING, PASSING)


def test_choice_prefers_the_smaller_step():
    larger = replace(PASSING, phi1_step_v=0.29)
    assert both_orders(larger, PASSING) == (PASSING, PASSING)


def test_choice_drops_a_poor_sqnr():
    poor = replace(PASSING, worst_sqnr_db=88.9)
    better = replace(PASSING, k1=0.75, worst_sqnr_db=90.0)
    assert both_orders(poor, better) == (better, better)
    close = replace(PASSING, worst_sqnr_db=89.0)
    assert both_orders(close, better) == (close, close)


def test_choice_skips_a_miss():
    missing = replace(PASSING, phi1_step_v=0.31)
    other = replace(PASSING, k1=0.5)
    assert both_orders(missing, other) == (other, other)


def test_no_candidate_passes():
    with pytest.raises(ModelError, match="no candidate"):
        study.choose([replace(PASSING, overloads=3)])


def tone(fin_hz, step, sqnr, o1=0.1, o2=0.2):
    return dict(max_o1_fs=o1, max_o2_fs=o2, phi1_step_v=step, o1_change_v=step, fin_hz=fin_hz, sqnr_db=sqnr,
                overloads=0)


def test_worst_in_both_orders():
    first, second = tone(1e5, 0.2, 91.0, o1=0.3), tone(1e6, 0.28, 89.5, o2=0.4)
    for figures in ([first, second], [second, first]):
        worst = study.worst(figures)
        assert (worst["phi1_step_v"], worst["step_fin_hz"]) == (0.28, 1e6)
        assert (worst["worst_sqnr_db"], worst["max_o1_fs"], worst["max_o2_fs"]) == (89.5, 0.3, 0.4)


def test_worst_of_nothing_fails():
    with pytest.raises(ModelError, match="no tone"):
        study.worst([])


def test_tones_cover_the_band(loop):
    tones = study.tones(loop)
    bins = [round(f * study.SAMPLES / loop.fs_hz) for f in tones]
    assert len(tones) == study.TONES
    assert all(b % 2 == 1 for b in bins)
    assert bins[0] > 2 * spectrum.LOBE_BINS
    assert bins[-1] + spectrum.LOBE_BINS <= spectrum.band_edge(study.SAMPLES, loop.osr)
    assert tones[-1] > 0.95 * loop.band_hz


# DESIGN FILE
def test_committed_loop_is_the_choice(loop):
    candidates = study.sweep(loop)
    chosen = study.choose(candidates)
    assert (loop.k1, loop.k2, loop.k5, loop.u_instant) == (chosen.k1, 1.0 / chosen.k1, chosen.k5, chosen.u_instant)
    assert loop.reason == study.reason(chosen, candidates)


def test_write_replaces_only_the_loop(tmp_path, loop):
    path = tmp_path / "integrator1.toml"
    shutil.copy(DESIGN, path)
    study.write(path, loop.replace(k1=0.5, k2=2.0), "a stated reason")
    written = load_loop(path)
    assert (written.k1, written.k2, written.reason) == (0.5, 2.0, "a stated reason")
    assert design.load(path)["ringamp"] == design.load(DESIGN)["ringamp"]
    text = path.read_text()
    study.write(path, written, "a stated reason")
    assert path.read_text() == text
    assert text.count("[loop]") == 1


def test_write_appends_a_missing_loop(tmp_path, loop):
    path = tmp_path / "integrator1.toml"
    path.write_text("[ringamp]\nmp1 = { w = 1.0, l = 0.13 }\n")
    study.write(path, loop, "why")
    assert load_loop(path) == loop.replace(reason="why")
    assert "mp1" in path.read_text()


def design_copy(tmp_path, edit):
    path = tmp_path / "integrator1.toml"
    path.write_text(edit(DESIGN.read_text()))
    return path


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(study.LABEL + "\n", ""),
    lambda text: text.replace("k3 = ", "# COUPLING GAINS\nk3 = "),
    lambda text: text.replace("[loop]", "[ loop ]  # chosen loop"),
    lambda text: text.replace("# RINGAMP, ONE HALF", "# ring amplifier\n# RINGAMP, ONE HALF"),
    lambda text: text.replace(study.LABEL + "\n", "").replace("[loop]", "# the loop\n[loop]"),
])
def test_write_other_layouts(tmp_path, loop, edit):
    path = design_copy(tmp_path, edit)
    before = path.read_text()
    study.write(path, loop.replace(k1=0.75, k2=1 / 0.75), 'a "quoted" reason')
    written = load_loop(path)
    assert (written.k1, written.k2, written.reason) == (0.75, 1 / 0.75, 'a "quoted" reason')
    assert design.load(path)["ringamp"] == design.load(DESIGN)["ringamp"]
    text = path.read_text()
    assert text.count("loop") >= 1 and "[ringamp]" in text
    assert "# ring amplifier" in text or "# ring amplifier" not in before
    assert "# COUPLING GAINS" not in text


def test_written_coefficients_keep_the_ntf(tmp_path, loop):
    from dufringsizer.model import transfer

    path = design_copy(tmp_path, lambda text: text)
    study.write(path, loop.replace(k1=0.75, k2=1 / 0.75), "why")
    transfer.check_ntf(load_loop(path))


def test_write_refuses_two_loop_tables(tmp_path, loop):
    path = design_copy(tmp_path, lambda text: text + "\n[loop]\nbits = 5\n")
    before = path.read_text()
    with pytest.raises(ModelError, match="2 \\[loop\\] tables"):
        study.write(path, loop, "why")
    assert path.read_text() == before
