import math
import re
import tomllib
from pathlib import Path

# DEVICE KINDS
MOS_KEYS = ("w", "l")
RPPD_KEYS = ("w", "l", "segments")
CMIM_KEYS = ("w", "l")

KINDS = {
    "mos": MOS_KEYS,
    "rppd": RPPD_KEYS,
    "cmim": CMIM_KEYS,
}

# RINGAMP, ONE HALF
RINGAMP = {
    "mn_reset": "mos",
    "mp1": "mos",
    "mn1": "mos",
    "mp2": "mos",
    "mn2": "mos",
    "mp3": "mos",
    "mn3": "mos",
    "r_os": "rppd",
    "r_s": "rppd",
    "r_f": "rppd",
    "c_c": "cmim",
}

# CAPACITORS OF THE FIRST INTEGRATOR, ONE HALF, WRITTEN BY dufringsizer budget
# cu is one DAC1 unit; C_C stays in [ringamp] as c_c.
CAPACITORS = {"cs": "cmim", "cu": "cmim", "ci": "cmim"}

# COMMON-MODE CHARGE CORRECTION BRANCH
# c_q is each of its four capacitors, two on each summing node.
CORRECTION = {"c_q": "cmim"}

SECTIONS = {"ringamp": RINGAMP}
OPTIONAL_SECTIONS = {"capacitors": CAPACITORS, "correction": CORRECTION}


class DesignError(ValueError):
    pass


def model(device):
    """Kit model of a MOS entry, from its name."""
    if device.startswith("mn"):
        return "sg13_lv_nmos"
    if device.startswith("mp"):
        return "sg13_lv_pmos"
    raise DesignError(f"{device} is not a MOS entry")


def check_value(where, key, value):
    if key == "segments":
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise DesignError(f"{where}.{key} must be a whole number of at least 1, got {value!r}")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}.{key} must be a number in um, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise DesignError(f"{where}.{key} must be a positive number in um, got {value!r}")
    return float(value)


def _section(path, name, entries, table):
    if not isinstance(table, dict):
        raise DesignError(f"{path}: [{name}] must be a table")
    unknown = sorted(set(table) - set(entries))
    if unknown:
        raise DesignError(f"{path}: [{name}] has unknown entries {', '.join(unknown)}")

    result = {}
    for device, kind in entries.items():
        where = f"{path}: [{name}] {device}"
        if device not in table:
            raise DesignError(f"{where} is missing")
        values = table[device]
        if not isinstance(values, dict):
            raise DesignError(f"{where} must be a table of {', '.join(KINDS[kind])}, got {values!r}")
        keys = KINDS[kind]
        extra = sorted(set(values) - set(keys))
        if extra:
            raise DesignError(f"{where} has unknown keys {', '.join(extra)}")
        for key in keys:
            if key not in values:
                raise DesignError(f"{where} has no {key}")
        result[device] = {key: check_value(where, key, values[key]) for key in keys}
    return result


def read_toml(path, what="design file", error_class=DesignError):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise error_class(f"{what} {path} not found") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise error_class(f"{path} is not valid TOML: {error}") from None


ANY_HEADER = re.compile(r"^\s*\[")


def replace_section(text, name, section, label):
    """Text with the [name] table (and its label line just above) replaced by section, or appended.

    section is a list of lines that starts with label. The label and the
    comments between it and the header are replaced with the table; blank
    lines and comments just above the next table belong to that table.
    """
    header = re.compile(rf"^\s*\[\s*{re.escape(name)}\s*\]\s*(#.*)?$")
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if header.match(line)]
    if len(starts) > 1:
        raise DesignError(f"the design file has {len(starts)} [{name}] tables")
    if starts:
        start = starts[0]
        end = next((i for i in range(start + 1, len(lines)) if ANY_HEADER.match(lines[i])), len(lines))
        while end > start + 1 and (not lines[end - 1].strip() or lines[end - 1].lstrip().startswith("#")):
            end -= 1
        # the label and any comments between it and the header belong to this table
        above = start
        while above > 0 and lines[above - 1].lstrip().startswith("#"):
            above -= 1
        if label in lines[above:start]:
            start = lines.index(label, above, start)
        lines[start:end] = section
    else:
        lines += ([""] if lines else []) + section
    return "\n".join(lines) + "\n"


def load(path):
    """Read a design file and check every section that the tool knows."""
    data = read_toml(path)
    design = dict(data)
    for name, entries in SECTIONS.items():
        if name not in data:
            raise DesignError(f"{path} has no [{name}] section")
        design[name] = _section(path, name, entries, data[name])
    for name, entries in OPTIONAL_SECTIONS.items():
        if name in data:
            design[name] = _section(path, name, entries, data[name])
    return design
