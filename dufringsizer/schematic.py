import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from dufringsizer import design as design_file
from dufringsizer.devices import mos_fingers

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
    """Attributes that every sized instance must carry, keyed by instance stem."""
    ringamp = design["ringamp"]
    result = {}
    for half, nets in HALVES.items():
        for entry, stem in MOS_NAMES.items():
            size = ringamp[entry]
            ng, finger = mos_fingers(size["w"], size["l"])
            result[stem + half.upper()] = {
                "kind": "mos",
                "model": design_file.model(entry),
                "w": _um(ng * finger),
                "l": _um(size["l"]),
                "ng": str(ng),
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
                "labels": {f"l_{inner}_p": top_net, f"l_{inner}_m": bottom_net},
            }

        size = ringamp["c_c"]
        result["CC" + half.upper()] = {"kind": "cmim", "w": _um(size["w"]), "l": _um(size["l"])}
    return result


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
            instances[_stem(attributes["name"])] = (head, attributes)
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
            values = wanted[stem]
            found.add(stem)
            attributes["w"] = values["w"]
            attributes["l"] = values["l"]
            if values["kind"] == "mos":
                attributes["ng"] = values["ng"]
                attributes["model"] = values["model"]
            if values["kind"] == "rppd":
                attributes["name"] = values["name"]
            attributes["m"] = "1"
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
        keys = ["w", "l"] + (["ng", "model"] if values["kind"] == "mos" else [])
        keys += ["name"] if values["kind"] == "rppd" else []
        for key in keys:
            if attributes.get(key) != values[key]:
                problems.append(f"{stem}: {key} is {attributes.get(key)} in the schematic, {values[key]} in the design")
        if attributes.get("m", "1") != "1":
            problems.append(f"{stem}: m is {attributes['m']}, only 1 is drawn")
        for label, net in values.get("labels", {}).items():
            if label not in instances:
                problems.append(f"{label}: missing from {path}")
            elif instances[label][1].get("lab") != net:
                problems.append(f"{label}: net is {instances[label][1].get('lab')}, the chain needs {net}")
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
    if target.exists():
        target.unlink()

    command = [
        "xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
        "--tcl", "set undo_type memory; set top_is_subckt 1",
        "-o", str(out_dir), "-N", target.name, str(schematic_path),
    ]
    environment = dict(os.environ, PDK="ihp-sg13g2")
    run = subprocess.run(command, cwd=schematic_path.parent, env=environment, capture_output=True, text=True)
    if run.returncode != 0 or not target.exists():
        raise SchematicError(f"xschem failed on {schematic_path}: {run.stderr.strip()}")
    text = target.read_text()
    if f".subckt {schematic_path.stem} " not in text:
        raise SchematicError(f"{target} has no .subckt {schematic_path.stem}")
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dufringsizer.schematic")
    parser.add_argument("--design", default=str(DESIGN))
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--check", action="store_true", help="compare only, write nothing")
    parser.add_argument("--netlist", action="store_true", help="also netlist to build/netlist")
    arguments = parser.parse_args(argv)

    design = design_file.load(arguments.design)
    if not arguments.check:
        update(arguments.schematic, design)
    problems = check(arguments.schematic, design)
    for line in problems:
        print(line, file=sys.stderr)
    if problems:
        return 1
    if arguments.netlist:
        print(netlist(arguments.schematic))
    return 0


if __name__ == "__main__":
    sys.exit(main())
