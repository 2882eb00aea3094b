import re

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


def waveform(tmp_path, last_excursion_mv, at_ns):
    time_ns = numpy.linspace(0, 50, 501)
    outp = numpy.full_like(time_ns, 0.75)
    outn = numpy.full_like(time_ns, 0.45)
    outp[time_ns < at_ns] += last_excursion_mv * 1e-3
    columns = [time_ns * 1e-9, outp, time_ns * 1e-9, outn]
    path = tmp_path / "step.txt"
    numpy.savetxt(path, numpy.column_stack(columns))
    return path


def test_settle_time_just_outside_band(tmp_path):
    path = waveform(tmp_path, 1.01, 20.0)
    assert ringamp.settle_time_ns(path) == pytest.approx(19.9 - ringamp.STEP_START_NS)


def test_settle_time_just_inside_band(tmp_path):
    path = waveform(tmp_path, 0.99, 20.0)
    assert ringamp.settle_time_ns(path) == 0.0


def test_settle_time_on_empty_file_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("")
    with pytest.raises(ringamp.BenchError, match="no waveform"):
        ringamp.settle_time_ns(path)
    with pytest.raises(ringamp.BenchError, match="no waveform"):
        ringamp.settle_time_ns(tmp_path / "absent.txt")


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


def test_gain_estimate():
    # 0.2981 V of 0.3 V at a feedback factor of 4/12.3 is about 53.7 dB
    assert ringamp.gain_db(0.2981) == pytest.approx(53.7, abs=0.1)
    assert ringamp.gain_db(0.2991) > ringamp.gain_db(0.2981)


@pytest.mark.parametrize("final", [0.3, 0.3001, 0.0, -0.1])
def test_gain_estimate_refuses_outputs_at_or_past_the_step(final):
    with pytest.raises(ringamp.BenchError, match="does not lie below"):
        ringamp.gain_db(final)


def row(tail_pp_mv, final):
    return {"point": "x", "mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 27,
            "i1_p_ua": 1.0, "i2_p_ua": 1.0, "i3n_p_ua": 0.1, "vgs_mn3_p": 0.3, "vth_mn3_p": 0.4,
            "vsg_mp3_p": 0.3, "vth_mp3_p": 0.4, "ro3_p_kohm": 1.0, "error_mv": 0.5, "settle_ns": 5.0,
            "tail_pp_mv": tail_pp_mv, "supply_ua": 100.0, "cycle_supply_ua": 120.0, "vd_end": final}


def test_table_marks_a_limit_cycle_just_past_the_limit():
    assert "limit cycle" in ringamp.table([row(1.0, 0.31)])
    assert "limit cycle" not in ringamp.table([row(0.99, 0.2981)])


def test_table_refuses_a_quiet_output_past_the_step():
    with pytest.raises(ringamp.BenchError):
        ringamp.table([row(0.5, 0.3002)])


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
