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
    assert schematic.check_netlist(tmp_path / "ringamp.spice", sized) == []

    # MP1P: 13.5 um in fingers of at most 5 um is 3 fingers of 4.5 um
    ringamp = sized["ringamp"]
    assert ringamp["mp1"] == {"w": 13.5, "l": 0.25}
    pattern = r"^XMP1P (\S+) (\S+) (\S+) (\S+) sg13_lv_pmos w=(\S+) l=(\S+) ng=(\S+) m=1$"
    match = re.search(pattern, netlist, re.MULTILINE)
    assert match.groups() == ("bp", "ap", "vdd", "vdd", "13.5u", "0.25u", "3")
    match = re.search(r"^XMRN (\S+) (\S+) (\S+) (\S+) sg13_lv_nmos w=1u l=0.13u ng=1 m=1$", netlist, re.MULTILINE)
    assert match.groups() == ("outn", "phir", "an", "vss")

    # each chain is a row of straight segments, b = 0
    lines = re.findall(r"^XRSP\[(\d+)\] (\S+) (\S+) vss rppd w=(\S+) l=(\S+) m=1 b=(\S+)$", netlist, re.MULTILINE)
    assert len(lines) == ringamp["r_s"]["segments"] == 80
    assert {line[3:] for line in lines} == {("0.5u", "50u", "0")}
    ends = {int(line[0]): line[1:3] for line in lines}
    assert ends[79] == ("outp", "rsp[78]") and ends[0] == ("rsp[0]", "cm")
    assert re.search(r"^XROSN cpn cnn vss rppd w=0.5u l=48u m=1 b=0$", netlist, re.MULTILINE)

    caps = re.findall(r"^XCC([PN]) (\S+) (\S+) cap_cmim w=(\S+) l=(\S+) m=1$", netlist, re.MULTILINE)
    assert sorted(caps) == [("N", "an", "inn", "65.015u", "65.015u"), ("P", "ap", "inp", "65.015u", "65.015u")]
    assert ringamp["c_c"] == {"w": 65.015, "l": 65.015}


# FULL CHECK OF THE SCHEMATIC
def edited(drawing, old, new):
    text = drawing.read_text()
    assert text.count(old) == 1, old
    drawing.write_text(text.replace(old, new))
    return drawing


def test_a_bent_segment_is_reported(sized, drawing):
    # b=1 simulates each segment about twice as long as the straight one drawn, and the kit's LVS drops b
    edited(drawing, "name=RSP[79:0] w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0",
           "name=RSP[79:0] w=0.5u l=50u model=rppd body=vss spiceprefix=X b=1")
    assert schematic.check(drawing, sized) == ["RSP: b is 1 in the schematic, 0 in the design"]
    netlist = schematic.netlist(drawing, drawing.parent)
    problems = schematic.check_netlist(netlist, sized)
    assert len(problems) == 80
    assert "XRSP[7]: b is 1 in the netlist, 0 in the design" in problems


def test_a_moved_drain_is_reported(sized, drawing):
    edited(drawing, "{name=l26 sig_type=std_logic lab=outp}", "{name=l26 sig_type=std_logic lab=cpp}")
    assert schematic.check(drawing, sized) == []
    problems = schematic.check_netlist(schematic.netlist(drawing, drawing.parent), sized)
    assert problems == ["XMP3P: connects cpp cpp vdd vdd, the design needs outp cpp vdd vdd"]
    with pytest.raises(schematic.SchematicError, match="XMP3P: connects cpp"):
        schematic.checked_netlist(sized, drawing, drawing.parent)


def test_an_extra_instance_is_reported(sized, drawing):
    line = next(line for line in drawing.read_text().splitlines() if "name=MN2P " in line)
    drawing.write_text(drawing.read_text() + line.replace("name=MN2P ", "name=MN9P ") + "\n")
    assert schematic.check(drawing, sized) == ["MN9P: an instance that the design does not hold"]
    with pytest.raises(schematic.SchematicError, match="MN9P: an instance that the design does not hold"):
        schematic.checked_netlist(sized, drawing, drawing.parent)


def test_an_extra_line_in_the_netlist_is_reported(sized, tmp_path):
    written = schematic.netlist(schematic.SCHEMATIC, tmp_path)
    extra = "XMN9P cnp bp vss vss sg13_lv_nmos w=1.2u l=0.35u ng=1 m=1\n.ends"
    written.write_text(written.read_text().replace(".ends", extra))
    assert schematic.check_netlist(written, sized) == ["XMN9P: an instance that the design does not hold"]


def test_a_twice_named_instance_fails(sized, drawing):
    line = next(line for line in drawing.read_text().splitlines() if "name=MN2P " in line)
    drawing.write_text(drawing.read_text() + line + "\n")
    with pytest.raises(schematic.SchematicError, match="names MN2P twice"):
        schematic.check(drawing, sized)


@pytest.mark.parametrize("old, new, problem", [
    ("name=MP3P l=0.13u", "name=MP3P l=0.13u mult=2", "MP3P: mult is 2 in the schematic, None in the design"),
    (" spiceprefix=X}", "}", "CCP: spiceprefix is None in the schematic, X in the design"),
])
def test_an_extra_or_missing_attribute_is_reported(sized, drawing, old, new, problem):
    text = drawing.read_text()
    drawing.write_text(text.replace(old, new, 1))
    assert schematic.check(drawing, sized) == [problem]


@pytest.fixture
def written(tmp_path):
    return schematic.netlist(schematic.SCHEMATIC, tmp_path)


