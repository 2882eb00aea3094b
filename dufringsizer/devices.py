import math

FINGER_MAX_UM = 5.0  # drawn finger width, well inside the model range
GRID_UM = 0.005

# lv model validity, per finger
LV_W_RANGE_UM = (0.15, 10.0)
LV_L_RANGE_UM = (0.13, 10.0)

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class DeviceError(ValueError):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DeviceError(f"{name} must be a number in um, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise DeviceError(f"{name} must be a positive number in um, got {value!r}")
    return float(value)


def check_lv(w_finger, l):
    """Refuse a finger or length outside the lv model range."""
    w_finger = _number("w per finger", w_finger)
    l = _number("l", l)
    low, high = LV_W_RANGE_UM
    if w_finger < low - 1e-9 or w_finger > high + 1e-9:
        raise DeviceError(f"w per finger {w_finger:g} um is outside the lv model range {low:g} to {high:g} um")
    low, high = LV_L_RANGE_UM
    if l < low - 1e-9 or l > high + 1e-9:
        raise DeviceError(f"l {l:g} um is outside the lv model range {low:g} to {high:g} um")
    return w_finger, l


def mos_fingers(w, l, finger_max=FINGER_MAX_UM):
    """Finger count and finger width for a total width w (um).

    The finger width is snapped to the layout grid, so the drawn total is
    ng times that width, and schematic and layout both take it from here.
    """
    w = _number("w", w)
    ng = max(1, math.ceil(w / finger_max - 1e-9))
    w_finger = round(w / ng / GRID_UM) * GRID_UM
    check_lv(w_finger, l)
    return ng, round(w_finger, 3)
