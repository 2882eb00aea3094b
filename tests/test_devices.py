from pathlib import Path

import pytest

from dufringsizer import devices, runner
from dufringsizer.devices import DeviceError, check_lv, cmim_capacitance, cmim_square, mos_fingers

CASES = Path(__file__).resolve().parent / "cases"


def test_fingers_of_at_most_five_um():
    assert mos_fingers(4.0, 1.0) == (1, 4.0)
    assert mos_fingers(5.0, 1.0) == (1, 5.0)
    assert mos_fingers(5.01, 1.0) == (2, 2.505)
    assert mos_fingers(31.99, 0.13) == (7, 4.57)


@pytest.mark.parametrize("w, nearest", [(5.005, "5 and 5.01 um"), (32.0, "31.99 and 32.025 um")])
def test_fingers_off_the_grid_are_refused(w, nearest):
    with pytest.raises(DeviceError, match=f"off the 5 nm grid .* nearest drawable totals are {nearest}"):
        mos_fingers(w, 1.0)


def test_length_off_the_grid_is_refused():
    with pytest.raises(DeviceError, match="l 0.1334 um is off the 5 nm grid"):
        mos_fingers(1.0, 0.1334)


def test_range_is_checked_before_any_rounding():
    # both were rounded into range and accepted before
    with pytest.raises(DeviceError, match="w per finger 0.148 um is outside"):
        mos_fingers(0.148, 1.0)
    with pytest.raises(DeviceError, match="w per finger 10.0024 um is outside"):
        mos_fingers(10.0024, 1.0, finger_max=20)
    assert mos_fingers(0.15, 1.0) == (1, 0.15)
    assert mos_fingers(10.0, 1.0, finger_max=20) == (1, 10.0)


def test_finger_just_past_model_range_is_refused():
    check_lv(10.0, 1.0)
    with pytest.raises(DeviceError, match="outside the lv model range"):
        check_lv(10.005, 1.0)
    with pytest.raises(DeviceError, match="outside the lv model range"):
        mos_fingers(10.01, 1.0, finger_max=20.0)


def test_width_just_under_model_range_is_refused():
    with pytest.raises(DeviceError, match="w per finger"):
        mos_fingers(0.145, 1.0)


def test_length_just_past_model_range_is_refused():
    mos_fingers(1.0, 10.0)
    mos_fingers(1.0, 0.13)
    with pytest.raises(DeviceError, match="l 10.01"):
        mos_fingers(1.0, 10.01)
    with pytest.raises(DeviceError, match="l 0.125"):
        mos_fingers(1.0, 0.125)


@pytest.mark.parametrize("value", [None, "4u", float("nan"), -1.0, 0.0, True])
def test_garbled_width_fails(value):
    with pytest.raises(DeviceError):
        mos_fingers(value, 1.0)


@pytest.mark.parametrize("value", [None, "0.5", float("inf")])
def test_garbled_length_fails(value):
    with pytest.raises(DeviceError):
        mos_fingers(4.0, value)


# CAP_CMIM
@pytest.mark.parametrize("corner", ["cap_bcs", "cap_wcs"])
def test_cmim_formula_matches_the_kit_model_on_a_small_square(tmp_path, corner):
    folder = runner.fresh_folder(tmp_path / "run")
    runner.write(CASES / "cmim_ac.sp", {"@CAP@": corner, "@W@": 7, "@L@": 7}, folder)
    figures, _ = runner.run(folder, "cmim_ac.sp", ["c_cmim"])
    # The perimeter is 1.5% of a 7 um square, so 0.01% shows its sign. abs=0 is needed because
    # approx's default floor of 1e-12 would pass any femtofarad figure.
    assert figures["c_cmim"] == pytest.approx(cmim_capacitance(7, 7, corner), rel=1e-4, abs=0)


def test_cmim_square_takes_the_largest_side_and_refuses_the_next():
    assert cmim_square(cmim_capacitance(75.0, 75.0)) == 75.0
    with pytest.raises(DeviceError, match="side of 75.005 um, outside 7 to 75 um"):
        cmim_square(cmim_capacitance(75.005, 75.005))


def test_cmim_square_takes_the_smallest_side_and_refuses_the_next():
    assert cmim_square(cmim_capacitance(7.0, 7.0)) == 7.0
    with pytest.raises(DeviceError, match="side of 6.995 um, outside 7 to 75 um"):
        cmim_square(cmim_capacitance(6.995, 6.995))


def test_rppd_resistance_by_hand():
    # 260 Ohm a square of 50 / 0.506 squares, and 2 x 35 Ohm um / 0.5 um of heads: 25691 + 140 Ohm
    assert devices.rppd_ohm(0.5, 50.0) == pytest.approx(25831, rel=1e-4)
    assert devices.rppd_ohm(0.5, 48.0) == pytest.approx(24804, rel=1e-4)
    assert devices.rppd_ohm(1.0, 50.0) < devices.rppd_ohm(0.5, 50.0) < devices.rppd_ohm(0.5, 60.0)


@pytest.mark.parametrize("w, l", [(0.0, 50.0), (0.5, -1.0), (0.5, float("nan")), ("0.5", 50.0), (True, 50.0)])
def test_rppd_resistance_refuses_a_garbled_size(w, l):
    with pytest.raises(devices.DeviceError):
        devices.rppd_ohm(w, l)
