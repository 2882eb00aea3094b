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


def on_grid(name, value):
    """Refuse a size in um that is not a whole number of grid steps."""
    steps = value / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise DeviceError(f"{name} {value:g} um is off the {GRID_UM * 1000:g} nm grid")
    return round(round(steps) * GRID_UM, 3)


def mos_fingers(w, l, finger_max=FINGER_MAX_UM):
    """Finger count and finger width for a total width w (um).

    Sizes are taken as given, so a total that does not split into equal
    on-grid fingers is refused rather than moved. Schematic and layout both
    take ng and the finger width from here.
    """
    w = _number("w", w)
    ng = max(1, math.ceil(w / finger_max - 1e-9))
    check_lv(w / ng, l)
    on_grid("l", l)
    try:
        w_finger = on_grid("w per finger", w / ng)
    except DeviceError as error:
        lower = math.floor(w / ng / GRID_UM + 1e-6) * GRID_UM * ng
        raise DeviceError(f"{error} ({ng} fingers of w {w:g} um); the nearest drawable totals are "
                          f"{lower:g} and {lower + GRID_UM * ng:g} um") from None
    return ng, w_finger


# CAP_CMIM
# The kit's cmim_core model (capacitors_mod.lib): an area term scaled by the
# cornerCAP factor and a perimeter term that the corner leaves alone.
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_PERIMETER_F_PER_UM = 40e-18
CMIM_CORNERS = {"cap_typ": 1.0, "cap_bcs": 0.9, "cap_wcs": 1.1}
CMIM_RANGE_UM = (7.0, 75.0)  # drawn side of one capacitor


def cmim_capacitance(w, l, corner="cap_typ"):
    """Capacitance in F of one cap_cmim of w by l um at a cornerCAP corner."""
    w = _number("cap_cmim w", w)
    l = _number("cap_cmim l", l)
    if corner not in CMIM_CORNERS:
        raise DeviceError(f"unknown cornerCAP corner {corner!r}")
    return CMIM_CORNERS[corner] * CMIM_AREA_F_PER_UM2 * w * l + CMIM_PERIMETER_F_PER_UM * 2 * (w + l)


def cmim_square(capacitance):
    """Side in um, on the layout grid, of the smallest square cap_cmim of at least capacitance (F) at typ."""
    if isinstance(capacitance, bool) or not isinstance(capacitance, (int, float)) or not math.isfinite(capacitance) \
            or capacitance <= 0:
        raise DeviceError(f"capacitance must be a positive number in F, got {capacitance!r}")
    a, b = CMIM_AREA_F_PER_UM2, 4 * CMIM_PERIMETER_F_PER_UM
    side = (-b + math.sqrt(b * b + 4 * a * capacitance)) / (2 * a)
    side = math.ceil(side / GRID_UM - 1e-6) * GRID_UM
    low, high = CMIM_RANGE_UM
    if side < low or side > high:
        raise DeviceError(f"a square cap_cmim of {capacitance * 1e12:.3f} pF needs a side of {side:.3f} um, "
                          f"outside {low:g} to {high:g} um")
    return round(side, 3)


# RPPD
# The kit's rppd at res_typ: 260 Ohm a square of the effective width (w + 6 nm) and
# 70 Ohm at each head (rzspec / w at w = 0.5 um, so 35 Ohm um over w). At tt, 27 C
# ngspice reads an 80-segment chain of 0.5 x 50 um 1.2% below this.
RPPD_SHEET_OHM = 260.0
RPPD_WIDTH_BIAS_UM = 0.006
RPPD_HEAD_OHM_UM = 35.0


def rppd_ohm(w, l):
    """Resistance in Ohm of one straight rppd segment of w by l um at res_typ."""
    w = _number("rppd w", w)
    l = _number("rppd l", l)
    return RPPD_SHEET_OHM * l / (w + RPPD_WIDTH_BIAS_UM) + 2 * RPPD_HEAD_OHM_UM / w
