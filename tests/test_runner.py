import time

import numpy
import pytest

from dufringsizer import runner
from dufringsizer.runner import BenchError

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
vd_9ns              =  2.992000e-01
error_mv = -1.47110e+00
"""


# FIGURES
def test_figures_are_read():
    figures = runner.parse_figures(LOG, ["vd_9ns", "error_mv"])
    assert figures["error_mv"] == pytest.approx(-1.4711)
    assert figures["vd_9ns"] == pytest.approx(0.2992)


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="tail_pp_mv"):
        runner.parse_figures(LOG, ["error_mv", "tail_pp_mv"])


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="unreadable"):
        runner.parse_figures("error_mv = nothing\n", ["error_mv"])


@pytest.mark.parametrize("line", [
    "Error: measure  vd_end  find(AT) : out of interval",
    "Warning: singular matrix:  check node xdut.ap",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09",
])
def test_simulator_trouble_fails(line):
    with pytest.raises(BenchError, match="ngspice reported"):
        runner.parse_figures(LOG + line + "\n", ["error_mv"])


@pytest.mark.parametrize("text", ["error_mv = 19.8\nvd_end = 0.2991\nerror_mv = -0.5\n",
                                  "error_mv = -0.5\nerror_mv = -0.5\n"])
def test_a_figure_printed_twice_fails(text):
    # a stale and a fresh print, or the same one twice: the log cannot say which holds
    with pytest.raises(BenchError, match="error_mv is printed more than once"):
        runner.parse_figures(text, ["error_mv"])


def test_a_figure_not_asked_for_may_not_repeat_either():
    with pytest.raises(BenchError, match="vc_end is printed more than once"):
        runner.parse_figures("vc_end = 0.6\nerror_mv = 1.0\nvc_end = 0.6\n", ["error_mv"])


# DECKS
def test_placeholders_are_filled_and_device_parameters_kept(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* deck\n.temp @TEMP@\nlet i = @n.xdut.xmn1p.nsg13_lv_nmos[ids]\n")
    path = runner.write(template, {"@TEMP@": "27"}, tmp_path, "filled.sp")
    assert path.read_text() == "* deck\n.temp 27\nlet i = @n.xdut.xmn1p.nsg13_lv_nmos[ids]\n"


@pytest.mark.parametrize("text, left", [(".temp @TEMP@\n", "@TEMP@"), (".lib x @MOS\n", "@MOS")])
def test_a_placeholder_left_over_fails(tmp_path, text, left):
    template = tmp_path / "deck.sp"
    template.write_text(text)
    with pytest.raises(BenchError, match=f"deck.sp still holds {left}"):
        runner.write(template, {"@CAP@": "cap_typ"}, tmp_path, "filled.sp")


def test_a_token_that_is_not_a_placeholder_fails():
    with pytest.raises(BenchError, match="not a placeholder"):
        runner.fill("x", {"TEMP": "27"})


def test_a_missing_template_fails(tmp_path):
    with pytest.raises(BenchError, match="not found"):
        runner.write(tmp_path / "absent.sp", {}, tmp_path)


# RUNS
def fake_simulator(tmp_path, body):
    script = tmp_path / "fake_ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return str(script)


def deck_folder(tmp_path):
    folder = runner.fresh_folder(tmp_path / "run")
    (folder / "deck.sp").write_text("* deck\n")
    return folder


def test_a_hung_simulator_fails_with_its_deck_named(tmp_path, monkeypatch):
    # the fake starts a child that would hold the log pipe open, as a hung simulator might
    monkeypatch.setattr(runner, "NGSPICE", fake_simulator(tmp_path, "sleep 60 &\nsleep 60"))
    start = time.monotonic()
    with pytest.raises(BenchError, match="run deck.sp: ngspice did not finish within 0.5 s"):
        runner.run(deck_folder(tmp_path), "deck.sp", ["error_mv"], guard_s=0.5)
    assert time.monotonic() - start < 10


def test_a_simulator_within_its_guard_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "NGSPICE", fake_simulator(tmp_path, "sleep 0.2\necho 'error_mv = 1.5'"))
    figures, seconds = runner.run(deck_folder(tmp_path), "deck.sp", ["error_mv"], guard_s=5.0)
    assert figures == {"error_mv": 1.5} and 0.2 <= seconds < 5.0
    assert (tmp_path / "run" / "deck.log").read_text() == "error_mv = 1.5\n"


def test_a_simulator_that_exits_with_an_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "NGSPICE", fake_simulator(tmp_path, "echo 'error_mv = 1.5'\nexit 1"))
    with pytest.raises(BenchError, match="run deck.sp: ngspice exited with 1"):
        runner.run(deck_folder(tmp_path), "deck.sp", ["error_mv"])


def test_a_missing_simulator_or_deck_fails(tmp_path, monkeypatch):
    folder = deck_folder(tmp_path)
    with pytest.raises(BenchError, match="absent.sp: the deck was not written"):
        runner.run(folder, "absent.sp", ["error_mv"])
    monkeypatch.setattr(runner, "NGSPICE", str(tmp_path / "no_such_simulator"))
    with pytest.raises(BenchError, match="could not be started"):
        runner.run(folder, "deck.sp", ["error_mv"])


def test_guard_is_many_times_the_recorded_seconds():
    assert runner.Deck(runner.ROOT / "x.sp", (), 0.3).guard_s == runner.GUARD_LEAST_S
    assert runner.Deck(runner.ROOT / "x.sp", (), 12.0).guard_s == 12.0 * runner.GUARD_FACTOR


def test_ngspice_runs_one_deck_with_one_thread(tmp_path):
    folder = deck_folder(tmp_path)
    (folder / "deck.sp").write_text("* divider\nr1 a b 1k\nr2 b 0 3k\nv1 a 0 1\n.control\nset num_threads=1\nop\n"
                                    "let ratio = v(b)/v(a)\nprint ratio\n.endc\n.end\n")
    figures, _ = runner.run(folder, "deck.sp", ["ratio"])
    assert figures["ratio"] == pytest.approx(0.75)
    assert (folder / ".spiceinit").read_text() == runner.SPICEINIT.read_text()


def test_a_refused_point_leaves_the_others(monkeypatch):
    def measure(point):
        if point[0] == "b":
            raise BenchError("b: ngspice exited with 1")
        return {"point": point[0]}
    results = runner.run_points(measure, [("a",), ("b",), ("c",)], 2)
    assert results == [{"point": "a"}, runner.Refused("b", "b: ngspice exited with 1"), {"point": "c"}]


def test_an_unexpected_crash_is_not_swallowed():
    def crash(point):
        raise ZeroDivisionError("bug")
    with pytest.raises(ZeroDivisionError):
        runner.run_points(crash, [("a",)], 1)


# WAVEFORMS
def test_columns_are_read_by_vector(tmp_path):
    time_s = numpy.linspace(0, 1e-9, 11)
    path = tmp_path / "wave.txt"
    numpy.savetxt(path, numpy.column_stack([time_s, time_s * 2, time_s, time_s * 3]))
    read_time, (first, second) = runner.read_columns(path, 2)
    assert read_time == pytest.approx(time_s, rel=1e-6, abs=0) and second == pytest.approx(3 * time_s, rel=1e-6, abs=0)
    with pytest.raises(BenchError, match="no waveform of 3 vectors"):
        runner.read_columns(path, 3)


@pytest.mark.parametrize("text, message", [("", "no waveform"), ("1 2\n" * 12, "does not rise"),
                                           ("0 1\n1 x\n" * 6, "not a waveform"), ("0 nan\n1 1\n" * 6, "not numbers")])
def test_a_bad_waveform_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        runner.read_columns(path, 1)


@pytest.mark.parametrize("deck_value, waveform_value, ok", [(1.0, 1.0201, True), (1.0, 1.0203, False),
                                                            (1.0199, 1.0, True), (1.0201, 1.0, False)])
def test_agreement_in_both_orders(deck_value, waveform_value, ok):
    # 0.01 absolute and 1% of the waveform's figure: 0.02 about 1.0
    if ok:
        assert runner.agree("x", deck_value, waveform_value, 0.01) == waveform_value
    else:
        with pytest.raises(BenchError, match="disagrees"):
            runner.agree("x", deck_value, waveform_value, 0.01)


def test_a_missing_spiceinit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "SPICEINIT", tmp_path / "nokit" / ".spiceinit")
    with pytest.raises(BenchError, match="nokit/.spiceinit was not found"):
        runner.fresh_folder(tmp_path / "run")
