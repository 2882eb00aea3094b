import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from dufringsizer import design as design_file
from dufringsizer.devices import DeviceError, mos_fingers

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "xschem" / "ringamp.sch"
DESIGN = ROOT / "design" / "integrator1.toml"
NETLIST_DIR = ROOT / "build" / "netlist"

# INSTANCES OF EACH DESIGN ENTRY
# Resistor chains also name the nets at both ends and the stem of their inner nets.
HALVES = {
    "p": {"in": "inp", "out": "outp", "cp": "cpp", "cn": "cnp"},
    "n": {"in": "inn", "out": "outn", "cp": "cpn", "cn": "cnn"},
}

MOS_NAMES = {
    "mn_reset": "MR", "mp1": "MP1", "mn1": "MN1", "mp2": "MP2",
    "mn2": "MN2", "mp3": "MP3", "mn3": "MN3",
}


class SchematicError(ValueError):
    pass


def _chains(half, nets):
    return {
        f"ROS{half.upper()}": ("r_os", nets["cp"], nets["cn"]),
        f"RS{half.upper()}": ("r_s", nets["out"], "cm"),
        f"RF{half.upper()}": ("r_f", "cm", nets["in"]),
    }


def _um(value):
    return f"{value:.6g}u"


def expected(design):
    """Every attribute that each sized instance must carry, keyed by instance stem.

    Chains also carry the nets of their two end labels under "labels", which
    is not an attribute of the instance.
    """
    ringamp = design["ringamp"]
    result = {}
    for half, nets in HALVES.items():
        for entry, stem in MOS_NAMES.items():
            size = ringamp[entry]
            ng, finger = mos_fingers(size["w"], size["l"])
            result[stem + half.upper()] = {
                "kind": "mos",
                "name": stem + half.upper(),
                "l": _um(size["l"]),
                "w": _um(ng * finger),
                "ng": str(ng),
                "m": "1",
                "model": design_file.model(entry),
                "spiceprefix": "X",
            }

        for stem, (entry, top, bottom) in _chains(half, nets).items():
            size = ringamp[entry]
            count = size["segments"]
            inner = stem.lower()
            if count == 1:
                name, top_net, bottom_net = stem, top, bottom
            else:
                bus = f"{inner}[{count - 2}:0]" if count > 2 else f"{inner}[0]"
                name = f"{stem}[{count - 1}:0]"
                top_net, bottom_net = f"{top},{bus}", f"{bus},{bottom}"
            result[stem] = {
                "kind": "rppd",
                "name": name,
                "w": _um(size["w"]),
                "l": _um(size["l"]),
                "model": "rppd",
                "body": "vss",
                "spiceprefix": "X",
                "b": "0",  # the kit's LVS drops b, so only this check holds it
                "m": "1",
                "labels": {f"l_{inner}_p": top_net, f"l_{inner}_m": bottom_net},
            }

        size = ringamp["c_c"]
        result["CC" + half.upper()] = {"kind": "cmim", "name": "CC" + half.upper(), "model": "cap_cmim",
                                       "w": _um(size["w"]), "l": _um(size["l"]), "m": "1", "spiceprefix": "X"}
    return result


def _attributes(values):
    return {key: value for key, value in values.items() if key not in ("kind", "labels")}


# XSCHEM FILE HANDLING
ATTRIBUTE = re.compile(r'(\w+)=("(?:[^"\\]|\\.)*"|\S+)')


def _elements(text):
    """Split a schematic into elements, each as (start, end, kind, head, attributes)."""
    position = 0
    result = []
    while position < len(text):
        end_of_line = text.find("\n", position)
        if end_of_line < 0:
            end_of_line = len(text)
        line = text[position:end_of_line]
        if not line.startswith("C "):
            position = end_of_line + 1
            continue

        # attributes are the last braced group and may span lines
        symbol_end = text.index("}", position)
        open_brace = text.index("{", symbol_end + 1)
        depth, index = 0, open_brace
        while True:
            character = text[index]
            if character == "\\":
                index += 2
                continue
            if character == "{":
                depth += 1
            elif character == "}":
                depth -= 1
                if depth == 0:
                    break
            index += 1
        head = text[position:open_brace]
        body = text[open_brace + 1:index]
        result.append((position, index + 1, head, body))
        position = index + 1
    return result


def _parse(body):
    return {key: value for key, value in ATTRIBUTE.findall(body)}


def _format(attributes):
    return " ".join(f"{key}={value}" for key, value in attributes.items())


def _stem(name):
    return name.split("[", 1)[0]


def read_instances(path):
    text = Path(path).read_text()
    instances = {}
    for _, _, head, body in _elements(text):
        attributes = _parse(body)
        if "name" in attributes:
            stem = _stem(attributes["name"])
            if stem in instances:
                raise SchematicError(f"{path} names {stem} twice")
            instances[stem] = (head, attributes)
    return instances


