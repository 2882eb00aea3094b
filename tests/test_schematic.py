import copy
import re
import shutil
from pathlib import Path

import pytest

from dufringsizer import design, schematic
from dufringsizer.devices import DeviceError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def sized():
    return design.load(schematic.DESIGN)


@pytest.fixture
def drawing(tmp_path):
    for suffix in (".sch", ".sym"):
        shutil.copy(schematic.SCHEMATIC.with_suffix(suffix), tmp_path / f"ringamp{suffix}")
    return tmp_path / "ringamp.sch"


def test_committed_schematic_matches_design(sized):
    assert schematic.check(schematic.SCHEMATIC, sized) == []


def test_changed_design_is_reported_then_written(sized, drawing):
    changed = copy.deepcopy(sized)
    changed["ringamp"]["mp1"]["w"] = 7.5
    changed["ringamp"]["r_s"]["segments"] = 3

    problems = schematic.check(drawing, changed)
    assert any(line.startswith("MP1P: w") for line in problems)
    assert any(line.startswith("MP1N: w") for line in problems)
    assert any(line.startswith("RSP: name") for line in problems)

    schematic.update(drawing, changed)
    assert schematic.check(drawing, changed) == []
    assert schematic.check(drawing, sized) != []
    instances = schematic.read_instances(drawing)
    assert instances["MP1P"][1]["ng"] == "2"
    assert instances["l_rsp_p"][1]["lab"] == "outp,rsp[1:0]"
    assert instances["l_rsp_m"][1]["lab"] == "rsp[1:0],cm"


@pytest.mark.parametrize("count, top, bottom", [(1, "cm", "inn"), (2, "cm,rfn[0]", "rfn[0],inn")])
def test_short_chains(sized, drawing, count, top, bottom):
    sized["ringamp"]["r_f"]["segments"] = count
    schematic.update(drawing, sized)
    instances = schematic.read_instances(drawing)
    assert instances["l_rfn_p"][1]["lab"] == top
    assert instances["l_rfn_m"][1]["lab"] == bottom
    assert instances["RFN"][1]["name"] == ("RFN" if count == 1 else "RFN[1:0]")


@pytest.mark.parametrize("entry, key, value", [
    ("mn3", "l", 0.125),   # just under the shortest lv length
    ("mp1", "l", 10.05),   # just over the longest
    ("mn_reset", "w", 0.145),  # one finger just under the narrowest
])
def test_size_outside_lv_range_is_refused(sized, drawing, entry, key, value):
    sized["ringamp"][entry][key] = value
    with pytest.raises(DeviceError, match="outside the lv model range"):
        schematic.update(drawing, sized)
    assert schematic.check(drawing, design.load(schematic.DESIGN)) == []


def test_fingers_follow_the_finger_limit(sized):
    sized["ringamp"]["mp3"]["w"] = 10.5
    attributes = schematic.expected(sized)["MP3P"]
    assert attributes["ng"] == "3"
    assert attributes["w"] == "10.5u"


def test_missing_instance_fails(sized, drawing):
    text = drawing.read_text()
    drawing.write_text("\n".join(line for line in text.splitlines() if "name=MN2N" not in line) + "\n")
    with pytest.raises(schematic.SchematicError, match="MN2N"):
        schematic.update(drawing, sized)
    assert any("MN2N: missing" in line for line in schematic.check(drawing, sized))


def test_multiline_attributes_are_read(sized, drawing):
    text = drawing.read_text().replace("{name=MN3P l=", "{name=MN3P\nl=")
    drawing.write_text(text)
    assert schematic.check(drawing, sized) == []
    schematic.update(drawing, sized)
    assert schematic.check(drawing, sized) == []


def test_xschem_netlist(sized, tmp_path):
    netlist = schematic.netlist(schematic.SCHEMATIC, tmp_path).read_text()
    assert ".subckt ringamp inp inn outp outn phir vdd vss\n" in netlist

    ringamp = sized["ringamp"]
    for stem in schematic.MOS_NAMES:
        for half in "PN":
            pattern = rf"^X{schematic.MOS_NAMES[stem]}{half} (\S+ ){{4}}(sg13_lv_\w+) w=(\S+)u l=(\S+)u ng=(\d+) m=1$"
            match = re.search(pattern, netlist, re.MULTILINE)
            assert match, f"{stem}{half} missing"
            assert match.group(2) == design.model(stem)
            assert float(match.group(3)) == pytest.approx(ringamp[stem]["w"], abs=0.01)
            assert float(match.group(4)) == pytest.approx(ringamp[stem]["l"])

    for entry, stem in (("r_os", "ROS"), ("r_s", "RS"), ("r_f", "RF")):
        lines = re.findall(rf"^X{stem}[PN]\S* .* vss rppd w=(\S+)u l=(\S+)u m=1 b=0$", netlist, re.MULTILINE)
        assert len(lines) == 2 * ringamp[entry]["segments"]
        assert {float(l) for _, l in lines} == {ringamp[entry]["l"]}

    caps = re.findall(r"^XCC([PN]) (a[pn]) (in[pn]) cap_cmim w=(\S+)u l=(\S+)u m=1$", netlist, re.MULTILINE)
    assert sorted(cap[:3] for cap in caps) == [("N", "an", "inn"), ("P", "ap", "inp")]
