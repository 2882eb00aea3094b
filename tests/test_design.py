import shutil
from pathlib import Path

import pytest

from dufringsizer import design

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "integrator1.toml"


def write(tmp_path, text):
    path = tmp_path / "integrator1.toml"
    path.write_text(text)
    return path


def replace_line(tmp_path, old, new):
    text = DESIGN.read_text()
    assert old in text
    return write(tmp_path, text.replace(old, new, 1))


def test_committed_file_loads():
    ringamp = design.load(DESIGN)["ringamp"]
    assert set(ringamp) == set(design.RINGAMP)
    assert ringamp["r_os"]["segments"] >= 1
    assert isinstance(ringamp["r_s"]["segments"], int)
    assert ringamp["mp1"]["w"] > 0


def test_missing_file(tmp_path):
    with pytest.raises(design.DesignError, match="not found"):
        design.load(tmp_path / "nothing.toml")


def test_garbled_toml(tmp_path):
    path = write(tmp_path, "[ringamp]\nmp1 = { w = 1.0, l = \n")
    with pytest.raises(design.DesignError, match="not valid TOML"):
        design.load(path)


def test_missing_section(tmp_path):
    with pytest.raises(design.DesignError, match=r"no \[ringamp\]"):
        design.load(write(tmp_path, "[other]\nx = 1\n"))


def test_missing_device(tmp_path):
    text = "\n".join(line for line in DESIGN.read_text().splitlines() if not line.startswith("mn3 "))
    with pytest.raises(design.DesignError, match="mn3 is missing"):
        design.load(write(tmp_path, text))


def test_missing_key(tmp_path):
    line = next(line for line in DESIGN.read_text().splitlines() if line.startswith("r_s "))
    path = replace_line(tmp_path, line, "r_s = { w = 0.5, l = 50.0 }")
    with pytest.raises(design.DesignError, match="r_s has no segments"):
        design.load(path)


@pytest.mark.parametrize("value", ['"wide"', "-1.0", "0.0", "nan", "true"])
def test_garbled_width(tmp_path, value):
    line = next(line for line in DESIGN.read_text().splitlines() if line.startswith("mp2 "))
    path = replace_line(tmp_path, line, f"mp2 = {{ w = {value}, l = 0.35 }}")
    with pytest.raises(design.DesignError, match=r"mp2\.w must be"):
        design.load(path)


@pytest.mark.parametrize("value", ["0", "2.5", '"two"'])
def test_garbled_segments(tmp_path, value):
    line = next(line for line in DESIGN.read_text().splitlines() if line.startswith("r_f "))
    path = replace_line(tmp_path, line, f"r_f = {{ w = 0.5, l = 50.0, segments = {value} }}")
    with pytest.raises(design.DesignError, match=r"r_f\.segments must be"):
        design.load(path)


def test_unknown_key(tmp_path):
    line = next(line for line in DESIGN.read_text().splitlines() if line.startswith("mn1 "))
    path = replace_line(tmp_path, line, "mn1 = { w = 3.4, l = 0.25, ng = 1 }")
    with pytest.raises(design.DesignError, match="unknown keys ng"):
        design.load(path)


def test_unknown_device(tmp_path):
    path = write(tmp_path, DESIGN.read_text().replace("[ringamp]\n", "[ringamp]\nmn4 = { w = 1.0, l = 0.13 }\n"))
    with pytest.raises(design.DesignError, match="unknown entries mn4"):
        design.load(path)


def test_device_not_a_table(tmp_path):
    line = next(line for line in DESIGN.read_text().splitlines() if line.startswith("c_c "))
    path = replace_line(tmp_path, line, "c_c = 58.0")
    with pytest.raises(design.DesignError, match="c_c must be a table"):
        design.load(path)


def test_other_sections_pass_through(tmp_path):
    path = write(tmp_path, DESIGN.read_text() + "\n[integrator]\ncs_pf = 4.0\n")
    assert design.load(path)["integrator"] == {"cs_pf": 4.0}


def test_model_from_name():
    assert design.model("mn_reset") == "sg13_lv_nmos"
    assert design.model("mp3") == "sg13_lv_pmos"
    with pytest.raises(design.DesignError):
        design.model("r_os")