def update(path, design):
    """Rewrite the sizes of every sized instance in the schematic at path."""
    path = Path(path)
    text = path.read_text()
    wanted = expected(design)
    labels = {}
    for stem, values in wanted.items():
        labels.update(values.get("labels", {}))

    found = set()
    pieces, last = [], 0
    for start, end, head, body in _elements(text):
        attributes = _parse(body)
        name = attributes.get("name", "")
        stem = _stem(name)
        if stem in wanted:
            found.add(stem)
            attributes.update(_attributes(wanted[stem]))
        elif name in labels:
            found.add(name)
            attributes["lab"] = labels[name]
        else:
            continue
        pieces.append(text[last:start])
        pieces.append(f"{head}{{{_format(attributes)}}}")
        last = end
    pieces.append(text[last:])

    missing = sorted((set(wanted) | set(labels)) - found)
    if missing:
        raise SchematicError(f"{path} has no instance {', '.join(missing)}")
    path.write_text("".join(pieces))


PIN_SYMBOLS = ("ipin.sym", "opin.sym", "iopin.sym", "lab_pin.sym")


def check(path, design):
    """Differences between the schematic at path and the design, as lines."""
    instances = read_instances(path)
    wanted = expected(design)
    problems = []
    for stem, values in wanted.items():
        if stem not in instances:
            problems.append(f"{stem}: missing from {path}")
            continue
        _, attributes = instances[stem]
        needed = _attributes(values)
        for key in sorted(set(needed) | set(attributes)):
            if attributes.get(key) != needed.get(key):
                problems.append(f"{stem}: {key} is {attributes.get(key)} in the schematic, "
                                f"{needed.get(key)} in the design")
        for label, net in values.get("labels", {}).items():
            if label not in instances:
                problems.append(f"{label}: missing from {path}")
            elif instances[label][1].get("lab") != net:
                problems.append(f"{label}: net is {instances[label][1].get('lab')}, the chain needs {net}")

    for stem, (head, _) in sorted(instances.items()):
        if stem not in wanted and not any(symbol in head for symbol in PIN_SYMBOLS):
            problems.append(f"{stem}: an instance that the design does not hold")
    return problems


# EXPECTED NETLIST
# Terminal order of the kit's symbols: MOS d g s b, rppd plus minus body, cap_cmim plus minus.
PORTS = ("inp", "inn", "outp", "outn", "phir", "vdd", "vss")
MOS_NETS = {
    "mn_reset": ("out", "phir", "a", "vss"),
    "mp1": ("b", "a", "vdd", "vdd"), "mn1": ("b", "a", "vss", "vss"),
    "mp2": ("cp", "b", "vdd", "vdd"), "mn2": ("cn", "b", "vss", "vss"),
    "mp3": ("out", "cp", "vdd", "vdd"), "mn3": ("out", "cn", "vss", "vss"),
}
SUFFIX = {"": 1.0, "u": 1e-6}


def expected_netlist(design):
    """Instance name: (nets, model, parameters) of the netlist that the design implies."""
    result = {}
    for stem, values in expected(design).items():
        half = stem[-1].lower()
        nets = dict(HALVES[half], a=f"a{half}", b=f"b{half}", phir="phir", vdd="vdd", vss="vss")
        if values["kind"] == "mos":
            entry = next(key for key, name in MOS_NAMES.items() if name + stem[-1] == stem)
            result[f"X{stem}"] = (tuple(nets[net] for net in MOS_NETS[entry]), values["model"],
                                  {key: values[key] for key in ("w", "l", "ng", "m")})
        elif values["kind"] == "cmim":
            result[f"X{stem}"] = ((nets["a"], nets["in"]), "cap_cmim", {key: values[key] for key in ("w", "l", "m")})
        else:
            entry, top, bottom = _chains(half, nets)[stem]
            count = design["ringamp"][entry]["segments"]
            inner = stem.lower()
            parameters = {key: values[key] for key in ("w", "l", "m", "b")}
            if count == 1:
                result[f"X{stem}"] = ((top, bottom, "vss"), "rppd", parameters)
                continue
            for index in range(count):
                upper = top if index == count - 1 else f"{inner}[{index}]"
                lower = bottom if index == 0 else f"{inner}[{index - 1}]"
                result[f"X{stem}[{index}]"] = ((upper, lower, "vss"), "rppd", parameters)
    return result


