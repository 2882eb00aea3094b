import math

import pytest

from dufringsizer.devices import DeviceError, check_lv, mos_fingers


def test_fingers_of_at_most_five_um():
    assert mos_fingers(4.0, 1.0) == (1, 4.0)
    assert mos_fingers(5.0, 1.0) == (1, 5.0)
    assert mos_fingers(5.005, 1.0) == (2, 2.5)
    ng, w_finger = mos_fingers(32.0, 0.13)
    assert ng == 7
    assert w_finger <= 5.0


def test_finger_snapped_to_grid():
    ng, w_finger = mos_fingers(32.0, 0.13)
    assert math.isclose(w_finger / 0.005, round(w_finger / 0.005), abs_tol=1e-6)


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