@pytest.mark.parametrize("old, new, problem", [
    (" ng=3 m=1\n", " m=1\n", "XMP1P: ng is None in the netlist, 3 in the design"),
    ("XMN1P bp ap vss vss sg13_lv_nmos w=3.4u", "XMN1P bp ap vss vss sg13_lv_nmos w=3.405u",
     "XMN1P: w is 3.405u in the netlist, 3.4u in the design"),
    ("XCCN an inn cap_cmim", "XCCN an inn cap_cmim_x", "XCCN: model is cap_cmim_x, the design needs cap_cmim"),
    (".subckt ringamp inp inn outp outn phir vdd vss", ".subckt ringamp inp inn outp outn phir vss vdd",
     "ports are inp inn outp outn phir vss vdd, the cell needs inp inn outp outn phir vdd vss"),
])
def test_netlist_differences_are_reported(sized, written, old, new, problem):
    written.write_text(written.read_text().replace(old, new, 1))
    assert schematic.check_netlist(written, sized) == [problem]


@pytest.mark.parametrize("old, new, message", [
    (" ng=3 m=1\n", " ng= m=1\n", "cannot read 'ng='"),
    ("XROSP cpp cnp vss rppd", "RROSP cpp cnp", "cannot read: RROSP"),
    (".ends", "", "no complete .subckt"),
])
def test_a_garbled_netlist_fails(sized, written, old, new, message):
    written.write_text(written.read_text().replace(old, new, 1))
    with pytest.raises(schematic.SchematicError, match=re.escape(message)):
        schematic.check_netlist(written, sized)


def test_a_missing_netlist_fails(sized, tmp_path):
    with pytest.raises(schematic.SchematicError, match="not found"):
        schematic.check_netlist(tmp_path / "ringamp.spice", sized)


def test_values_compare_with_their_unit():
    assert schematic._same("13.5u", "1.35e-5")
    assert not schematic._same("13.5u", "13.5")
    assert not schematic._same("0", "1")
    assert schematic._same("sg13_lv_pmos", "sg13_lv_pmos")


def test_a_changed_chain_label_is_reported(sized, drawing):
    edited(drawing, "lab=outp,rsp[78:0]}", "lab=outn,rsp[78:0]}")
    assert schematic.check(drawing, sized) == ["l_rsp_p: net is outn,rsp[78:0], the chain needs outp,rsp[78:0]"]


def test_an_ideal_element_is_an_extra_instance(sized, drawing):
    resistor = "C {res.sym} 3000 3000 0 0 {name=R9 value=1k footprint=1206 device=resistor m=1}\n"
    drawing.write_text(drawing.read_text() + resistor)
    assert schematic.check(drawing, sized) == ["R9: an instance that the design does not hold"]


def test_an_unconnected_device_fails_the_netlister_with_its_reason(sized, drawing):
    line = next(line for line in drawing.read_text().splitlines() if "name=MN2P " in line)
    drawing.write_text(drawing.read_text() + line.replace("name=MN2P ", "name=MN9P ").replace(" 360 80 ", " 3000 3000 ")
                       + "\n")
    with pytest.raises(schematic.SchematicError, match="xschem exited with 10 .*undriven node"):
        schematic.netlist(drawing, drawing.parent)


@pytest.mark.parametrize("old, new, problem", [
    ("XMP3P outp cpp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1",
     "XMP3P outp cpp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 mult=2",
     "XMP3P: mult is 2 in the netlist, None in the design"),
    ("XMP3P outp cpp vdd vdd", "XMP3P vdd cpp outp vdd",
     "XMP3P: connects vdd cpp outp vdd, the design needs outp cpp vdd vdd"),
    ("XCCP ap inp cap_cmim", "XCCP inp ap cap_cmim", "XCCP: connects inp ap, the design needs ap inp"),
    ("XMP3P outp cpp vdd vdd sg13_lv_pmos w=1.5u", "XMP3P outp cpp vdd vdd sg13_lv_pmos w=1.501u",
     "XMP3P: w is 1.501u in the netlist, 1.5u in the design"),
    ("XMP3P outp cpp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1",
     "XMP3P outp cpp vdd vdd sg13_lv_pmos l=0.13u ng=1 m=1\n* a comment between\n+ w=3u",
     "XMP3P: w is 3u in the netlist, 1.5u in the design"),
])
def test_netlist_terminals_and_parameters_are_compared_exactly(sized, written, old, new, problem):
    text = written.read_text()
    assert old in text
    written.write_text(text.replace(old, new, 1))
    assert schematic.check_netlist(written, sized) == [problem]


@pytest.mark.parametrize("old, new, message", [
    (".ends", ".ends\nXMN9P cnp bp vss vss sg13_lv_nmos w=1.2u l=0.35u ng=1 m=1", "cannot read: XMN9P"),
    ("** sch_path", "+ w=1u\n** sch_path", "a continuation line with nothing to continue"),
])
def test_lines_outside_the_cell_fail(sized, written, old, new, message):
    written.write_text(written.read_text().replace(old, new, 1))
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.check_netlist(written, sized)


@pytest.mark.parametrize("left, right", [("1.2.3u", "1u"), (".", "1"), ("1p", "1e-12")])
def test_unreadable_values_compare_as_text(left, right):
    assert not schematic._same(left, right)


def test_an_off_grid_design_is_refused_without_a_traceback(tmp_path, drawing, capsys):
    design_path = tmp_path / "integrator1.toml"
    design_path.write_text(schematic.DESIGN.read_text().replace("mp3 = { w = 1.5,", "mp3 = { w = 1.503,"))
    assert schematic.main(["--check", "--design", str(design_path), "--schematic", str(drawing)]) == 1
    assert "w per finger 1.503 um is off the 5 nm grid" in capsys.readouterr().err