def read_netlist(path):
    """Ports and instances of the one .subckt in an xschem netlist; a line it cannot read is an error."""
    path = Path(path)
    if not path.exists():
        raise SchematicError(f"netlist {path} not found")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+"):
            # as in ngspice, a continuation belongs to the last line that is not a comment
            last = next((index for index in range(len(lines) - 1, -1, -1)
                         if lines[index].strip() and not lines[index].lstrip().startswith("*")), None)
            if last is None:
                raise SchematicError(f"{path}: a continuation line with nothing to continue: {line}")
            lines[last] += " " + line[1:]
        else:
            lines.append(line)

    ports, instances, inside = None, {}, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if ports is not None:
                raise SchematicError(f"{path} holds more than one .subckt")
            ports, inside = tuple(words[2:]), True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            split = next((index for index, word in enumerate(words[1:], 1) if "=" in word), len(words))
            parameters = {}
            for word in words[split:]:
                key, equals, value = word.partition("=")
                if not equals or not key or not value:
                    raise SchematicError(f"{path}: cannot read {word!r} in: {line}")
                parameters[key] = value
            if split < 3 or words[0] in instances:
                raise SchematicError(f"{path}: cannot read: {line}")
            instances[words[0]] = (tuple(words[1:split - 1]), words[split - 1], parameters)
        else:
            raise SchematicError(f"{path}: cannot read: {line}")
    if ports is None or inside:
        raise SchematicError(f"{path} holds no complete .subckt")
    return ports, instances


def _same(left, right):
    """Equal parameter values, numbers compared by value with their unit suffix."""
    numbers = []
    for text in (left, right):
        match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)", str(text), re.IGNORECASE)
        if not match or match.group(2).lower() not in SUFFIX:
            return left == right
        numbers.append(float(match.group(1)) * SUFFIX[match.group(2).lower()])
    return abs(numbers[0] - numbers[1]) <= 1e-9 * max(abs(numbers[0]), abs(numbers[1]))


def check_netlist(path, design):
    """Differences between an xschem netlist of the cell and the netlist that the design implies."""
    ports, instances = read_netlist(path)
    wanted = expected_netlist(design)
    problems = []
    if ports != PORTS:
        problems.append(f"ports are {' '.join(ports)}, the cell needs {' '.join(PORTS)}")
    for name in sorted(set(wanted) - set(instances)):
        problems.append(f"{name}: missing from the netlist")
    for name in sorted(set(instances) - set(wanted)):
        problems.append(f"{name}: an instance that the design does not hold")
    for name in sorted(set(wanted) & set(instances)):
        nets, model, parameters = instances[name]
        want_nets, want_model, want_parameters = wanted[name]
        if nets != want_nets:
            problems.append(f"{name}: connects {' '.join(nets)}, the design needs {' '.join(want_nets)}")
        if model != want_model:
            problems.append(f"{name}: model is {model}, the design needs {want_model}")
        for key in sorted(set(parameters) | set(want_parameters)):
            if key not in parameters or key not in want_parameters or not _same(parameters[key], want_parameters[key]):
                problems.append(f"{name}: {key} is {parameters.get(key)} in the netlist, "
                                f"{want_parameters.get(key)} in the design")
    return problems


def netlist(schematic_path=SCHEMATIC, out_dir=NETLIST_DIR):
    """Netlist the schematic with xschem as a top-level .subckt in the symbol's port order."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SchematicError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    schematic_path = Path(schematic_path).resolve()
    target = out_dir / f"{schematic_path.stem}.spice"
    log = out_dir / f"{schematic_path.stem}.xschem.log"
    for stale in (target, log):
        if stale.exists():
            stale.unlink()

    command = [
        "xschem", "-n", "-s", "-q", "-x", "-l", str(log), "--rcfile", str(rcfile),
        "--tcl", "set undo_type memory; set top_is_subckt 1",
        "-o", str(out_dir), "-N", target.name, str(schematic_path),
    ]
    environment = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(command, cwd=schematic_path.parent, env=environment, capture_output=True, text=True)
    if run.returncode != 0 or not target.exists():
        # xschem -q prints nothing, so the netlister's complaints come from its log
        complaints = [line for line in (log.read_text().splitlines() if log.exists() else [])
                      if line.startswith(("Error", "Warning"))]
        raise SchematicError(f"xschem exited with {run.returncode} on {schematic_path}: "
                             + ("; ".join(complaints[:10]) or run.stderr.strip() or "no message"))
    text = target.read_text()
    if f".subckt {schematic_path.stem} " not in text:
        raise SchematicError(f"{target} has no .subckt {schematic_path.stem}")
    return target


def checked_netlist(design, schematic_path=SCHEMATIC, out_dir=NETLIST_DIR):
    """Netlist the schematic after checking it against the design, then check the netlist too."""
    problems = check(schematic_path, design)
    if not problems:
        target = netlist(schematic_path, out_dir)
        problems = check_netlist(target, design)
    if problems:
        raise SchematicError(f"{schematic_path} disagrees with the design:\n  " + "\n  ".join(problems))
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dufringsizer.schematic")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--check", action="store_true", help="compare only, write nothing")
    parser.add_argument("--netlist", action="store_true", help="also netlist to build/netlist")
    arguments = parser.parse_args(argv)

    try:
        design = design_file.load(arguments.design)
        if not arguments.check:
            update(arguments.schematic, design)
        if arguments.netlist:
            print(checked_netlist(design, arguments.schematic))
            return 0
        problems = check(arguments.schematic, design)
    except (SchematicError, design_file.DesignError, DeviceError) as error:
        print(error, file=sys.stderr)
        return 1
    for line in problems:
        print(line, file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
